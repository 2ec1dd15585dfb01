#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_rules.py   latch-up tie distance and wide-metal spacing
# ------------------------------------------------------------------------------
# $PYTHON_EXE benches/layout_rules.py [GDS]   (default build/layout/trabim_core.gds)
# Two SG13G2 rules the kit's DRC runs only in its full deck, counted by the
# project's own code on the single top cell; prints "name = number" lines.
# Values from the kit's drc/rule_decks/sg13g2_tech_default.json, layers from
# tech/sg13g2.lyp. A layout that can't be read exits 1 with the reason.
import sys
import os
import klayout.db as db

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/trabim_core.gds"

# ---- layers ------------------------------------------------------------------
ACTIV,  PSD,    NSD_BLOCK = (1, 0),  (14, 0), (7, 21)
NWELL,  PWELL_BLOCK       = (31, 0), (46, 21)
METAL1, IND               = (8, 0),  (27, 0)

# ---- rules -------------------------------------------------------------------
LU_B = 20.0                                     # um, N+ to ptap

#   name   layer        width    run    space      rule
WIDE = [
    ("m1",  (8, 0),      0.30,   1.0,   0.22),   # M1.e
    ("m1",  (8, 0),     10.0,   10.0,   0.60),   # M1.f
    ("m2",  (10, 0),     0.39,   1.0,   0.24),   # Mn.e
    ("m2",  (10, 0),    10.0,   10.0,   0.60),   # Mn.f
    ("m3",  (30, 0),     0.39,   1.0,   0.24),   # Mn.e
    ("m3",  (30, 0),    10.0,   10.0,   0.60),   # Mn.f
    ("m4",  (50, 0),     0.39,   1.0,   0.24),   # Mn.e
    ("m4",  (50, 0),    10.0,   10.0,   0.60),   # Mn.f
    ("m5",  (67, 0),     0.39,   1.0,   0.24),   # Mn.e
    ("m5",  (67, 0),    10.0,   10.0,   0.60),   # Mn.f
    ("tm2", (134, 0),    5.0,   50.0,   5.00),   # TM2.bR
]

# ---- reading -----------------------------------------------------------------
def fail(reason):
    sys.exit(f"layout_rules: {reason}")

if not os.path.isfile(GDS):
    fail(f"no layout {GDS}")
layout = db.Layout()
try:
    layout.read(GDS)
except RuntimeError as error:
    fail(f"can't read {GDS}: {error}")
tops = layout.top_cells()
if len(tops) != 1:
    fail(f"{GDS} has {len(tops)} top cells, not one")
top = tops[0]
um = lambda value: round(value / layout.dbu)

def shapes(layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

activ = shapes(ACTIV)
if activ.is_empty() or shapes(METAL1).is_empty():
    fail(f"no shapes on Activ or Metal1 in {top.name}")

# Under signoff, the netlist of the cell simulated must be this layout's
# cell: the counts are then the figures of the circuit that the rows judge.
netlist = os.environ.get("SIGNOFF_NETLIST")
if netlist is not None:
    try:
        text = open(netlist).read().lower()
    except OSError as error:
        fail(f"can't read the netlist {netlist}: {error}")
    if f".subckt {top.name.lower()} " not in text:
        fail(f"the netlist {netlist} holds no subcircuit {top.name}: not this layout's cell")

# ---- LU.b: N+ within 20 um of a ptap -----------------------------------------
# N+ and ptap as the kit derives them: nSD:block makes Activ p-type, and
# PWell:block or NWell takes it out of the PWell. Activ filler is 1/22,
# so it is not read.
pwell_out = shapes(NWELL) + shapes(PWELL_BLOCK)
nplus     = (activ - shapes(PSD) - shapes(NSD_BLOCK) - pwell_out).merged()
ptap      = (activ & shapes(PSD)) - pwell_out
disc      = db.Polygon.ellipse(db.Box(-um(LU_B), -um(LU_B), um(LU_B), um(LU_B)), 64)
reach     = ptap.minkowski_sum(disc).merged()      # 64-gon: up to 24 nm short of 20 um
lu_b      = nplus.interacting(nplus - reach).count()

# ---- wide-line spacing -------------------------------------------------------
# Metal against its own part wider than the limit, as the kit's deck does,
# but unshielded: shielded, a wide line's own edge hides it, and the kit's
# sep finds no gap between two wide lines. A gap seen through a third line
# counts too; where that line is itself too close, the markers merge, as do
# the two sides of one gap.
def wide_space(metal, width, run, space, not_wide):
    wide = (metal - not_wide).sized(-um(width / 2)).sized(um(width / 2))
    pairs = metal.separation_check(wide, um(space), False, db.Region.Projection,
                                   None, um(run) + 1, None, False)
    return pairs.polygons()

markers = {}
for name, layer, width, run, space in WIDE:
    not_wide = shapes(IND) if name == "tm2" else db.Region()    # kit: inductor turns
    found = wide_space(shapes(layer), width, run, space, not_wide)
    markers[name] = markers.get(name, db.Region()) + found
counts = {f"wide_space_{name}": region.merged().count() for name, region in markers.items()}

# ---- figures -----------------------------------------------------------------
figures = {"lu_b_violations": lu_b, **counts, "wide_space_violations": sum(counts.values())}
for name, value in figures.items():
    print(f"{name:<22} = {value}")
