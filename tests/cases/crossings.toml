# ------------------------------------------------------------------------------
# crossings.toml   crossed corners, run once outside CI
# ------------------------------------------------------------------------------
# The sign-off configuration with the crossings that the corners issue asks for
# and that signoff/trabim.toml does not keep: slow and cold with best-case
# passives, typical transistors with worst- and best-case passives; and, for
# the bias's two limbs (revision after the corners), slow and cold at 1.32 V
# and typical at 1.08 V, where the clamp and the servo meet. The fast, hot,
# 1.08 V crossings (ff_hot_wcs, ff_hot_bcs) missed figures and are corners of
# signoff/trabim.toml. Run (make crossings):
#   signoff sim tests/cases/crossings.toml oppoint conversion gm ifbuf twotone \
#     startup servo powerdown wakeup \
#     --corner ss_cold_bcs,tt_wcs,tt_bcs,ss_cold_132,tt_108
include = "signoff/trabim.toml"

# ---- slow, 1.08 V, -40 C, best-case passives --------------------------------
[[corner]]
name = "ss_cold_bcs"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

# ---- typical, worst-case passives -------------------------------------------
[[corner]]
name = "tt_wcs"
process = "tt"
vdd = 1.2
temp = 27
res = "wcs"
cap = "wcs"
hbt = "wcs"

# ---- typical, best-case passives --------------------------------------------
[[corner]]
name = "tt_bcs"
process = "tt"
vdd = 1.2
temp = 27
res = "bcs"
cap = "bcs"
hbt = "bcs"

# ---- slow, 1.32 V, -40 C, worst-case passives -------------------------------
[[corner]]
name = "ss_cold_132"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

# ---- typical, 1.08 V --------------------------------------------------------
[[corner]]
name = "tt_108"
process = "tt"
vdd = 1.08
temp = 27
