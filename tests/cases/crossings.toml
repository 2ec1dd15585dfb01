# Trabim crossings: the sign-off configuration with five more corners, the supply, temperature and
# passive corners crossed where the specification's corners pair them. Run once on a block change:
#   signoff sim tests/cases/crossings.toml oppoint --corner ss_cold_bcs,ff_hot_wcs,ff_hot_bcs
#   signoff sim tests/cases/crossings.toml oppoint --corner tt_wcs,tt_bcs
include = "signoff/trabim.toml"

# slow, low supply, cold, best-case passives
[[corner]]
name = "ss_cold_bcs"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

# fast, low supply, hot, worst-case passives
[[corner]]
name = "ff_hot_wcs"
process = "ff"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

# fast, low supply, hot, best-case passives
[[corner]]
name = "ff_hot_bcs"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

# typical, worst-case passives
[[corner]]
name = "tt_wcs"
process = "tt"
vdd = 1.2
temp = 27
res = "wcs"
cap = "wcs"
hbt = "wcs"

# typical, best-case passives
[[corner]]
name = "tt_bcs"
process = "tt"
vdd = 1.2
temp = 27
res = "bcs"
cap = "bcs"
hbt = "bcs"
