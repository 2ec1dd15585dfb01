# ------------------------------------------------------------------------------
# trabim_ifbuf.py   IF buffer, drawn
# ------------------------------------------------------------------------------
# Places the kit's PCells (SG13_dev) at fixed coordinates and wires them with
# explicit shapes (layout/draw.py). Units um, origin on the axis of symmetry
# (x = 0) at the bottom edge; P side left, N side right, mirrored. OP/ON
# come up from the loads below, IFP/IFN leave at the top.
# Run: $PYTHON_EXE layout/trabim_ifbuf.py [OUT.gds]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import (pya, rect, label, pcell, via, mos, gate_bar, strip_via, track, vtrack,  # noqa: E402
                  ptap, ntap, dummy, start, write, g)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/trabim_ifbuf.gds"

# ---- floor plan --------------------------------------------------------------
XC, YC, CAP = 4.0, 1.5, 63.2              # caps' inner edge, bottom, side
YR, RL = 5.0, 54.0                        # gate-bias rhigh bottom, length
YB = 69.05                                # isolation boxes' inner bottom
XMF, XMC = 26.0, 47.0                     # follower, bootstrap centres
YZ, XZ = 71.0, 10.0                       # pull-downs' active bottom, outer edge
YP = 74.0                                 # switches' active bottom
Y_VDD = 80.0                              # VDD bus, Metal3
YS = 88.0                                 # sinks' active bottom
X_IF = 16.5                               # IFP/IFN risers, Metal4

# ---- devices -----------------------------------------------------------------
#       w     l     ng   box w  box l
MF = (100.0, 0.13, 20, 15.0, 9.5)
MC = (120.0, 0.30, 24, 21.0, 9.5)
SW, SL, SNG, SGAP = 10.0, 0.5, 4, 0.6    # sink blocks, 4 of each a side
SPAT = "ABBAABBA"                         # A: MSP (IFP), B: MSN (IFN)
SBLK = SNG * (SL + 0.38) + 0.30           # block width 3.82


def sym(x, s):
    return x if s > 0 else -x


def span(a, b):
    return min(a, b), max(a, b)


# ---- primitives of this block ------------------------------------------------
def isolbox(xc, yb, w, l):
    """Kit isolbox turned a quarter, so that its w runs along x: inner
    p-well centred on xc from yb, w - 2.1 by l - 2.1 um."""
    cell = draw.LY.create_cell("isolbox", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "cont_ring": "O"})
    trans = pya.DTrans(pya.DTrans.R90, pya.DVector(g(xc + (w - 2.1) / 2), g(yb)))
    draw.TOP.insert(pya.DCellInstArray(cell.cell_index(), trans))


def gate_head(gx, l, ya, up=True):
    """Contact on a lone gate beyond the active edge ya, a Metal1 neck clear of
    the S/D strips and a pad for a Via1. Returns the pad's centre y."""
    s = 1 if up else -1
    hw = max(l / 2, 0.15)
    rect("poly", gx - hw, ya + s * 0.15, gx + hw, ya + s * 0.60)
    yc = ya + s * 0.42
    rect("cont", gx - 0.08, yc - 0.08, gx + 0.08, yc + 0.08)
    yp = ya + s * 0.75
    rect("m1", gx - 0.08, yc - s * 0.13, gx + 0.08, yp)
    rect("m1", gx - 0.2, yp - 0.2, gx + 0.2, yp + 0.2)
    rect("via1", gx - 0.095, yp - 0.095, gx + 0.095, yp + 0.095)
    rect("m2", gx - 0.2, yp - 0.2, gx + 0.2, yp + 0.2)
    return yp


def tm1_tap(x, y, lo="m2"):
    """TopMetal1 down to metal lo: one TopVia1 and its pads."""
    via(x, y, lo, "m5")
    rect("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    rect("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


# ---- follower and bootstrap --------------------------------------------------
# Each in its own isolbox, bulk on its source through a ptap inside: gates
# joined below on the GP track, sources' strips up to the ptap, Metal2
# tracks across the fingers (y1: DP, y2: VDD for MC, IFP for MF).
Y_GP, Y_DP, Y_TOP = YB + 0.57, YB + 2.9, YB + 4.65


def boxed(s, dev, xc, src, drn, tracks):
    w, l, ng, bw, bl = dev
    width = ng * (l + 0.38) + 0.30
    isolbox(sym(xc, s), YB, bw, bl)
    x0 = sym(xc, s) - width / 2
    ya = YB + 0.9
    strips, gates = mos("nmos", x0, ya, w / ng, l, ng)
    yc = gate_bar(gates, l, ya, up=False)
    for gx in gates[1:-1:3]:
        rect("via1", gx - 0.095, yc - 0.095, gx + 0.095, yc + 0.095)
    # p-well tie, the source's strips joined to it
    bx1, bx2 = sym(xc, s) - (bw - 2.1) / 2 + 0.6, sym(xc, s) + (bw - 2.1) / 2 - 0.6
    ptap(bx1, YB + 6.25, bx2, YB + 6.8)
    for i, xs in enumerate(strips):
        net = src if i % 2 == 0 else drn
        if net == src:
            rect("m1", xs - 0.08, ya + w / ng - 0.1, xs + 0.08, YB + 6.4)
        strip_via(xs, tracks[net])
    return strips, gates


def side(s):
    """One side: s = -1 left (OP, GP, DP, IFP), s = +1 right (ON, GN, DN, IFN).
    Returns the gates' x of its pull-down and wake switch."""
    p = "P" if s < 0 else "N"
    # coupling cap: top plate GP (TopMetal1), bottom plate OP (Metal5)
    x0 = -XC - CAP if s < 0 else XC
    pcell("cmim", x0, YC, w=f"{CAP}u", l=f"{CAP}u")
    label("m5", sym(XC + CAP / 2, s), YC + 1.0, "O" + p)

    # gate-bias rhigh in the gap between the caps: G at the bottom, rb on top
    xr = sym(1.1, s)
    pcell("rhigh", xr - 0.5, YR, w="1u", l=f"{RL}u")
    xt = sym(2.5, s)
    rect("tm1", sym(XC + 1.0, s), YR - 0.28 - 0.82, xt, YR - 0.28 + 0.82)
    tm1_tap(xt, YR - 0.28, "m1")
    track("m1", *span(xt, xr), YR - 0.28, h=0.5)

    # follower and bootstrap: DP joins MC's source to MF's drain
    mc, _ = boxed(s, MC, XMC, "DP", "VDD", {"DP": Y_DP, "VDD": Y_TOP})
    mf, _ = boxed(s, MF, XMF, "IFP", "DP", {"DP": Y_DP, "IFP": Y_TOP})
    mc_in, mf_out = (mc[-1], mf[0]) if s < 0 else (mc[0], mf[-1])
    track("m2", min(mc + mf) - 0.2, max(mc + mf) + 0.2, Y_DP, h=0.5)
    xv = sym(XMC + MC[3] / 2 + 3.5, s)
    track("m2", *span(xv, mc_in - s * 0.2), Y_TOP, h=0.5)
    via(xv, Y_TOP, "m2", "m3")
    vtrack("m3", xv, Y_TOP, Y_VDD, w=0.5)
    track("m2", *span(mf_out + s * 0.2, sym(X_IF, s)), Y_TOP, h=0.5)
    via(sym(X_IF, s), Y_TOP, "m2", "m4")

    # GP: the cap's top plate to the gate track between the boxes
    xg = sym((XMF + MF[3] / 2 + XMC - MC[3] / 2) / 2, s)
    yt = YC + CAP + 1.5
    rect("tm1", xg - 0.82, YC + CAP - 1.0, xg + 0.82, yt)
    tm1_tap(xg, yt)
    vtrack("m2", xg, yt, Y_GP, w=0.4)
    track("m2", *span(sym(XMC + MC[3] / 2 - 1.0, s), sym(3.1, s)), Y_GP)
    label("m2", xg, Y_GP, "G" + p)

    # box rings to the VDD bus
    for xc, bw in ((XMC, MC[3]), (XMF, MF[3])):
        yr = YB + 7.4 + 0.54
        for dx in (-bw / 4, bw / 4):
            via(sym(xc + dx, s), yr, "m1", "m3")
            vtrack("m3", sym(xc + dx, s), yr, Y_VDD, w=0.5)

    # power-down pull-down MZ: GP to VSS, gate PD; its own tie
    xz = sym(XZ, s) - (1.18 if s > 0 else 0)
    strips, gates = mos("nmos", xz, YZ, 1.0, 0.5, 1)
    gz = gates[0]
    xin, xout = (strips[1], strips[0]) if s < 0 else (strips[0], strips[1])
    rect("m1", xin - 0.08, Y_GP, xin + 0.08, YZ + 0.1)
    rect("via1", xin - 0.095, Y_GP - 0.095, xin + 0.095, Y_GP + 0.095)
    rect("m1", xin - 0.105, Y_GP - 0.15, xin + 0.105, Y_GP + 0.15)
    gate_head(gz, 0.5, YZ + 1.0, up=True)
    xp = sym(XZ + 0.9, s)
    ptap(xp - 0.4, YZ, xp + 0.4, YZ + 1.0)
    x1, x2 = span(xout, xp)
    rect("m1", x1, YZ + 0.3, x2, YZ + 0.7)
    via(xp, YZ + 0.5, "m1", "m4")
    vtrack("m4", xp, YZ + 0.5, YS - 1.4, w=0.5)
    via(xp, YS - 1.4, "m1", "m4")

    # wake switch MK: GP to VDD, gate WKB
    xk = -4.0 if s < 0 else 3.19
    strips, gates = mos("pmos", xk, YP, 2.0, 0.13, 1)
    xin, xout = (strips[1], strips[0]) if s < 0 else (strips[0], strips[1])
    rect("m1", xin - 0.08, Y_GP, xin + 0.08, YP + 0.1)
    rect("via1", xin - 0.095, Y_GP - 0.095, xin + 0.095, Y_GP + 0.095)
    rect("m1", xin - 0.105, Y_GP - 0.15, xin + 0.105, Y_GP + 0.15)
    gate_head(gates[0], 0.13, YP + 2.0, up=True)
    strip_via(xout, YP + 1.0)
    xo = sym(5.3, s)
    track("m2", *span(xout - s * 0.25, xo + 0.2 * s), YP + 1.0)
    via(xo, YP + 1.0, "m2", "m3")
    vtrack("m3", xo, YP + 1.0, Y_VDD, w=0.5)
    return gz, gates[0]


# ---- sinks -------------------------------------------------------------------
# One row, ABBAABBA, 4 fingers of 10 um a block, dummies at the ends; sources
# VSS, gates VBN joined above. Tracks of 0.5 um: VSS at 1, 5 and 9 um up,
# IFP (A) at 2 and 6, IFN (B) at 4 and 8: each next to a VSS track and two
# from the other side's.
def sinks():
    xl = -(len(SPAT) * SBLK + (len(SPAT) - 1) * SGAP) / 2
    ytr = {"VSS": [YS + 1.0, YS + 5.0, YS + 9.0], "A": [YS + 2.0, YS + 6.0], "B": [YS + 4.0, YS + 8.0]}
    for k, c in enumerate(SPAT):
        x0 = xl + k * (SBLK + SGAP)
        strips, gates = mos("nmos", x0, YS, SW, SL, SNG)
        for i, xs in enumerate(strips):
            for y in ytr[c if i % 2 == 1 else "VSS"]:
                strip_via(xs, y)
        gate_bar(gates, SL, YS + SW, up=True)
        for gx in gates[1:-1]:
            rect("via1", gx - 0.095, YS + SW + 0.33 - 0.095, gx + 0.095, YS + SW + 0.33 + 0.095)
    for ys in ytr.values():
        for y in ys:
            track("m2", xl, -xl, y, h=0.5)
    track("m2", xl, -xl, YS + SW + 0.33)
    label("m2", xl + 0.5, YS + SW + 0.33, "VBN")
    # drains to the risers
    for s, c in ((-1, "A"), (1, "B")):
        for y in ytr[c]:
            via(sym(X_IF, s), y, "m2", "m4")
    # dummies tied to the substrate ring, ring round the row
    xd = -xl + SGAP                       # dummy's inner edge
    xt = xd + 2.06 + 0.6                  # tie column's inner edge
    for s in (-1, 1):
        x1, x2, yc = dummy("nmos", sym(xd, s) - (2.06 if s < 0 else 0), YS, SW, SL)
        rect("m1", min(x1, sym(xt + 0.5, s)), yc - 0.13, max(x2, sym(xt + 0.5, s)), yc + 0.13)
        ptap(min(sym(xt, s), sym(xt + 1.0, s)), YS - 2.0, max(sym(xt, s), sym(xt + 1.0, s)), YS + SW + 2.0)
        for y in ytr["VSS"]:
            track("m2", *span(sym(-xl - 0.3, s), sym(xt + 0.5, s)), y, h=0.5)
            via(sym(xt + 0.5, s), y, "m1", "m2")
    for y1 in (YS - 2.0, YS + SW + 1.0):
        ptap(-xt + 0.4, y1, xt - 0.4, y1 + 1.0)
        for s in (-1, 1):
            x1, x2 = span(sym(xt - 0.6, s), sym(xt + 0.6, s))
            rect("m1", x1, y1 + 0.2, x2, y1 + 0.8)
    label("m1", 0.0, YS - 1.5, "VSS")


# ---- block -------------------------------------------------------------------
def ifbuf():
    (gzp, gkp), (gzn, gkn) = side(-1), side(1)
    # rb: both rhigh tops to MRB's drain, Metal3 up the axis
    yt = YR + RL + 0.28
    track("m1", -1.1, 1.1, yt, h=0.5)
    via(0.44, yt, "m1", "m3")
    vtrack("m3", 0.44, yt, YP + 0.5, w=0.4)
    # MRB: rb to VDD, gate PD
    strips, gates = mos("pmos", -0.59, YP, 1.0, 0.5, 1)
    via(strips[1], YP + 0.5, "m1", "m3")
    yg = gate_head(gates[0], 0.5, YP, up=False)
    rect("m1", strips[0] - 0.08, YP + 0.9, strips[0] + 0.08, YP + 3.7)
    # PD: both pull-downs' gates and MRB's
    ypd = YZ + 1.75
    track("m2", gzp, gzn, ypd)
    vtrack("m2", gates[0], ypd, yg, w=0.4)
    label("m2", -6.0, ypd, "PD")
    # WKB: both wake switches' gates
    track("m2", gkp, gkn, YP + 2.75)
    label("m2", 0.0, YP + 2.75, "WKB")
    # switches' well and its tie to the VDD bus
    rect("nwell", -6.5, YP - 0.7, 6.5, YP + 5.1)
    ntap(-6.0, YP + 3.6, 6.0, YP + 4.6)
    for x in (-2.0, 2.0):
        via(x, YP + 4.1, "m1", "m3")
        vtrack("m3", x, YP + 4.1, Y_VDD, w=0.5)
    track("m3", -77.0, 77.0, Y_VDD, h=1.0)
    label("m3", 0.0, Y_VDD, "VDD")
    sinks()
    for s in (-1, 1):
        vtrack("m4", sym(X_IF, s), Y_TOP, 116.8, w=0.5)
        label("m4", sym(X_IF, s), 116.5, "IF" + ("P" if s < 0 else "N"))


if __name__ == "__main__":
    start("trabim_ifbuf")
    ifbuf()
    write(OUT)

