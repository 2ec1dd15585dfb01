# ------------------------------------------------------------------------------
# model.py   the model bench: block benches, the model, the transistor CG
# ------------------------------------------------------------------------------
# A command bench of signoff/trabim.toml, run once a corner. It simulates the
# project's block benches on $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the corner's
# models and the extracted blocks), takes the model's parameters from them,
# runs the model (model/trabim_model.sv) for its two-tone test, input sweep and 20 MHz conversion, and prints iip3_dbm,
# p1db_dbm and cg_error_db against the transistors' own conversion gain.
#   gm           a1, the switch current (1 - b) I_D, k_in; a3 of the DC fit
#   twotone      the transistors' IIP3 and slope: a3 of the model; the
#                project's rows iip3_transistors and im3_slope
#   gainloss     the transimpedance zt at 20 and 100 MHz and a_buf (IF load
#                over OP/ON at 20 MHz); then, in a second run, c at each LO
#                amplitude from the core's IF current in the running mixer
#   compression  the transistors' gain against level: v_lim and p; the
#                rows p1db_transistors and rv1_if_swing_m20
#   conversion   the transistors' gain, the reference of cg_error_db, and
#                i_dd, the mean supply current with the LO running
# MODEL_LO lists the LO amplitudes for c (default 0.4; make model-sweeps
# sets 0.2 to 0.6). Writes model_params.txt in $SIGNOFF_DIR.
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.getcwd()
DIR = os.environ.get("SIGNOFF_DIR", ".")
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
LO_LIST = os.environ.get("MODEL_LO", "0.4").split()
SIM = os.environ.get("MODEL_SIM", "verilator")
P_SET = (4, 6, 8)                               # limiter sharpness tried


def fail(reason):
    sys.exit(f"model: {reason}")


# ---- transistor decks --------------------------------------------------------
def top():
    """The top cells without their includes: the netlist brings the cells."""
    text = ""
    for path in ("cells/trabim.spice", "benches/trabim_open.spice"):
        text += "".join(line for line in open(path) if not line.lower().startswith(".include"))
    return text


def deck(name, edits=(), cut=None, tag=""):
    """A project bench on this corner's header and netlist; cut drops the
    text from one marker up to (not including) another."""
    text = open(f"benches/{name}.sp").read()
    if cut:
        i, j = text.find(cut[0]), text.find(cut[1])
        if i < 0 or j < i:
            fail(f"bench {name}: no span from '{cut[0]}' to '{cut[1]}'")
        text = text[:i] + text[j:]
    head = f".include {HEADER}\n.include {NETLIST}\n{top()}"
    cells = re.compile(r"(?m)^\.include \.\./cells/trabim\w*\.spice\n")
    first = cells.search(text)
    if not first:
        fail(f"bench {name} includes no cells")
    text = text[:first.start()] + head + cells.sub("", text[first.start():])
    text = re.sub(r"(?m)^\.include trabim_open\.spice\n", "", text)
    text = re.sub(r"(?m)^\.include lo_source\.spice", f".include {ROOT}/benches/lo_source.spice", text)
    text = re.sub(r"(?m)^\.param\s+vdd=\S+[ \t]*", ".param ", text)      # the header's vdd
    text = re.sub(r"(?m)^\.param[ \t]*\n", "", text)
    for old, new in edits:
        if old not in text:
            fail(f"bench {name}: no line '{old}' to edit")
        text = text.replace(old, new)
    path = os.path.join(DIR, f"model_{name}{tag}.sp")
    open(path, "w").write(text)
    return path


def spice(name, edits=(), cut=None, tag=""):
    """Run a bench deck; its printed figures as {name: [values]}."""
    path = deck(name, edits, cut, tag)
    start = time.time()
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=DIR)
    open(path[:-3] + ".log", "w").write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?m)^Error|failed!", run.stdout + run.stderr):
        fail(f"ngspice failed on {name}; see {path[:-3]}.log")
    found = {}
    for key, val in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", run.stdout):
        found.setdefault(key, []).append(float(val))
    found["_seconds"] = [time.time() - start]
    found["_text"] = run.stdout
    return found


def one(found, key, bench):
    if key not in found:
        fail(f"bench {bench} printed no {key}")
    return found[key][-1]


# ---- the model ---------------------------------------------------------------
def model(mode, params, out=None):
    cmd = ["bash", f"{ROOT}/model/run_model.sh", SIM, mode, params] + ([out] if out else [])
    start = time.time()
    run = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    if run.returncode != 0:
        fail(f"the model failed in mode {mode}: {(run.stdout + run.stderr).strip()[-400:]}")
    found = {k: float(v) for k, v in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", run.stdout)}
    found["_seconds"] = time.time() - start
    return found


def write_params(path, p, copied=()):
    with open(path, "w") as f:
        f.write("# Trabim model parameters, written by benches/model.py at corner "
                f"{os.environ.get('SIGNOFF_CORNER', '?')}\n")
        if copied:
            f.write(f"# not measured (MODEL_LO): {' '.join(copied)} are copies of c_04\n")
        for key, val in p.items():
            f.write(f"{key:8s} {val:.6g}\n")


def curve(path):
    """Model sweep written as CSV: pin_dbm, cg_db."""
    pts = []
    for line in open(path):
        cells = line.strip().split(",")
        try:
            pts.append((float(cells[0]), float(cells[1])))
        except (ValueError, IndexError):
            continue
    if len(pts) < 3:
        fail(f"the model's sweep {path} holds no curve")
    return pts


def at(pts, x):
    """Linear interpolation in a sorted curve."""
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return pts[-1][1] if x > pts[-1][0] else pts[0][1]


def main():
    if not (HEADER and NETLIST):
        fail("needs SIGNOFF_HEADER and SIGNOFF_NETLIST (run by signoff)")

    # ---- block benches -------------------------------------------------------
    gm = spice("gm")
    a1 = one(gm, "a1_ms", "gm") * 1e-3
    a3_dc = one(gm, "a3", "gm")
    i_sw = one(gm, "isw_side_ma", "gm") * 1e-3
    k_in = one(gm, "k_in", "gm")

    tt = spice("twotone")
    iip3_tr = one(tt, "iip3_2t_dbm", "twotone")
    slope = one(tt, "im3_slope", "twotone")
    a_g = k_in * math.sqrt(8 * 100 * 1e-3 * 10 ** (iip3_tr / 10))
    a3 = math.copysign(4 / 3 * a1 / a_g ** 2, a3_dc)

    loop = ("*---- switching factor against LO amplitude", ".endc")
    gl = spice("gainloss", [
        ("ac lin 1 1meg 1meg\n", "ac lin 1 100meg 100meg\nlet zt100_ohm = mag((v(ifp)-v(ifn))/(i(vmp)-i(vmn)))\n"
                                  "print zt100_ohm\nac lin 1 1meg 1meg\n"),
        ("set zt = $&zt_ohm\n", "set zt = $&zt_ohm\nlet a_buf = mag((v(ifp)-v(ifn))/(v(op)-v(on)))\nprint a_buf\n")],
        cut=loop)
    zt20 = one(gl, "zt_ohm", "gainloss")
    zt100 = one(gl, "zt100_ohm", "gainloss")

    # c: the core's 20 MHz output current in the running mixer, a small RF through the real X nodes,
    # over (2/pi) a1 times the gates' 2.44 GHz voltage, at each LO amplitude. (With OP and ON held by
    # ideal sources the current reads 17 % higher at tt: design notes.)
    core = spice("gainloss", [
        ("bifc  ifc", "bicc  icc   0  v={(i(vmp)-i(vmn))*cos(2*pi*20meg*(time-5n))}\n"
                      "bics  ics   0  v={(i(vmp)-i(vmn))*sin(2*pi*20meg*(time-5n))}\nbifc  ifc"),
        ("save v(ifc) v(ifs) v(rfc) v(rfs) v(glc) v(gls)", "save v(icc) v(ics) v(rfc) v(rfs)"),
        ("foreach a 0.2 0.3 0.4 0.5", "foreach a " + " ".join(LO_LIST)),
        ("  meas tran ific integ v(ifc) from=5n to=55n\n  meas tran ifis integ v(ifs) from=5n to=55n\n",
         "  meas tran icci integ v(icc) from=5n to=55n\n  meas tran icsi integ v(ics) from=5n to=55n\n"),
        ("  meas tran glci integ v(glc) from=5n to=55n\n  meas tran glsi integ v(gls) from=5n to=55n\n", ""),
        ("  let cg = sqrt(ific^2+ifis^2)/sqrt(rfic^2+rfis^2)\n  let vgate_pk = 2/50e-9*sqrt(glci^2+glsi^2)\n"
         "  let c_sw = cg/(2/pi*$grf*1e-3*$zt)\n  let cg_db = 20*log10(cg)\n",
         f"  let c_core = pi/2*sqrt(icci^2+icsi^2)/sqrt(rfic^2+rfis^2)/{a1:.6e}\n"),
        ("  print vgate_pk cg_db c_sw\n  if $a = 0.4\n    set cnom = $&c_sw\n    set cgnom = $&cg_db\n  end\n",
         "  print c_core\n"),
        ("let c_db = 20*log10($cnom)\nlet gap_db = $ref - $cgnom\nprint c_db gap_db\n", "")], tag="_core")
    c_core = core.get("c_core", [])
    if len(c_core) != len(LO_LIST):
        fail("the core-current run printed no c_core for each LO amplitude")
    c_of = {float(a): c for a, c in zip(LO_LIST, c_core)}
    if 0.4 not in c_of:
        fail("MODEL_LO must hold 0.4, the specification's LO")

    a_buf = one(gl, "a_buf", "gainloss")

    cv = spice("conversion", [
        (".save v(ifc) v(ifs) v(rfc) v(rfs) v(ifp) v(ifn)", ".save v(ifc) v(ifs) v(rfc) v(rfs) v(ifp) v(ifn) i(vdd)"),
        (".meas tran cg_db param='20*log10(vif_pk/vrf_pk)'\n",
         ".meas tran cg_db param='20*log10(vif_pk/vrf_pk)'\n.meas tran idd_avg avg par('-i(vdd)') from=5n to=55n\n"
         ".meas tran idd_ma param='idd_avg*1e3'\n")])
    cg_tr = one(cv, "cg_db", "conversion")
    i_dd = one(cv, "idd_ma", "conversion") * 1e-3
    t_tr = cv["_seconds"][0]

    cp = spice("compression")
    p1db_tr = one(cp, "p1db_tr_dbm", "compression")
    vside_m20 = one(cp, "vside_m20_v", "compression")
    tr_curve = [(float(a), float(b)) for a, b in
                re.findall(r"level (-?[\d.]+) dBm: gain (-?[\d.eE+-]+) dB", cp["_text"])]
    if len(tr_curve) < 3:
        fail("bench compression printed no gain against level")

    # ---- parameters ----------------------------------------------------------
    # zt = a_buf |Z_L|, Z_L one pole: the pole from zt at 20 and 100 MHz, rl from zt at 20 MHz
    r2 = (zt100 / zt20) ** 2
    fp = math.sqrt((r2 * 1e16 - 4e14) / (1 - r2)) if r2 < 0.999 else 1e12
    rl = zt20 / a_buf * math.sqrt(1 + (20e6 / fp) ** 2)
    cl = 1 / (2 * math.pi * rl * fp)
    # an amplitude not run takes c at 0.4, and the parameter file says so
    keys = {a: f"c_{int(round(a * 10)):02d}" for a in (0.2, 0.3, 0.4, 0.5, 0.6)}
    table = {k: c_of.get(a, c_of[0.4]) for a, k in keys.items()}
    copied = [k for a, k in keys.items() if a not in c_of]
    params = {"k_in": k_in, "a1": a1, "a3": a3, "i_sw": i_sw, **table, "a_lo": 0.4,
              "rl": rl, "cl": cl, "v_lim": 0.5, "p": 6, "a_buf": a_buf, "i_dd": i_dd, "vdd": VDD}
    path = os.path.join(DIR, "model_params.txt")

    # v_lim and p: the model's compression, clip and a3 active, against the transistors'
    ref = tr_curve[0][1]
    best = None
    for p in P_SET:
        lo_v, hi_v = 0.05, 2.0
        for _ in range(10):
            mid = math.sqrt(lo_v * hi_v)
            params.update(v_lim=mid, p=p)
            write_params(path, params, copied)
            pts = curve_of(path)
            use = [(x, y) for x, y in tr_curve[1:] if x <= pts[-1][0]]
            # a sweep that stops under the transistors' levels compresses too early
            err = sum(((at(pts, x) - pts[0][1]) - (y - ref)) for x, y in use) / len(use) if use else -1.0
            # more compression in the model than on transistors: raise v_lim
            lo_v, hi_v = (mid, hi_v) if err < 0 else (lo_v, mid)
        params.update(v_lim=math.sqrt(lo_v * hi_v), p=p)
        write_params(path, params, copied)
        pts = curve_of(path)
        use = [(x, y) for x, y in tr_curve[1:] if x <= pts[-1][0]]
        # none: the clip and a3 compress the model before the transistors' first level
        rms = math.sqrt(sum(((at(pts, x) - pts[0][1]) - (y - ref)) ** 2 for x, y in use) / len(use)) \
            if use else math.inf
        if best is None or rms < best[0]:
            best = (rms, params["v_lim"], p, len(use))
    params.update(v_lim=best[1], p=best[2])
    write_params(path, params, copied)

    # ---- the model's figures ------------------------------------------------
    two = model("twotone", path)
    swp = model("sweep", path, os.path.join(DIR, "model_sweep.csv"))
    con = model("conversion", path)
    for key, mode in (("iip3_dbm", two), ("im3_slope", two), ("p1db_dbm", swp), ("cg_db", con)):
        if key not in mode:
            fail(f"the model printed no {key}")

    print(f"a1_ms              = {a1 * 1e3:.4f}")
    print(f"a3_twotone         = {a3:.5g}")
    print(f"a3_dc_fit          = {a3_dc:.5g}")
    print(f"i_sw_ma            = {i_sw * 1e3:.4f}")
    print(f"k_in               = {k_in:.4f}")
    print(f"c_model            = {table['c_04']:.4f}")
    print(f"rl_ohm             = {rl:.2f}")
    print(f"a_buf              = {a_buf:.4f}")
    print(f"v_lim_v            = {best[1]:.4f}")
    print(f"p_lim              = {best[2]}")
    print(f"fit_points         = {best[3]}")
    if best[3]:
        print(f"fit_rms_db         = {best[0]:.3f}")
    print(f"i_dd_ma            = {i_dd * 1e3:.4f}")
    print(f"iip3_tr_dbm        = {iip3_tr:.3f}")
    print(f"im3_slope_tr       = {slope:.3f}")
    print(f"p1db_tr_dbm        = {p1db_tr:.3f}")
    print(f"vside_m20_v        = {vside_m20:.5f}")
    print(f"cg_tr_db           = {cg_tr:.3f}")
    print(f"model_im3_slope    = {two['im3_slope']:.3f}")
    print(f"cg_model_db        = {con['cg_db']:.3f}")
    print(f"run_time_ratio     = {con['_seconds'] / t_tr:.4f}")
    print(f"iip3_dbm           = {two['iip3_dbm']:.3f}")
    print(f"p1db_dbm           = {swp['p1db_dbm']:.3f}")
    print(f"cg_error_db        = {abs(con['cg_db'] - cg_tr):.3f}")


def curve_of(path):
    out = os.path.join(DIR, "model_fit.csv")
    model("sweep", path, out)
    return curve(out)


if __name__ == "__main__":
    main()
