# ------------------------------------------------------------------------------
# trabim_core.py   transconductor, bleed sources and quad, drawn
# ------------------------------------------------------------------------------
# Places the kit's PCells (SG13_dev) at fixed coordinates and wires them with
# explicit shapes (layout/draw.py). Units um, origin on the axis of symmetry
# (x = 0), VSS at the bottom, VDD at the top.
# Run: $PYTHON_EXE layout/trabim_core.py [OUT.gds]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (rect, label, pcell, via, mos, gate_bar, strip_via, track, vtrack,  # noqa: E402
                  ptap, ntap, dummy, start, write)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/trabim_core.gds"


# ---- quad --------------------------------------------------------------------
# Two rows, ABBA over BAAB. An A block holds the XP pair (xm1 GLP to OP, xm2
# GLN to ON), a B block the XN pair (xm4 GLP to ON, xm3 GLN to OP): 12 fingers
# of 3 um, strips X D1 X D2 ..., gates P P N N. GLP gates joined above each
# row, GLN below; each switch is 6 fingers in each of 4 blocks.
QW, QL, QNG = 3.0, 0.13, 12
QBLK = QNG * (QL + 0.38) + 0.30           # block width 6.42
QGAP = 0.8
QROW = 4.6                                # row pitch


def quad(y0):
    """Quad with row 2 from y0 and row 1 from y0 + QROW. Returns the wiring
    ends: {net: [(x, y), ...]} on Metal3 for X straps, OP/ON and gate nets."""
    span = 4 * QBLK + 3 * QGAP
    xl = -span / 2
    ends = {"XP": [], "XN": [], "OP": [], "ON": [], "GLP": [], "GLN": []}
    for row, pattern in ((1, "ABBA"), (2, "BAAB")):
        yb = y0 + (QROW if row == 1 else 0.0)
        yt = yb + QW
        y_op, y_x, y_on = yb + 0.55, yb + 1.5, yb + 2.45
        for k, blk in enumerate(pattern):
            x0 = xl + k * (QBLK + QGAP)
            strips, gates = mos("nmos", x0, yb, QW, QL, QNG)
            d1, d2 = ("OP", "ON") if blk == "A" else ("ON", "OP")
            ypos = {"OP": y_op, "ON": y_on}
            for i, xs in enumerate(strips):
                if i % 2 == 0:
                    strip_via(xs, y_x)
                else:
                    strip_via(xs, ypos[d1 if i % 4 == 1 else d2])
            for f in range(0, QNG, 4):
                gate_bar(gates[f:f + 2], QL, yt, up=True)
                gate_bar(gates[f + 2:f + 4], QL, yb, up=False)
                for gx, yy in (((gates[f] + gates[f + 1]) / 2, yt + 0.33),
                               ((gates[f + 2] + gates[f + 3]) / 2, yb - 0.33)):
                    rect("via1", gx - 0.095, yy - 0.095, gx + 0.095, yy + 0.095)
            # X of the block, its strap to the buses below
            track("m2", strips[0] - 0.1, strips[-1] + 0.1, y_x)
            xc = x0 + QBLK / 2 + (-1.2 if row == 1 else 1.2)
            via(xc, y_x, "m2", "m3")
            ends["XP" if blk == "A" else "XN"].append((xc, y_x))
        # output and gate buses along the row
        track("m2", xl - 3.0, -xl + 0.3, y_op)
        track("m2", xl - 0.3, -xl + 3.0, y_on)
        track("m2", xl - 4.6, -xl + 0.3, yt + 0.33)
        track("m2", xl - 0.3, -xl + 4.6, yb - 0.33)
        ends["OP"].append((xl - 2.6, y_op))
        ends["ON"].append((-xl + 2.6, y_on))
        ends["GLP"].append((xl - 4.2, yt + 0.33))
        ends["GLN"].append((-xl + 4.2, yb - 0.33))
        for side in (-1, 1):
            x1, x2, yc = dummy("nmos", (xl - QGAP - 1.32) if side < 0 else (-xl + QGAP), yb, QW, QL)
    for net in ("OP", "ON", "GLP", "GLN"):
        for x, y in ends[net]:
            via(x, y, "m2", "m3")
        (x, ya), (_, yb) = ends[net]
        vtrack("m3", x, min(ya, yb) - 0.2, max(ya, yb) + 0.2, w=0.4)
    return ends


# ---- pair --------------------------------------------------------------------
# One row, ABBAABBAABBA, dummies at the ends: A is xm1 (GP, drain XP, source
# SP), B xm2 (GN, XN, SN); 12 blocks of 5 fingers of 5 um. GP gates joined
# above, GN below; drain tracks on top, source tracks below.
PW, PL, PNG = 5.0, 0.13, 5
PBLK = PNG * (PL + 0.38) + 0.30           # block width 2.85
PGAP = 0.6


def pair(yb):
    """Pair with its active from yb. Returns strap points {net: [(x, y)]} on
    Metal2 tracks and the gate buses' y."""
    span = 12 * PBLK + 11 * PGAP
    xl = -span / 2
    yt = yb + PW
    ytr = {"XP": yb + 4.4, "XN": yb + 3.5, "SP": yb + 1.5, "SN": yb + 0.6}
    pts = {n: [] for n in ytr}
    for k, blk in enumerate("ABBAABBAABBA"):
        x0 = xl + k * (PBLK + PGAP)
        strips, gates = mos("nmos", x0, yb, PW, PL, PNG)
        d, s = ("XP", "SP") if blk == "A" else ("XN", "SN")
        for i, xs in enumerate(strips):
            # drain strips inside for the left half, mirrored on the right
            is_d = (i % 2 == 1) if x0 < 0 else (i % 2 == 0)
            strip_via(xs, ytr[d if is_d else s])
        gate_bar(gates, PL, yt if blk == "A" else yb, up=(blk == "A"))
        ygb = yt + 0.33 if blk == "A" else yb - 0.33
        for gx in gates[1::2]:
            rect("via1", gx - 0.095, ygb - 0.095, gx + 0.095, ygb + 0.095)
        xc = x0 + PBLK / 2
        pts[d].append((xc, ytr[d]))
        pts[s].append((xc, ytr[s]))
    for net, y in ytr.items():
        track("m2", xl, -xl, y)
    track("m2", xl - 0.3, -xl + 0.3, yt + 0.33)
    track("m2", xl - 0.3, -xl + 0.3, yb - 0.33)
    for side in (-1, 1):
        x1, x2, yc = dummy("nmos", (xl - PGAP - 1.32) if side < 0 else (-xl + PGAP), yb, PW, PL)
    return pts, yt + 0.33, yb - 0.33


# ---- matched source rows -----------------------------------------------------
def source_row(kind, xl, yb, pattern, w, l, ng, gap, src, drains):
    """One row of blocks of ng fingers from (xl, yb), A or B as the pattern
    says: sources on src, drains on drains[0] (A) or drains[1] (B), gates
    joined above. Full-width tracks of 0.5 um: src at 1, 5 and 9 um up, A's
    drain at 3 and 7, B's at 2 and 6. Returns the tracks' y and the gate
    bar's y."""
    blk = ng * (l + 0.38) + 0.30
    ytr = {src: [yb + 1.0, yb + 5.0, yb + 9.0], drains[0]: [yb + 3.0, yb + 7.0], drains[1]: [yb + 2.0, yb + 6.0]}
    for k, c in enumerate(pattern):
        x0 = xl + k * (blk + gap)
        strips, gates = mos(kind, x0, yb, w, l, ng)
        d = drains["AB".index(c)]
        # odd ng: the drain end outward, mirrored on the right
        inner = ng % 2 == 0 or x0 + blk / 2 < 1
        for i, xs in enumerate(strips):
            for y in ytr[d if (i % 2 == 1) == inner else src]:
                strip_via(xs, y)
        gate_bar(gates, l, yb + w, up=True)
        for gx in gates[1::3]:
            rect("via1", gx - 0.095, yb + w + 0.33 - 0.095, gx + 0.095, yb + w + 0.33 + 0.095)
    for ys in ytr.values():
        for y in ys:
            track("m2", xl, -xl, y, h=0.5)
    return ytr, yb + w + 0.33


# ---- tails -------------------------------------------------------------------
# Two rows, ABBAAB over BAABBA: A is xmt1 (drain SP), B xmt2 (SN); 12 blocks of
# 10 fingers of 10 um, sources VSS, gates VBN joined above each row.
TW, TL, TNG = 10.0, 0.5, 10
TBLK = TNG * (TL + 0.38) + 0.30           # block width 9.1
TGAP = 0.6
TROW = 12.9                               # row pitch, a substrate tie between


def tails(y0):
    """Tails, row 2 from y0, row 1 from y0 + TROW. Returns the VBN buses' y
    and the rows' left edge."""
    xl = -(6 * TBLK + 5 * TGAP) / 2
    ybus = []
    for yb, pattern in ((y0 + TROW, "ABBAAB"), (y0, "BAABBA")):
        _, yg = source_row("nmos", xl, yb, pattern, TW, TL, TNG, TGAP, "VSS", ("SP", "SN"))
        track("m2", xl, -xl, yg)
        ybus.append(yg)
    return ybus, xl


# ---- bleed sources -----------------------------------------------------------
# One well. Sources: two rows, ABA over BAB, A is xmb1 (drain BP), B xmb2 (BN);
# 6 blocks of 13 fingers of 10 um (3 a side, as m = 3), sources VDD, gates VBP.
# Cascodes below them, nearest X: xmc1 left (BP to XP), xmc2 right (BN to XN),
# 6 fingers of 10 um each, gates VBPC.
BW, BL, BNG = 10.0, 0.5, 13
BBLK = BNG * (BL + 0.38) + 0.30           # block width 11.74
BGAP = 0.6
CL, CNG = 0.13, 6
CBLK = CNG * (CL + 0.38) + 0.30           # cascode block width 3.36
BROW = 13.0                               # row pitch
BPAT = ("BAB", "ABA")                     # source rows, from the cascodes up


def bleed(yc):
    """Cascode row from yc, the source rows of BPAT from yc + BROW up.
    Returns strap points {net: [(x, y)]} and the half width of the well."""
    span = 3 * BBLK + 2 * BGAP
    xl = -span / 2
    pts = {"XP": [], "XN": [], "VDD": [], "VBP": [], "VBPC": []}
    tr = {"BP": [], "BN": []}
    for r, pattern in enumerate(BPAT):
        yb = yc + (r + 1) * BROW
        ytr, yg = source_row("pmos", xl, yb, pattern, BW, BL, BNG, BGAP, "VDD", ("BP", "BN"))
        rect("psd", xl - 0.18, yb - 0.3, -xl + 0.18, yb + BW + 0.3)  # one implant a row (pSD.b)
        tr["BP"] += ytr["BP"]
        tr["BN"] += ytr["BN"]
        track("m2", xl - 1.0, -xl + 1.0, yg)
        pts["VBP"].append((xl - 0.6, yg))
        pts["VDD"] += [(xl + 0.3, y) for y in ytr["VDD"]] + [(-xl - 0.3, y) for y in ytr["VDD"]]
    # cascodes
    for side, (s, d) in ((-1, ("BP", "XP")), (1, ("BN", "XN"))):
        x0 = -0.9 - CBLK if side < 0 else 0.9
        strips, gates = mos("pmos", x0, yc, BW, CL, CNG)
        ytr = {s: [yc + 2.0, yc + 6.0], d: [yc + 4.0, yc + 8.0]}
        for i, xs in enumerate(strips):
            for y in ytr[s if i % 2 == 0 else d]:
                strip_via(xs, y)
        for net, ys in ytr.items():
            for y in ys:
                track("m2", strips[0] - 0.1, strips[-1] + 0.1, y, h=0.5)
        gate_bar(gates, CL, yc + BW, up=True)
        for gx in gates[1:-1:2]:
            rect("via1", gx - 0.095, yc + BW + 0.33 - 0.095, gx + 0.095, yc + BW + 0.33 + 0.095)
        # cascode source to its bleed tracks above, drain to X below (Metal5)
        xs = x0 + CBLK / 2 + side * 0.9
        vtrack("m3", xs, yc + 1.6, max(tr[s]) + 0.3, w=0.5)
        for y in ytr[s] + tr[s]:
            via(xs, y, "m2", "m3")
        xd = x0 + CBLK / 2 - side * 0.7
        for y in ytr[d]:
            via(xd, y, "m2", "m5")
        pts[d].append((xd, yc + 4.0))
    track("m2", -0.9 - CBLK - 0.3, 0.9 + CBLK + 0.3, yc + BW + 0.33)
    pts["VBPC"].append((0.0, yc + BW + 0.33))
    return pts, -xl


# ---- degeneration ------------------------------------------------------------
# Rdeg is one rppd across the pair's centre, 17.5 um wide so that each end
# takes 4 straps; its length sets the value, at typ R = 14.85 RDL + 4.0 ohm
# (RDL in um, on a 10 nm grid). xrdeg in cells/trabim_gm.spice has l = RDL.
#   RDL, um     1.62   2.02   2.42   2.83
#   R, ohm      28.1   34.0   39.9   46.0
RDW = 17.5                                # width
RDL = 2.20                                # length, 36.7 ohm
RDL_MAX = 3.2                             # room in the floor plan, 51 ohm

# ---- floor plan --------------------------------------------------------------
Y_TAIL = 0.0                              # tails, row 2
Y_RDEG = 26.0                             # degeneration body, SN end
Y_PAIR = 31.2                             # pair active, RDL_MAX + 2 over Rdeg
Y_XP, Y_XN = 38.0, 39.0                   # X buses, Metal4
Y_QUAD = 40.7                             # quad, row 2
Y_CASC = 52.7                             # bleed cascodes
X_CIN = 33.0                              # RF caps' inner edge
CIN = 42.0                                # RF cap side, 2.6 pF
X_CLO, Y_CLO, CLO = 24.0, 51.7, 9.0       # LO caps' inner edge, bottom, side
assert 0.5 <= RDL <= RDL_MAX and abs(RDL * 100 - round(RDL * 100)) < 1e-6, \
    f"RDL {RDL} um: 0.5 to {RDL_MAX} on a 10 nm grid"
assert Y_PAIR >= Y_RDEG + RDL_MAX + 2.0, "no room for RDL_MAX under the pair"


def sym(x, s):
    return x if s > 0 else -x


def tm1_tap(x, y, lo="m2"):
    """TopMetal1 down to metal lo: one TopVia1 and its pads."""
    via(x, y, lo, "m5")
    rect("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    rect("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def side(s, gp_y, gn_y, quad_ends):
    """RF and LO coupling caps and their bias resistors on one side: s = -1
    left (RFP, GP, LOP, GLP), s = +1 right (RFN, GN, LON, GLN)."""
    p = "P" if s < 0 else "N"
    # RF cap: top plate GP, bottom plate RFP
    x0 = -X_CIN - CIN if s < 0 else X_CIN
    pcell("cmim", x0, 0.0, w=f"{CIN}u", l=f"{CIN}u")
    label("m5", sym(X_CIN + CIN / 2, s), CIN / 2, "RF" + p)
    xg = sym(X_CIN - 1.4, s)
    rect("tm1", sym(X_CIN + 1.0, s), gp_y - 0.82, xg, gp_y + 0.82)
    tm1_tap(xg, gp_y, "m1")
    xe = -20.5 if s < 0 else 21.8        # right: clear of the GP bus
    track("m2", min(xg, xe), max(xg, xe), gp_y)
    if s > 0:
        # GN leaves the pair below it: up to the GP level beside the pair
        track("m2", 20.5, 22.2, gn_y)
        via(22.0, gn_y, "m2", "m3")
        via(22.0, gp_y, "m2", "m3")
        vtrack("m3", 22.0, gn_y, gp_y, w=0.4)
    label("m2", sym(24.0, s), gp_y, "G" + p)
    # gate bias rhigh, 20 um, GP to VRF
    xr = xg - 0.25
    pcell("rhigh", xr, 12.5, w="0.5u", l="20u")
    rect("m1", xg - 0.23, 32.6, xg + 0.23, gp_y)
    via(xg, 12.2, "m1", "m4")
    # LO cap: top plate GLP, bottom plate LOP
    x0 = -X_CLO - CLO if s < 0 else X_CLO
    pcell("cmim", x0, Y_CLO, w=f"{CLO}u", l=f"{CLO}u")
    label("m5", sym(X_CLO + CLO / 2, s), Y_CLO + CLO / 2, "LO" + p)
    xq, yq = quad_ends["GL" + p][0][0], max(y for _, y in quad_ends["GL" + p])
    xt = sym(X_CLO - 1.6, s)
    rect("tm1", sym(X_CLO + 1.0, s), Y_CLO + 1.0 - 0.82, xt, Y_CLO + 1.0 + 0.82)
    tm1_tap(xt, Y_CLO + 1.0, "m3")
    vtrack("m3", xq, yq, Y_CLO - 0.8, w=0.4)
    track("m3", min(xq, xt) - 0.2, max(xq, xt) + 0.2, Y_CLO - 1.0, h=0.4)
    vtrack("m3", xt, Y_CLO - 1.2, Y_CLO + 1.0, w=0.4)
    # LO gate bias rhigh, 7 um, above the cap: GLP to VLOP
    xc = sym(X_CLO + CLO / 2, s)
    pcell("rhigh", xc - 0.25, Y_CLO + CLO + 1.5, w="0.5u", l="7u")
    yb = Y_CLO + CLO + 1.5 - 0.28
    rect("tm1", xc - 0.82, Y_CLO + CLO - 1.0, xc + 0.82, yb + 0.6)
    tm1_tap(xc, yb, "m1")
    yt = Y_CLO + CLO + 1.5 + 7.0 + 0.28
    via(xc, yt, "m1", "m2")
    rect("m2", xc - 0.3, yt - 0.3, xc + 0.3, yt + 0.3)
    label("m2", xc, yt, "VLO" + p)


# ---- core --------------------------------------------------------------------
def core():
    q = quad(Y_QUAD)
    pp, gp_y, gn_y = pair(Y_PAIR)
    vbn_y, txl = tails(Y_TAIL)
    bp, bhw = bleed(Y_CASC)
    for s in (-1, 1):
        side(s, gp_y, gn_y, q)

    # X buses: quad straps down, pair straps up, bleed drops on Metal5
    ybus = {"XP": Y_XP, "XN": Y_XN}
    for net, other in (("XP", "XN"), ("XN", "XP")):
        xs = []
        for x, y in q[net]:
            vtrack("m3", x, ybus[net] - 0.2, y)
            via(x, ybus[net], "m3", "m4")
            xs.append(x)
        for x, y in pp[net]:
            if any(abs(x - xo) < 1.0 for xo, _ in q["XP"] + q["XN"]):
                continue                  # a quad strap there
            via(x, y, "m2", "m3")
            vtrack("m3", x, y, ybus[net] + 0.2)
            via(x, ybus[net], "m3", "m4")
            xs.append(x)
        for x, y in bp[net]:
            vtrack("m5", x, ybus[net] - 0.2, Y_CASC + 8.2)
            via(x, ybus[net], "m4", "m5")
            xs.append(x)
        track("m4", min(xs) - 0.3, max(xs) + 0.3, ybus[net], h=0.5)
        label("m4", min(xs), ybus[net], net)

    # sources: pair straps down to the tails, through Rdeg's ends; one gap
    # strap a side for each net, so that each end of Rdeg lands 4
    pcell("rppd", -RDW / 2, Y_RDEG, w=f"{RDW}u", l=f"{RDL}u")
    yrd = {"SP": Y_RDEG + RDL + 0.28, "SN": Y_RDEG - 0.28}
    ytail = {"SP": [3.0, 7.0, 3.0 + TROW, 7.0 + TROW], "SN": [2.0, 6.0, 2.0 + TROW, 6.0 + TROW]}
    xgap = {"SP": 3.45, "SN": 6.9}        # gap B|A, gap A|A
    for net in ("SP", "SN"):
        pts = list(pp[net]) + [(sym(xgap[net], s), pp[net][0][1]) for s in (-1, 1)]
        for x, y in pts:
            via(x, y, "m2", "m3")
            vtrack("m3", x, min(ytail[net]) - 0.2, y, w=0.4)
            for yt in ytail[net]:
                via(x, yt, "m2", "m3")
            if abs(x) < RDW / 2 - 0.3:
                via(x, yrd[net], "m1", "m3")

    # substrate ties: a ring round the tails, ties beside the dummies
    yt1 = Y_TAIL + TROW + TW
    yring = (Y_TAIL - 1.9, Y_TAIL + TW + 0.95, yt1 + 1.0)
    for y1 in yring:
        ptap(txl, y1, -txl, y1 + 0.9)
    for s in (-1, 1):
        ptap(sym(-txl + 0.6, s) - (1.0 if s < 0 else 0), Y_TAIL - 1.9, sym(-txl + 0.6, s) + (0 if s < 0 else 1.0), yt1 + 1.9)
        for y1 in yring:
            rect("m1", sym(-txl - 0.2, s), y1 + 0.1, sym(-txl + 0.8, s), y1 + 0.8)
        for yb in (Y_TAIL, Y_TAIL + TROW):
            for y in (yb + 1.0, yb + 5.0, yb + 9.0):
                track("m2", min(sym(-txl, s), sym(-txl + 1.2, s)), max(sym(-txl, s), sym(-txl + 1.2, s)), y, h=0.5)
                via(sym(-txl + 1.1, s), y, "m1", "m2")
        # pair dummy tie, down to the ring
        xd = sym(12 * PBLK / 2 + 11 * PGAP / 2 + PGAP + 1.32, s)
        xp = sym(abs(xd) + 0.6 + 0.5, s)
        ptap(xp - 0.5, gp_y - 0.5, xp + 0.5, gp_y + 0.5)
        rect("m1", min(xd, xp), gp_y - 0.13, max(xd, xp), gp_y + 0.13)
        rect("m1", xd - 0.2, gp_y - 0.13, xd + 0.2, gp_y + 0.13)
        rect("m1", xp - 0.2, yt1 + 1.45, xp + 0.2, gp_y)
        # quad dummy ties, down to the ring on Metal5
        xd = sym(2 * QBLK + 1.5 * QGAP + QGAP + 1.32, s)
        xq = sym(abs(xd) + 0.6 + 0.5, s)
        for yb in (Y_QUAD, Y_QUAD + QROW):
            ptap(xq - 0.5, yb + QW + 0.33 - 0.5, xq + 0.5, yb + QW + 0.33 + 0.5)
            rect("m1", min(xd, xq), yb + QW + 0.2, max(xd, xq), yb + QW + 0.46)
            rect("m1", xd - 0.2, yb + QW + 0.2, xd + 0.2, yb + QW + 0.46)
        rect("m1", xq - 0.2, Y_QUAD - 0.9, xq + 0.2, Y_QUAD + QROW + QW + 0.33)
        via(xq, Y_QUAD - 0.9, "m1", "m5")
        via(xq, yt1 + 1.45, "m1", "m5")
        vtrack("m5", xq, yt1 + 1.45, Y_QUAD - 0.9, w=0.5)
    label("m1", 0.0, Y_TAIL - 1.45, "VSS")

    # tail gates
    x = txl + 0.3
    for y in vbn_y:
        via(x, y, "m2", "m3")
    vtrack("m3", x, min(vbn_y) - 0.2, max(vbn_y) + 0.2, w=0.4)
    label("m3", x, vbn_y[0], "VBN")

    # gate bias VRF: both rhigh ends on Metal4
    track("m4", -(X_CIN - 1.4) - 0.3, X_CIN - 1.4 + 0.3, 12.2, h=0.5)
    label("m4", 0.0, 12.2, "VRF")

    # bleed well, its ties, VDD, VBP, VBPC
    ytop = Y_CASC + len(BPAT) * BROW + BW + 0.48
    rect("nwell", -bhw - 2.4, Y_CASC - 2.2, bhw + 2.4, ytop + 2.2)
    # strips 0.3 um apart, so that their buried layers merge (NBL.b)
    ntap(-bhw - 0.5, Y_CASC - 1.7, bhw + 0.5, Y_CASC - 0.7)
    ntap(-bhw - 0.5, ytop + 0.7, bhw + 0.5, ytop + 1.7)
    for s in (-1, 1):
        ntap(sym(bhw + 0.8, s) - (1.0 if s < 0 else 0), Y_CASC - 1.7, sym(bhw + 0.8, s) + (0 if s < 0 else 1.0), ytop + 1.7)
        for y1 in (Y_CASC - 1.7, ytop + 0.7):
            rect("m1", sym(bhw + 0.4, s), y1 + 0.1, sym(bhw + 1.2, s), y1 + 0.9)
    for x, y in bp["VDD"]:
        xo = sym(bhw + 1.3, 1 if x > 0 else -1)
        track("m2", min(x, xo), max(x, xo), y, h=0.5)
        via(xo, y, "m1", "m2")
    label("m1", 0.0, ytop + 1.2, "VDD")
    x, ys = bp["VBP"][0][0], [y for _, y in bp["VBP"]]
    for y in ys:
        via(x, y, "m2", "m3")
    vtrack("m3", x, min(ys) - 0.2, max(ys) + 0.2, w=0.4)
    label("m3", x, ys[0], "VBP")
    label("m2", *bp["VBPC"][0], "VBPC")

    # outputs, LO gates
    for net in ("OP", "ON", "GLP", "GLN"):
        label("m3", *q[net][0], net)


if __name__ == "__main__":
    start("trabim_core")
    core()
    write(OUT)
