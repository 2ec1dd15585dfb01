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


# ---- channels ----------------------------------------------------------------
# Levels: row r's tie strip 2r, its channel 2r + 1. A net in more than one
# level rises on a Metal3 trunk, placed near its pins clear of the stubs and
# trunks that share its levels; in each channel its track spans its pins
# and its trunk, and tracks share a height where their spans leave room.
TP = 0.6                                  # Metal4 track pitch
RAIL_X = {"VSS": 0.0, "VDD": 1.0}         # the supply trunks near the middle
XT = 0.7                                  # Metal3 clearance


def plan(rows, extra):
    """Row heights, channel tracks and trunks for the pins of the rows and
    the extra pins [(net, x, channel, what)]. Returns the plan."""
    chans = [[(n, x, "stub") for n, x, _ in r.pins] for r in rows]
    for net, x, c, what in extra:
        chans[c].append((net, x, what))
    levels, xs = {}, {}
    for c, pins in enumerate(chans):
        for net, x, _ in pins:
            levels.setdefault(net, set()).add(2 * c + 1)
            xs.setdefault(net, []).append(x)
    for r, row in enumerate(rows):
        levels[row.rail].add(2 * r)
    taken, xtr = [], {}
    for net in sorted(levels, key=lambda n: min(levels[n]) - max(levels[n])):
        lo, hi = min(levels[net]), max(levels[net])
        if lo == hi:
            continue
        near = [x for r, row in enumerate(rows) if lo <= 2 * r + 1 and 2 * r <= hi for _, x, _ in row.pins]
        near += [x for x, l1, l2 in taken if l1 <= hi and lo <= l2]
        xp = RAIL_X.get(net) or sorted(xs[net])[len(xs[net]) // 2]
        for k in range(400):
            x = round(xp + (k + 1) // 2 * (0.35 if k % 2 else -0.35), 3)
            if X0 <= x <= 79.0 and all(abs(x - o) >= XT for o in near):
                break
        else:
            sys.exit(f"trabim_bias: no room for the trunk of {net}")
        xtr[net] = x
        taken.append((x, lo, hi))
    tracks, yrow, y = [], [], 0.4
    for c, pins in enumerate(chans):
        yrow.append(y)
        span = {}
        for net, x, _ in pins:
            lo, hi = span.get(net, (x, x))
            span[net] = (min(lo, x), max(hi, x))
        for net in span:
            if net in xtr:
                span[net] = (min(span[net][0], xtr[net]), max(span[net][1], xtr[net]))
        ends, slot = [], {}
        for net, (lo, hi) in sorted(span.items(), key=lambda t: t[1]):
            k = next((i for i, e in enumerate(ends) if e + 0.75 < lo), None)
            if k is None:
                ends.append(hi)
                k = len(ends) - 1
            ends[k] = hi
            slot[net] = k
        base = y + rows[c].top + 0.5
        tracks.append({n: (base + 0.3 + TP * k, span[n]) for n, k in slot.items()})
        y = base + TP * len(ends) + 0.2
    return dict(chans=chans, trunks=xtr, tracks=tracks, yrow=yrow, top=y)


# ---- caps --------------------------------------------------------------------
# (name, top plate, bottom plate, side); two rows of three, each top plate
# led right to a pad in the gap after it.
CAPS = [[("xccs", "vs", "VSS", 45.0), ("xcrf", "VRF", "VSS", 36.0), ("xclo", "VLO", "VSS", 36.0)],
        [("xcbn", "VBN", "VSS", 36.0), ("xcwd", "pd2", "VSS", 36.0), ("xcvb", "dn", "VBN", 26.0)]]
CGAP = 3.5


def caps(p):
    """Places the caps on plan p: [(name, top, bot, side, x, y, top's channel,
    bottom's channel)], and their extra pins."""
    out, extra, y = [], [], 0.8
    for crow in CAPS:
        x = X0 + 0.6
        for name, top, bot, side in crow:
            ct = [c for c, tr in enumerate(p["tracks"]) if tr and min(t[0] for t in tr.values()) > y + 1.3
                  and max(t[0] for t in tr.values()) < y + side - 1.3]
            cb = [c for c, tr in enumerate(p["tracks"]) if tr and min(t[0] for t in tr.values()) > y
                  and max(t[0] for t in tr.values()) < y + side]
            assert ct and cb, f"{name}: no channel under it"
            out.append((name, top, bot, side, x, y, ct[-1], cb[0]))
            extra += [(top, x + side + 0.6 + CGAP / 2, ct[-1], "top"), (bot, x + 2.0, cb[0], "bot")]
            x += side + 1.2 + CGAP
        y += max(s for _, _, _, s in crow) + 1.2 + CGAP
    return out, extra


# ---- the block ---------------------------------------------------------------
PORTS = "VDD VSS IREF PD VBN VBNC VBP VBPC VRF VLO GP GN WKB PDI".split()
# the nets that face the core, on tracks in the top channel
FACING = [("VBN", -8.0), ("VRF", 0.0)]


def bias(cell):
    rows = [Row(kind, k).draw(items) for k, (kind, items) in enumerate(ROWS)]
    draw.TOP = cell
    top = len(rows) - 1
    face = [(n, x, top, "label") for n, x in FACING]
    p = plan(rows, face)
    placed, extra = caps(p)
    p = plan(rows, face + extra)
    assert p["top"] <= 105.0, f"rows and channels reach {p['top']:.2f}"
    for r, y in zip(rows, p["yrow"]):
        cell.insert(draw.pya.DCellInstArray(r.cell.cell_index(), draw.pya.DTrans(0, y)))
    xtr, ylo, yhi = p["trunks"], {}, {}

    def reach(net, y):
        ylo[net], yhi[net] = min(ylo.get(net, y), y), max(yhi.get(net, y), y)

    # pins up to their tracks; tracks; trunk joints
    for c, (r, tracks) in enumerate(zip(rows, p["tracks"])):
        for net, x, y in r.pins:
            yt = tracks[net][0]
            vtrack("m3", x, p["yrow"][c] + y - 0.145, yt + 0.145, w=0.22)
            via(x, yt, "m3", "m4")
        for net, (yt, (x1, x2)) in tracks.items():
            track("m4", min(x1 - 0.15, x2 - 0.3), max(x2 + 0.15, x1 + 0.3), yt)
            if net in xtr:
                via(xtr[net], yt, "m3", "m4")
                reach(net, yt)
    # tie strips to the supply trunks
    for r, y in zip(rows, p["yrow"]):
        net = r.rail
        rect("m1", min(r.tie, xtr[net] - 0.3), y + 0.2, max(r.tie_end, xtr[net] + 0.3), y + 0.8)
        via(xtr[net], y + 0.5, "m1", "m3")
        reach(net, y + 0.5)
    for net, x in xtr.items():
        vtrack("m3", x, ylo[net] - 0.2, yhi[net] + 0.2, w=0.3)

    # caps: bottom plates on a via to their track, top plates led to a pad
    for name, top_net, bot, side, x, y, ct, cb in placed:
        pcell("cmim", x, y, w=f"{side}u", l=f"{side}u")
        yb = p["tracks"][cb][bot][0]
        yt = p["tracks"][ct][top_net][0]
        assert y + 1.3 < yt < y + side - 1.3 and y < yb < y + side, f"{name}: its tracks moved off it"
        via(x + 2.0, yb, "m4", "m5")
        xp = x + side + 0.6 + CGAP / 2
        via(xp, yt, "m4", "m5")
        rect("m5", xp - 0.31, yt - 0.31, xp + 0.31, yt + 0.31)
        rect("topvia1", xp - 0.21, yt - 0.21, xp + 0.21, yt + 0.21)
        rect("tm1", x + side - 2.0, yt - 0.82, xp + 0.63, yt + 0.82)

    # ports: the supplies on their trunks, the rest on their track in the
    # highest channel that holds it
    for net in PORTS:
        if net in ("VDD", "VSS"):
            label("m3", xtr[net], ylo[net], net)
            continue
        c = max(c for c, tr in enumerate(p["tracks"]) if net in tr)
        yt, (x1, x2) = p["tracks"][c][net]
        label("m4", (x1 + x2) / 2, yt, net)
    print(f"rows {[round(r.x, 1) for r in rows]}, trunks {len(xtr)}, "
          f"top {p['top']:.1f}, tracks {[len(t) for t in p['tracks']]}")


if __name__ == "__main__":
    bias(start("trabim_bias"))
    write(OUT)
