# ------------------------------------------------------------------------------
# trabim_load.py   rppd loads and IF pole capacitor, drawn
# ------------------------------------------------------------------------------
# Places the kit's PCells (SG13_dev) and wires them with explicit shapes
# (layout/draw.py). Units um, origin on the mixer's axis (x = 0) at the
# cell's bottom edge; VDD below (the core's VDD edge), OP/ON tracks above
# (the buffer). OP's port at the left, ON's at the right, as in the core.
# Run: $PYTHON_EXE layout/trabim_load.py [OUT.gds]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import rect, label, pcell, via, track, vtrack, ptap, start, write  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/trabim_load.gds"

# ---- loads -------------------------------------------------------------------
# Each load in 2 fingers of 2 um (xrlp and xrln are w=4u, l=11.8u), one a
# side of the cap, common-centroid about x = 0: D A B D [cap] D B A D, A
# xrlp (OP), B xrln (ON), D kit rppd dummies with both ends on VSS. Every
# finger runs VDD at the bottom to its output at the top.
RW, RL = 2.0, 11.8                        # finger width, length
RPITCH = 3.0                              # finger pitch, 1 um gaps
X_IN = 13.0                               # inner dummy's inner edge
HALF = "DBAD"                             # fingers from the axis out
Y_R = 2.5                                 # bodies' bottom edge
Y_LO = Y_R - 0.28                         # bottom contact rows, VDD
Y_HI = Y_R + RL + 0.28                    # top contact rows, OP/ON

# ---- IF pole capacitor -------------------------------------------------------
# cap_cmim 22 um x 22 um on the axis: top plate (TopMetal1) OP, bottom
# plate (Metal5) ON, as xcif's order. ON leaves by two Metal5 tabs at
# x = +-6, OP by one TopMetal1 strap on the axis.
CW = 22.0                                 # side
Y_C = 3.6                                 # MIM's bottom edge
X_TAB = 6.0                               # ON tabs

# ---- tracks ------------------------------------------------------------------
Y_VDD = Y_LO                              # VDD, Metal2
Y_ON = Y_C + CW + 1.9                     # ON, Metal2
Y_OP = Y_ON + 2.0                         # OP, Metal2, above ON
Y_TAP_LO = (0.1, 1.0)                     # substrate tie rows
Y_TAP_HI = (Y_HI + 1.2, Y_HI + 2.1)


def finger_x(k):
    """Left edge of finger k (0 next to the axis) on the right side."""
    return X_IN + k * RPITCH


def loads():
    """Fingers of both sides, their wiring to VDD, OP, ON and VSS."""
    x_out = {"A": [], "B": []}
    for s in (-1, 1):
        for k, kind in enumerate(HALF):
            x0 = finger_x(k)
            xl = x0 if s > 0 else -x0 - RW           # mirrored about x = 0
            xc = xl + RW / 2
            pcell("rppd", xl, Y_R, w=f"{RW}u", l=f"{RL}u")
            if kind == "D":
                # both ends down or up to the substrate ties
                rect("m1", xc - 0.5, Y_TAP_LO[0] + 0.1, xc + 0.5, Y_LO + 0.15)
                rect("m1", xc - 0.5, Y_HI - 0.15, xc + 0.5, Y_TAP_HI[1] - 0.1)
                continue
            via(xc, Y_LO, "m1", "m2", nx=3)
            via(xc, Y_HI, "m1", "m2", nx=3)
            x_out[kind].append(xc)
    # VDD along the bottom contacts
    xa = max(x_out["A"])
    track("m2", -xa - 0.8, xa + 0.8, Y_VDD, h=0.6)
    # outputs straight up to their tracks, B (ON) inner and lower
    for kind, y in (("A", Y_OP), ("B", Y_ON)):
        for xc in x_out[kind]:
            vtrack("m2", xc, Y_HI, y + 0.25, w=1.0)
    return x_out


def cap():
    """The IF cap and its plates' links to the ON and OP tracks."""
    pcell("cmim", -CW / 2, Y_C, w=f"{CW}u", l=f"{CW}u")
    y_m5 = Y_C + CW + 0.6                 # bottom plate's top edge
    for s in (-1, 1):
        x = s * X_TAB
        vtrack("m5", x, y_m5 - 0.5, Y_ON + 0.25, w=1.0)
        via(x, Y_ON, "m2", "m5", nx=2)
    # top plate: TopMetal1 up past the bottom plate, one TopVia1 to Metal5
    rect("tm1", -0.82, Y_C + CW - 1.0, 0.82, Y_OP + 0.82)
    rect("topvia1", -0.21, Y_OP - 0.21, 0.21, Y_OP + 0.21)
    rect("m5", -0.31, Y_OP - 0.31, 0.31, Y_OP + 0.31)
    via(0.0, Y_OP, "m2", "m5")


def ties(x_edge):
    """Substrate ties: rows below and above the fingers, joined at the
    ends by columns; VSS is the loads' substrate."""
    x_in = X_IN - 0.6
    ptap(-x_edge, Y_TAP_LO[0], x_edge, Y_TAP_LO[1])
    for s in (-1, 1):
        x1, x2 = sorted((s * x_in, s * x_edge))
        ptap(x1, Y_TAP_HI[0], x2, Y_TAP_HI[1])
        xc1, xc2 = sorted((s * (x_edge - 1.0), s * x_edge))
        ptap(xc1, Y_TAP_LO[1] + 0.5, xc2, Y_TAP_HI[0] - 0.5)
        # Metal1 across the gaps between rows and columns
        rect("m1", xc1 + 0.2, Y_TAP_LO[0] + 0.2, xc2 - 0.2, Y_TAP_HI[1] - 0.2)


def main():
    start("trabim_load")
    x_out = loads()
    cap()
    x_edge = finger_x(len(HALF)) + 1.0
    ties(x_edge)
    xa = max(x_out["A"])
    xb = max(x_out["B"])
    track("m2", -xa - 0.5, xa + 0.5, Y_OP, h=0.5)
    track("m2", -xb - 0.5, xb + 0.5, Y_ON, h=0.5)
    label("m2", -xa, Y_OP, "OP")
    label("m2", xb, Y_ON, "ON")
    label("m2", 0.0, Y_VDD, "VDD")
    label("m1", 0.0, sum(Y_TAP_LO) / 2, "VSS")
    write(OUT)


if __name__ == "__main__":
    main()
