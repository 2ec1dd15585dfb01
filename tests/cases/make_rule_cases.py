#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_rule_cases.py   test layouts for benches/layout_rules.py
# ------------------------------------------------------------------------------
# Writes build/rule_cases/{clean,bad,noactiv,twotops}.gds (never committed):
#   $PYTHON_EXE tests/cases/make_rule_cases.py
#   $PYTHON_EXE benches/layout_rules.py build/rule_cases/bad.gds
# $PYTHON_EXE, not python3: the system python3 has no klayout module.
#   clean.gds    every rule met, some at exactly the limit: all counts 0
#   bad.gds      planted violations, one per line marked "bad" below:
#                lu_b_violations 2; wide_space m1 2, m2 1, m3 2, m4 1, m5 1,
#                tm2 1; wide_space_violations 8
#   noactiv.gds  Metal1 only: the bench must fail, not print 0
#   twotops.gds  two top cells: the bench must fail
import os
import klayout.db as db

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../build/rule_cases")

# ---- layers (sg13g2.lyp) -----------------------------------------------------
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


def new_layout(*tops):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, [layout.create_cell(name) for name in tops]


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def pair(layout, cell, layer, x, y, width, length, space, shift=0.0):
    # two horizontal lines, the upper one shifted right by shift
    box(layout, cell, layer, x, y, x + length, y + width)
    box(layout, cell, layer, x + shift, y + width + space, x + shift + length, y + 2 * width + space)


def rule_case(bad):
    layout, (top,) = new_layout("rule_case")
    put = lambda layer, *xy: box(layout, top, layer, *xy)

    # ---- LU.b: N+ within 20 um of a ptap ------------------------------------
    put(ACTIV, 0, 0, 2, 2); put(PSD, -0.2, -0.2, 2.2, 2.2)         # ptap
    put(ACTIV, 10, 0, 12, 2)                                        # N+ 8 um off
    put(ACTIV, 40, 0, 42, 2)                                        # bad: 38 um off
    put(ACTIV, 0, 10, 40, 11)                                       # bad: far end 38 um off
    if not bad:
        put(ACTIV, 30, 0, 32, 2); put(PSD, 29.8, -0.2, 32.2, 2.2)   # second ptap
    put(NWELL, 60, -5, 80, 15)
    put(ACTIV, 65, 0, 67, 2)                                        # ntap, not checked
    put(ACTIV, 70, 0, 72, 2); put(PSD, 69.8, -0.2, 72.2, 2.2)       # p+ in NWell, not a tie

    # ---- wide-line spacing -------------------------------------------------
    pair(layout, top, M1, 0, 20, 0.5, 5, 0.20 if bad else 0.22)     # bad: M1.e
    pair(layout, top, M1, 10, 20, 0.5, 5, 0.20, shift=4.2)          # run 0.8 um
    pair(layout, top, M1, 20, 20, 0.3, 5, 0.18)                     # not wider than 0.3
    pair(layout, top, M1, 0, 30, 12, 20, 0.4 if bad else 0.6)       # bad: M1.f
    put(M1, 30, 20, 32, 25); put(M1, 32, 22, 35, 22.2)              # wide body with a stub
    pair(layout, top, M2, 0, 60, 0.5, 5, 0.22 if bad else 0.24)     # bad: Mn.e
    pair(layout, top, M3, 0, 70, 0.5, 5, 0.22 if bad else 0.24)     # bad: Mn.e
    pair(layout, top, M3, 0, 80, 12, 20, 0.5 if bad else 0.6)       # bad: Mn.f
    pair(layout, top, M4, 0, 110, 0.5, 5, 0.22 if bad else 0.24)    # bad: Mn.e
    pair(layout, top, M5, 0, 120, 0.5, 5, 0.22 if bad else 0.24)    # bad: Mn.e
    pair(layout, top, TM2, 0, 130, 6, 60, 4 if bad else 5)          # bad: TM2.bR
    pair(layout, top, TM2, 70, 130, 6, 40, 4)                       # run 40 um
    return layout


def noactiv():
    layout, (top,) = new_layout("rule_case")
    pair(layout, top, M1, 0, 0, 0.5, 5, 0.3)
    return layout


def twotops():
    layout, tops = new_layout("rule_case", "stray")
    for cell in tops:
        box(layout, cell, ACTIV, 0, 0, 2, 2); box(layout, cell, M1, 0, 0, 2, 2)
    return layout


# ---- write -------------------------------------------------------------------
os.makedirs(OUT, exist_ok=True)
for name, layout in [("clean", rule_case(False)), ("bad", rule_case(True)),
                     ("noactiv", noactiv()), ("twotops", twotops())]:
    layout.write(os.path.join(OUT, name + ".gds"))
    print(os.path.normpath(os.path.join(OUT, name + ".gds")))
