# ------------------------------------------------------------------------------
# trabim_bias.py   bias, power-down and wake pulse, drawn
# ------------------------------------------------------------------------------
# Five rows of devices, each with its tie strip below it and a wiring
# channel above it: every pin rises on Metal3 to its net's Metal4 track in
# the channel above; a net in more than one channel, and each supply's tie
# strips, join on a Metal3 trunk near its pins. The MIM caps sit over the
# rows (Metal5 and TopMetal1), each top plate led out to a Metal5 pad in a
# gap. Units um, origin at the block's bottom centre; the core lies above
# the top edge.
# Run: $PYTHON_EXE layout/trabim_bias.py [OUT.gds]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import rect, label, pcell, via, mos, gate_bar, track, vtrack, ptap, ntap, dummy, start, write  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/trabim_bias.gds"

# ---- rows --------------------------------------------------------------------
# ("d", name, kind, D, G, S, finger w, l, ng)   one device
# ("u", kind, w, l, gate, ng, [(name, D, S)])   units of ng fingers in the
#                                               order given, dummies at the ends
# ("r", name, kind, w, segment l, n, A, B)      n equal segments in series
# ("x", x)                                      next item from x
N, P = "nmos", "pmos"
VBN_UNITS = [(n, d, "VSS") for n, d in (("xmn7", "s1"), ("xmn1", "n1"), ("xmn3", "n3"), ("xmts", "t"),
                                        ("xmh", "yh"), ("xmn7", "s1"), ("xmq", "yq"), ("xmts", "t"),
                                        ("xmn3", "n3"), ("xmn1", "n1"), ("xmn7", "s1"))]
# the vq mirror in units of two fingers (S D S), symmetric about MPW
VQ_PAIRS = dict(L=("xmpl", "VLO"), R=("xmpr", "VBNC"), Q=("xmpq", "vq"), B=("xmpb", "gb"), W=("xmpw", "vw"))
VQ_UNITS = [(VQ_PAIRS[c][0], VQ_PAIRS[c][1], "VDD") for c in "LRQLRBQLRWRLQBRLQRL"]
MPD_UNITS = [(n, d, "VDD") for n, d in (("xmpc", "pc"), ("xmpd", "mpd"), ("xmpd", "mpd"), ("xmpc", "pc"),
                                         ("xmpc", "pc"), ("xmpd", "mpd"), ("xmpd", "mpd"), ("xmpc", "pc"))]

ROWS = [
    # A: wide NMOS
    (N, [("d", "xmt", N, "dt", "gb", "t", 10, 0.5, 60),
         ("d", "xmtc", N, "VDD", "VBNC", "dt", 10, 0.5, 2),
         ("d", "xmfc", N, "f1", "VBNC", "VDD", 10, 0.5, 8),
         ("d", "xmn5", N, "VBPC", "vw", "w5", 10, 1.0, 16),
         ("d", "xmw", N, "vw", "vw", "ww", 10, 1.0, 4),
         ("d", "xmz7", N, "w5", "pdb", "VSS", 2, 0.13, 16),
         ("d", "xmz8", N, "ww", "pdb", "VSS", 2, 0.13, 4),
         ("d", "xmz1", N, "ir", "PDI", "VSS", 1, 0.5, 1),
         ("d", "xmz2", N, "VBN", "PDI", "VSS", 1, 0.5, 1),
         ("d", "xmz3", N, "VBNC", "PDI", "VSS", 1, 0.5, 1),
         ("d", "xmz4", N, "VLO", "PDI", "VSS", 1, 0.5, 1),
         ("d", "xmz5", N, "vw", "PDI", "VSS", 1, 0.5, 1),
         ("d", "xmz6", N, "gb", "PDI", "VSS", 1, 0.5, 1),
         ("d", "xmz9", N, "vs", "PDI", "VSS", 1, 0.5, 1)]),
    # B: the VBN units, the gb cascodes, the OTA's mirror, the clamp
    (N, [("u", N, 10, 0.5, "VBN", 1, VBN_UNITS),
         ("d", "xmvb", N, "VBN", "VBN", "VSS", 0.5, 4.0, 1),
         ("d", "xmn2", N, "dn", "gb", "n1", 10, 0.5, 24),
         ("d", "xmhc", N, "hh", "gb", "yh", 10, 0.5, 14),
         ("d", "xmqc", N, "vq", "gb", "yq", 10, 0.5, 14),
         ("d", "xmb", N, "gb", "gb", "VSS", 4.2, 0.3, 1),
         ("d", "xmst", N, "VDD", "VBN", "gb", 1, 2.0, 1),
         ("u", N, 10, 0.5, None, 1, [("xmoc", "oa", "VSS"), ("xmod", "vs", "VSS")]),
         ("d", "xmd", N, "ir", "ir", "VSS", 2, 0.5, 2),
         ("d", "xmvf", N, "mpd", "ir", "scl", 10, 0.5, 2),
         ("d", "xmr", N, "VBNC", "VBNC", "t", 5, 0.13, 1),
         ("d", "xmn4", N, "dq", "VBNC", "s4", 5, 0.13, 1),
         ("d", "xmf", N, "f1", "VBNC", "s1", 5, 0.13, 3),
         ("d", "xms", N, "VLO", "VLO", "s1", 5.1, 0.13, 1)]),
    # C: resistors, the start-up pull-down, the logic and wake switches
    (N, [("r", "xra", "rhigh", 0.5, 12.0, 10, "VDD", "yy"),
         ("r", "xrb", "rhigh", 0.5, 10.0, 3, "yy", "s1"),
         ("r", "xrvb", "rhigh", 0.5, 12.0, 9, "dn", "VBN"),
         ("r", "xrq", "rhigh", 0.5, 12.0, 9, "VBP", "dq"),
         ("r", "xriso", "rhigh", 0.5, 9.0, 2, "VBNC", "VRF"),
         ("r", "xrwd", "rhigh", 0.5, 12.4, 15, "PDI", "pd2"),
         ("r", "xrcl", "rppd", 1.0, 11.8, 1, "scl", "VSS"),
         ("r", "xr4", "rppd", 1.0, 2.0, 1, "s4", "n3"),
         ("d", "xmsu", N, "vs", "ir", "VSS", 0.3, 10.0, 1),
         ("d", "xmi1", N, "pdb", "PD", "VSS", 0.5, 0.13, 1),
         ("d", "xmi3", N, "PDI", "pdb", "VSS", 0.5, 0.13, 1),
         ("d", "xmw1", N, "WKB", "pdb", "wkm", 1, 0.13, 1),
         ("d", "xmw2", N, "wkm", "pd2", "VSS", 1, 0.13, 1),
         ("d", "xmi5", N, "wk", "WKB", "VSS", 0.5, 0.13, 1),
         ("d", "xmk1", N, "dn", "wk", "VBN", 1, 0.13, 1),
         ("d", "xmk2", N, "gb", "wk", "VBN", 1, 0.13, 1),
         # RH in two segments right of the rows: rppd's ends add 35 ohm
         # each, 2 % of RH in twelve-micron segments
         ("x", 60.0),
         ("r", "xrh", "rppd", 1.0, 54.0, 2, "VDD", "hh")]),
    # D: the vq mirror, the mpd PMOS, the servo and the OTA's pair
    (P, [("u", P, 10, 1.0, "vq", 2, VQ_UNITS),
         ("u", P, 10, 0.5, "mpd", 1, MPD_UNITS),
         ("d", "xmot", P, "ot", "mpd", "VDD", 2.5, 0.5, 1),
         ("d", "xmps", P, "dn", "vs", "pc", 10, 0.5, 4),
         ("u", P, 10, 0.5, None, 1, [("xmoa", "oa", "ot"), ("xmob", "vs", "ot"), ("xmob", "vs", "ot"),
                                  ("xmoa", "oa", "ot")]),
         ("d", "xmp1", P, "p1", "VBP", "VDD", 10, 0.5, 2)]),
    # E: small PMOS; MK4 and MK5 under the pair's gates
    (P, [("d", "xmir", P, "ir", "PDI", "IREF", 5, 0.13, 4),
         ("x", -60.0),
         ("d", "xmp2", P, "dq", "VBPC", "p1", 3.8, 0.13, 1),
         ("d", "xmpv", P, "VBP", "VBP", "VDD", 0.5, 4.0, 1),
         ("d", "xmc", P, "VBPC", "VBPC", "VDD", 0.37, 0.13, 1),
         ("d", "xmy1", P, "mpd", "pdb", "VDD", 1, 0.5, 1),
         ("d", "xmy2", P, "VBP", "pdb", "VDD", 1, 0.5, 1),
         ("x", -32.5),
         ("d", "xmk4", P, "GP", "WKB", "VRF", 2, 0.13, 1),
         ("d", "xmy3", P, "VBPC", "pdb", "VDD", 1, 0.5, 1),
         ("d", "xmy4", P, "vq", "pdb", "VDD", 1, 0.5, 1),
         ("d", "xmzr", P, "IREF", "pdb", "VDD", 2, 0.13, 1),
         ("d", "xmi2", P, "pdb", "PD", "VDD", 1, 0.13, 1),
         ("d", "xmi4", P, "PDI", "pdb", "VDD", 1, 0.13, 1),
         ("d", "xmw3", P, "WKB", "pdb", "VDD", 1, 0.13, 1),
         ("d", "xmw4", P, "WKB", "pd2", "VDD", 1, 0.13, 1),
         ("d", "xmi6", P, "wk", "WKB", "VDD", 1, 0.13, 1),
         ("d", "xmk3", P, "VBNC", "WKB", "VRF", 2, 0.13, 1),
         ("x", 30.7),
         ("d", "xmk5", P, "GN", "WKB", "VRF", 2, 0.13, 1)]),
]

X0 = -78.0                                # rows' left edge
YA = 1.8                                  # active above the row's tie strip
GAP = 0.6                                 # between devices
RAIL = {N: "VSS", P: "VDD"}


# ---- a row -------------------------------------------------------------------
class Row:
    """A row in its own cell: tie strip from y = 0 to 1, actives from YA.
    Pins (net, x, y) rise on Metal3 to the channel above."""

    def __init__(self, kind, k):
        self.kind, self.rail = kind, RAIL[kind]
        self.cell = draw.LY.create_cell(f"trabim_bias_row{k}")
        self.pins, self.tie, self.tie_end, self.top, self.x = [], None, None, YA, X0

    def pin(self, net, x, y, pad=True, h=0.145):
        """Via stack from a Metal1 strip or bar to the foot of a Metal3 stub."""
        a = 0.13 if h > 0.15 else 0.105  # a taller pad: the area of a short strip
        rect("m1", x - a, y - h, x + a, y + h)
        rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if pad:
            rect("m2", x - 0.145, y - 0.3, x + 0.145, y + 0.3)
        rect("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.pins.append((net, x, y))

    def to_tie(self, xs):
        rect("m1", xs - 0.08, 0.5, xs + 0.08, YA + 0.1)

    def device(self, kind, x, d, g, s, w, l, ng, rail=None):
        """One PCell; S on the even strips, D on the odd. Returns its right edge."""
        rail = rail or self.rail
        strips, gates = mos(kind, x, YA, w, l, ng)
        ys, yd = (YA + 0.45, YA + 1.05) if w >= 1.4 else (YA + w / 2, YA + w / 2)
        for net, sel, y in ((s, strips[0::2], ys), (d, strips[1::2], yd)):
            if net == rail:
                for xs in sel:
                    self.to_tie(xs)
                if rail == self.rail:
                    continue
            if len(strips) > 2:
                for xs in sel:
                    rect("m1", xs - 0.105, y - 0.145, xs + 0.105, y + 0.145)
                    rect("via1", xs - 0.095, y - 0.095, xs + 0.095, y + 0.095)
                track("m2", sel[0] - 0.3, sel[-1] + 0.3, y)
            self.pin(net, sel[0], y, pad=len(strips) <= 2, h=0.2)
        yc = gate_bar(gates, l, YA + w)
        if l >= 1.2:
            xg = gates[len(gates) // 2]
            rect("m1", xg - 0.3, yc - 0.13, xg + 0.3, yc + 0.13)
        else:
            xg = strips[-1] + 0.6
            rect("m1", gates[-1], yc - 0.13, xg + 0.145, yc + 0.13)
        self.pin(g, xg, yc)
        self.top = max(self.top, YA + w + 0.6)
        return max(xg + 0.145, strips[-1] + 0.3)

    def units(self, kind, w, l, gate, ung, units):
        """Units of ung fingers (S D S for two) in the order given, dummies at
        the ends; the gates joined on Metal1 where the units share one."""
        blk = ung * (l + 0.38) + 0.3
        pitch = blk + GAP + (0.0 if gate else 0.6)
        x = self.x
        dummy(kind, x, YA, w, l, ng=1)
        self.to_tie(x + 0.15)
        x += l + 0.68 + GAP
        first = x
        for name, d, s in units:
            strips, gates = mos(kind, x, YA, w, l, ung)
            if s == self.rail:
                for xs in strips[0::2]:
                    self.to_tie(xs)
            else:
                self.pin(s, strips[0], YA + 0.45)
            self.pin(d, strips[1], YA + 1.05)
            yc = gate_bar(gates, l, YA + w)
            if not gate:
                xg = strips[-1] + 0.6
                rect("m1", gates[-1], yc - 0.13, xg + 0.145, yc + 0.13)
                self.pin(UNIT_GATE[name], xg, yc)
            x += pitch
        if gate:
            xg = x - GAP + 0.45
            rect("m1", first + 0.3, yc - 0.13, xg + 0.145, yc + 0.13)
            self.pin(gate, xg, yc)
            x = xg + 0.145 + GAP
        dummy(kind, x, YA, w, l, ng=1)
        self.to_tie(x + 0.15)
        self.top = max(self.top, YA + w + 0.6)
        return x + l + 0.68

    def resistor(self, kind, w, l, n, a, b):
        """n segments in series from x, joined top, bottom, top ..."""
        pitch = w + (1.1 if kind == "rhigh" else 1.2)
        y1, y2 = YA - 0.28, YA + l + 0.28
        for i in range(n):
            pcell(kind, self.x + i * pitch, YA, w=f"{w}u", l=f"{l}u", b=0)
        for i in range(n - 1):
            y = y2 if i % 2 == 0 else y1
            rect("m1", self.x + i * pitch + 0.02, y - 0.13, self.x + (i + 1) * pitch + w - 0.02, y + 0.13)
        dx = 0.25 if n == 1 else 0.0     # one segment: the stubs side by side
        self.pin(a, self.x + w / 2 - dx, y1)
        self.pin(b, self.x + (n - 1) * pitch + w / 2 + dx, y2 if n % 2 else y1)
        if l <= 20.0:                     # RH rises past the rows above
            self.top = max(self.top, YA + l + 0.6)
        return self.x + (n - 1) * pitch + w

    def draw(self, items):
        draw.TOP = self.cell
        for it in items:
            if it[0] == "x":
                assert it[1] >= self.x, f"row item at {it[1]} left of {self.x:.2f}"
                self.x = it[1]
                continue
            if it[0] == "d" and it[5] == "IREF":
                # MIR: a well of its own, tied to its source IREF
                _, name, kind, d, g, s, w, l, ng = it
                ntap(self.x, 0.0, self.x + ng * (l + 0.38) + 0.3, 1.0)
                right = self.device(kind, self.x, d, g, s, w, l, ng, rail="IREF")
                rect("nwell", self.x - 0.31, -0.24, right + 0.31, YA + w + 0.31)
                self.x = right + 3.5
                continue
            if self.tie is None and it[0] != "r":
                self.tie = self.x
            if it[0] == "d":
                right = self.device(it[2], self.x, *it[3:])
            elif it[0] == "u":
                right = self.units(*it[1:])
            else:
                right = self.resistor(*it[2:]) + 0.9
            self.x = right + GAP
            if it[0] != "r":
                self.tie_end = self.x
        # the tie strip under the row; a PMOS row's well over it
        x1, x2 = self.tie, self.tie_end
        (ptap if self.kind == N else ntap)(x1, 0.0, x2, 1.0)
        if self.kind == P:
            rect("nwell", x1 - 0.35, -0.3, x2 + 0.3, self.top - 0.25)
            rect("psd", x1 - 0.2, YA - 0.3, x2, self.top - 0.3)
        return self


UNIT_GATE = {"xmoc": "oa", "xmod": "oa", "xmoa": "yy", "xmob": "hh"}


# ---- wiring plan -------------------------------------------------------------
# Above each row a channel of Metal4 tracks, TP apart from TRACK_Y; a line of
# TRACKS a track, its nets left to right, each spanning its pins, its trunk
# and the caps' vias. A net in more than one channel, and each supply's tie
# strips, join on a Metal3 trunk at TRUNK. Tracks on one line 0.75 apart;
# VBN and VRF reach x = -8 and 0 in channel E to face the core.
ROW_Y   = [0.4,  20.7, 41.6, 64.9, 82.8]  # rows A to E
TRACK_Y = [13.6, 33.9, 57.2, 78.1, 91.0]  # first track above each row
TP = 0.6                                  # track pitch

# row  net  x1  x2 ...
TRACKS = """
A  t     -77.85  -63.43  VBPC -50.605 -10.385  VBN     -7.3   35.27
A  dt    -76.97 -23.555  VDD  -22.675   -2.15  vs     7.385  47.145
A  VSS    -75.4      15  PDI   33.495  47.745
A  pdb  -27.825   31.12
A  gb    -24.45   44.77
A  VBNC -21.195  37.645
A  f1    -19.42  32.115
A  w5   -11.765  19.335
A  VLO    -5.51   51.35
A  VRF     -1.4   10.65  ww     11.81   28.99
A  vw    10.915  42.395
A  ir    15.395  32.895
B  s1    -75.19   29.03
B  n1    -73.41 -48.685  dn   -47.805  35.295
B  n3    -71.63   -59.9  VBN   -56.79   4.925  scl     8.94   18.74  s4        24    33.1
B  t     -69.85  21.995  f1    26.515  32.115
B  yh    -68.07  -26.07  hh    -25.19    37.3
B  yq    -64.51 -12.255  oa   -10.295  12.805  ir    15.395    21.1
B  vq    -34.79 -11.375  VBNC  -9.555  28.135
B  dq     -33.1   24.51
B  vs    -30.05  12.205
B  gb   -26.965   3.735
B  VLO    -5.51   30.14
B  mpd   -4.165   19.62
B  VDD    -2.15   6.115
C  VDD   -77.75    60.5
C  VSS    -75.4    1.95  s4      3.95    33.1  hh      37.3    62.7
C  yy    -63.35   39.89
C  n3     -59.9    4.45  vs     7.385   16.73  wkm    21.79  24.305  wk     26.31  39.065
C  s1    -58.15  -55.29  VBP  -47.855  -41.35  dq     -33.1  -28.55  VBNC  -26.55  -9.555  gb    -3.185   30.32
C  dn    -56.15  35.295
C  VBN   -43.35   29.81
C  pdb  -27.825    22.9
C  VRF   -24.95    -1.4  pd2    -0.55  24.905
C  PDI   -22.95   34.47
C  WKB  -11.055   26.91
C  scl     1.45    8.94  ir     11.54  15.395
C  PD     13.29   18.89
D  VLO   -74.19   -5.51  mpd   -4.165   16.72  dn    18.495  35.295  p1     36.59   40.79
D  VBNC  -70.53  -9.555  pc    -0.495  17.615  yy     25.89   39.89
D  vq    -66.87   -6.33  pd2     0.25    1.65  vs     7.385   30.05
D  gb    -55.89  -3.185  ot     16.12   31.55
D  VBP  -47.855   38.07
D  vw    -41.25   14.24  hh     28.27    37.3
D  VBN   -39.05    -7.3
D  oa   -10.295   32.43
E  IREF  -77.85 -25.085  PD    -22.48   13.29  GN     31.36   31.36
E  ir    -77.34  15.395
E  PDI   -75.21   34.47
E  p1    -59.85   40.79
E  dq    -59.34   -33.1  GP    -31.84  -31.84  pd2  -16.465    0.25
E  VBPC  -58.74 -29.465  wk    -15.06  39.065
E  VBP  -55.655 -47.155  vq    -34.79  -27.09  VBNC -13.055  -9.555  VBN       -8    -7.3
E  mpd   -49.53  -4.165
E  pdb   -48.93  -18.47
E  VRF   -32.35   30.85
E  WKB   -31.24   31.96
"""

# Metal3 trunks' x
TRUNK = {
    "t":     -63.43,  "n3":     -59.9,  "s1":    -55.29,  "VBPC": -50.605,  "VBP":  -47.855,  "vq":    -34.79,
    "dq":     -33.1,  "VSS":   -29.55,  "pdb":  -27.825,  "WKB":  -11.055,  "oa":   -10.295,  "VBNC":  -9.555,
    "VBN":     -7.3,  "VLO":    -5.51,  "mpd":   -4.165,  "gb":    -3.185,  "VDD":    -2.15,  "VRF":     -1.4,
    "pd2":     0.25,  "vs":     7.385,  "scl":     8.94,  "PD":     13.29,  "vw":     14.24,  "ir":    15.395,
    "f1":    32.115,  "s4":      33.1,  "PDI":    34.47,  "dn":    35.295,  "hh":      37.3,  "wk":    39.065,
    "yy":     39.89,  "p1":     40.79,
}


# ---- caps --------------------------------------------------------------------
# Two rows of three over the rows: the bottom plate on a via to its track at
# x + 2, the top plate led right on TopMetal1 to a pad on its track, PAD past
# the plate's right edge.
CAPS = [
    # name    top    bottom  side   x      y     channels: top bottom
    ("xccs",  "vs",  "VSS",  45.0, -77.4,  0.8,  "B", "A"),
    ("xcrf",  "VRF", "VSS",  36.0, -27.7,  0.8,  "A", "A"),
    ("xclo",  "VLO", "VSS",  36.0,  13.0,  0.8,  "A", "A"),
    ("xcbn",  "VBN", "VSS",  36.0, -77.4, 50.5,  "D", "C"),
    ("xcwd",  "pd2", "VSS",  36.0, -36.7, 50.5,  "D", "C"),
    ("xcvb",  "dn",  "VBN",  26.0,   4.0, 50.5,  "C", "C"),
]
PAD = 2.35


def channels():
    """TRACKS as {net: (y, x1, x2)} a channel, A to E."""
    out, n = {c: {} for c in "ABCDE"}, dict.fromkeys("ABCDE", 0)
    for line in TRACKS.strip().splitlines():
        c, *f = line.split()
        assert len(f) % 3 == 0, line
        end = None
        for net, x1, x2 in zip(f[0::3], map(float, f[1::3]), map(float, f[2::3])):
            assert net not in out[c] and x1 <= x2 and (end is None or x1 > end + 0.75), f"channel {c}: {net}"
            out[c][net], end = (TRACK_Y["ABCDE".index(c)] + TP * n[c], x1, x2), x2
        n[c] += 1
    return list(out.values())


# ---- the block ---------------------------------------------------------------
PORTS = "VDD VSS IREF PD VBN VBNC VBP VBPC VRF VLO GP GN WKB PDI".split()


def bias(cell):
    rows = [Row(kind, k).draw(items) for k, (kind, items) in enumerate(ROWS)]
    draw.TOP = cell
    chans = channels()

    # the tables against the rows: each channel between its rows, each pin
    # and cap via on its net's track, each trunk across its net's tracks
    pins = [[(net, x) for net, x, _ in r.pins] for r in rows]
    for name, top_net, bot, side, x, y, ct, cb in CAPS:
        pins["ABCDE".index(ct)].append((top_net, x + side + PAD))
        pins["ABCDE".index(cb)].append((bot, x + 2.0))
    for c, (r, tr, y_next) in enumerate(zip(rows, chans, ROW_Y[1:] + [1e9])):
        ch = "ABCDE"[c]
        assert ROW_Y[c] + r.top + 0.8 < TRACK_Y[c] + 1e-6, f"channel {ch} on its row"
        assert max(y for y, _, _ in tr.values()) + 0.5 < y_next + 1e-6, f"channel {ch} on the next row"
        for net, x in pins[c]:
            assert net in tr and tr[net][1] - 1e-6 < x < tr[net][2] + 1e-6, f"channel {ch}: {net} at {x:.3f}"
    for net in {n for tr in chans for n in tr} | set(RAIL.values()):
        held = [tr[net] for tr in chans if net in tr]
        xt = TRUNK.get(net)
        assert len(held) == 1 if xt is None else all(x1 - 1e-6 < xt < x2 + 1e-6 for _, x1, x2 in held), \
            f"{net}: no trunk, or one off a track"

    for r, y in zip(rows, ROW_Y):
        cell.insert(draw.pya.DCellInstArray(r.cell.cell_index(), draw.pya.DTrans(0, y)))
    ylo, yhi = {}, {}

    def reach(net, y):
        ylo[net], yhi[net] = min(ylo.get(net, y), y), max(yhi.get(net, y), y)

    # pins up to their tracks; tracks; trunk joints
    for c, (r, tr) in enumerate(zip(rows, chans)):
        for net, x, y in r.pins:
            yt = tr[net][0]
            vtrack("m3", x, ROW_Y[c] + y - 0.145, yt + 0.145, w=0.22)
            via(x, yt, "m3", "m4")
        for net, (yt, x1, x2) in tr.items():
            track("m4", min(x1 - 0.15, x2 - 0.3), max(x2 + 0.15, x1 + 0.3), yt)
            if net in TRUNK:
                via(TRUNK[net], yt, "m3", "m4")
                reach(net, yt)
    # tie strips to the supply trunks
    for r, y in zip(rows, ROW_Y):
        x = TRUNK[r.rail]
        rect("m1", min(r.tie, x - 0.3), y + 0.2, max(r.tie_end, x + 0.3), y + 0.8)
        via(x, y + 0.5, "m1", "m3")
        reach(r.rail, y + 0.5)
    for net, x in TRUNK.items():
        vtrack("m3", x, ylo[net] - 0.2, yhi[net] + 0.2, w=0.3)

    # caps: bottom plates on a via to their track, top plates led to a pad
    for name, top_net, bot, side, x, y, ct, cb in CAPS:
        pcell("cmim", x, y, w=f"{side}u", l=f"{side}u")
        yt, yb = chans["ABCDE".index(ct)][top_net][0], chans["ABCDE".index(cb)][bot][0]
        assert y + 1.3 < yt < y + side - 1.3 and y < yb < y + side, f"{name}: its tracks are not under it"
        xp = x + side + PAD
        via(x + 2.0, yb, "m4", "m5")
        via(xp, yt, "m4", "m5")
        rect("m5", xp - 0.31, yt - 0.31, xp + 0.31, yt + 0.31)
        rect("topvia1", xp - 0.21, yt - 0.21, xp + 0.21, yt + 0.21)
        rect("tm1", x + side - 2.0, yt - 0.82, xp + 0.63, yt + 0.82)

    # ports: the supplies on their trunks, the rest mid-track (halves up on
    # the grid) in the highest channel that holds it
    for net in PORTS:
        if net in ("VDD", "VSS"):
            label("m3", TRUNK[net], ylo[net], net)
            continue
        yt, x1, x2 = [tr[net] for tr in chans if net in tr][-1]
        label("m4", ((x1 + x2) * 100 + 0.5) // 1 / 200, yt, net)
    print(f"rows {[round(r.x, 1) for r in rows]}, trunks {len(TRUNK)}, tracks {[len(t) for t in chans]}")


if __name__ == "__main__":
    bias(start("trabim_bias"))
    write(OUT)
