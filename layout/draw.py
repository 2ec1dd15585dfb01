# ------------------------------------------------------------------------------
# draw.py   shapes, kit PCells and floor plan of the drawn blocks
# ------------------------------------------------------------------------------
# What every drawn block's script shares: the kit's PCells (SG13_dev), shapes
# on a 5 nm grid, via stacks, MOS rows, ties, and the mixer's floor plan.
# Units um. A script calls start(CELL), draws, and write(OUT).
import atexit
import os
import shutil
import sys
import tempfile

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT)
import klayout.db as pya  # noqa: E402

sys.modules.setdefault("pya", pya)
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python/pycell4klayout-api/source/python")]
# The kit's PCell library writes its modules under fixed names in the temp
# folder and deletes them: two layouts built at once must not share it.
tempfile.tempdir = tempfile.mkdtemp(prefix="trabim_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ---- layers ------------------------------------------------------------------
LY = pya.Layout()
LY.technology_name = "sg13g2"
LY.dbu = 0.001
TOP = None                                # the cell being drawn (start)
NUM = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
       "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
       "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via1", "via2", "via3", "via4"]


def g(v):
    """On the 5 nm grid."""
    return round(v / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2)))
    TOP.shapes(LY.layer(*NUM[layer])).insert(box)


def label(layer, x, y, net):
    TOP.shapes(LY.layer(*TEXT[layer])).insert(pya.DText(net, pya.DTrans(g(x), g(y))))


def pcell(name, x, y, mirror=False, **params):
    """A kit PCell with its origin at (x, y); mirror flips it about the y axis."""
    cell = LY.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(g(x), g(y)))
    TOP.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


# ---- vias --------------------------------------------------------------------
def via(x, y, lo, hi, nx=1, ny=1):
    """Via stack from metal lo to metal hi at (x, y), nx by ny cuts, 0.05 um
    enclosure all round; pads of 0.4 um on the metals between."""
    a, p = 0.19, 0.41
    w, h = a + (nx - 1) * p, a + (ny - 1) * p
    i0, i1 = METALS.index(lo), METALS.index(hi)
    for k in range(i0, i1):
        for i in range(nx):
            for j in range(ny):
                cx, cy = x - w / 2 + i * p, y - h / 2 + j * p
                rect(VIAS[k], cx, cy, cx + a, cy + a)
    for k in range(i0, i1 + 1):
        e = 0.05 if k in (i0, i1) else max(0.05, (0.4 - min(w, h)) / 2)
        rect(METALS[k], x - w / 2 - e, y - h / 2 - e, x + w / 2 + e, y + h / 2 + e)


# ---- MOS ---------------------------------------------------------------------
def mos(kind, x, y, w, l, ng):
    """An nmos or pmos PCell of ng fingers w um each, active from (x, y).
    Returns the x of each S/D strip (left to right) and of each gate."""
    pcell(kind, x, y, w=f"{w * ng:.3f}u", l=f"{l}u", ng=ng)
    pitch = l + 0.38
    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    gates = [x + 0.34 + l / 2 + i * pitch for i in range(ng)]
    return strips, gates


def gate_bar(gates, l, ya, up=True):
    """Poly bar joining the gates beyond the active edge ya, a contact on each
    gate and a Metal1 bar over them. Returns the Metal1 bar's centre y."""
    s = 1 if up else -1
    y0, y1 = ya + s * 0.18, ya + s * 0.48
    rect("poly", min(gates) - l / 2 - 0.09, y0, max(gates) + l / 2 + 0.09, y1)
    yc = ya + s * 0.33
    for gx in gates:
        rect("cont", gx - 0.08, yc - 0.08, gx + 0.08, yc + 0.08)
    rect("m1", min(gates) - 0.08, yc - 0.13, max(gates) + 0.08, yc + 0.13)
    return yc


def strip_via(xs, y, hi="m2"):
    """Via from a 0.16 um S/D strip up to metal hi at height y."""
    rect("m1", xs - 0.105, y - 0.145, xs + 0.105, y + 0.145)
    rect("via1", xs - 0.095, y - 0.095, xs + 0.095, y + 0.095)
    if hi != "m2":
        via(xs, y, "m2", hi)


def track(layer, x1, x2, y, h=0.3):
    """Horizontal wire of height h centred on y."""
    rect(layer, x1, y - h / 2, x2, y + h / 2)


def vtrack(layer, x, y1, y2, w=0.3):
    """Vertical wire of width w centred on x."""
    rect(layer, x - w / 2, y1, x + w / 2, y2)


def ptap(x1, y1, x2, y2):
    """Substrate tie (VSS) strip."""
    pcell("ptap1", x1, y1, w=f"{g(x2 - x1):.3f}u", l=f"{g(y2 - y1):.3f}u")


def ntap(x1, y1, x2, y2):
    """Well tie (VDD) strip."""
    pcell("ntap1", x1, y1, w=f"{g(x2 - x1):.3f}u", l=f"{g(y2 - y1):.3f}u")


def dummy(kind, x, y, w, l, ng=2):
    """Dummy fingers: strips and gates joined on Metal1 above the active.
    Returns the Metal1 bar's span (x1, x2, y)."""
    strips, gates = mos(kind, x, y, w, l, ng)
    yc = gate_bar(gates, l, y + w)
    for xs in strips:
        rect("m1", xs - 0.08, y + w - 0.1, xs + 0.08, yc + 0.13)
    rect("m1", strips[0] - 0.08, yc - 0.13, strips[-1] + 0.08, yc + 0.13)
    return strips[0] - 0.08, strips[-1] + 0.08, yc


# ---- floor plan --------------------------------------------------------------
# Each block drawn with its own origin; here, its place in the mixer (origin
# at the core's axis of symmetry, the tails' row 2 at y = 0) and the outline
# it may fill there, (x1, y1, x2, y2). The top's wiring stays a schematic.
#   bias below the core: VBN, VRF and GP/GN's wake switches face the pair;
#   loads above the core's VDD edge, then the buffer, whose outputs IFP/IFN
#   leave at the top.
FLOOR = {
    #  cell            origin           outline in the mixer
    "trabim_core":   ((0.0,    0.0), (-75.6,   -1.93,  75.6,   91.38)),
    "trabim_load":   ((0.0,   94.0), (-40.0,   94.0,   40.0,  130.0)),
    "trabim_ifbuf":  ((0.0,  133.0), (-80.0,  133.0,   80.0,  250.0)),
    "trabim_bias":   ((0.0, -110.0), (-80.0, -110.0,   80.0,   -5.0)),
}


def start(name):
    """A new top cell to draw into."""
    global TOP
    TOP = LY.create_cell(name)
    return TOP


def write(out):
    """Writes the layout; fails if the cell leaves its outline in FLOOR."""
    (ox, oy), (x1, y1, x2, y2) = FLOOR[TOP.name]
    box = TOP.dbbox().moved(ox, oy)
    if box.left < x1 - 1e-6 or box.bottom < y1 - 1e-6 or box.right > x2 + 1e-6 or box.top > y2 + 1e-6:
        sys.exit(f"{TOP.name}: {box} leaves its floor-plan outline ({x1}, {y1}; {x2}, {y2})")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    LY.write(out)
    print(f"wrote {out}")
