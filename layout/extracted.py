# ------------------------------------------------------------------------------
# extracted.py   extracted block, fingers merged, schematic names
# ------------------------------------------------------------------------------
# Magic writes a drawn block flat, each MOS finger a device (378 in the
# core), which makes every transient bench about five times slower and
# leaves no device name that a bench can probe. This script rewrites it:
#   - fingers of one model and length on the same gate, bulk and pair of
#     diffusion nets become one device of ng fingers; w, as, ad, ps and pd
#     add up (as and ad in the first finger's orientation), as the kit's
#     subcircuit expects when as is given;
#   - resistor and capacitor fingers in parallel (same nets and length)
#     become one device, their widths added;
#   - a resistor drawn as segments in series stays as drawn, each segment
#     named after the schematic's resistor (xrwd_1, xrwd_2, ...);
#   - dummies (all four terminals on one net) are dropped;
#   - each device takes the name of the schematic device with the same
#     terminals, inside its subcircuit where the cell has blocks (the
#     core's xgm, xbl, xqd), so that v(xcore.xqd.glp) and
#     @n.xcore.xgm.xmt1.nsg13_lv_nmos[ids] reach both netlists;
#   - every capacitor of CMIN or more stays as Magic wrote it, at the top
#     of the cell; smaller ones go, as Magic's own cthresh would drop them.
#     The bias's 729 capacitors under 0.1 fF hold 0.9 % of its capacitance
#     and tripled every transient bench's time;
#   - a net with no DC path goes with its capacitors: Magic makes one of
#     each resistor's body (Rfloat, 1e15 ohm to ground), whose capacitors
#     run nearly all to VSS; what it couples between two other nets is
#     under 0.1 fF;
#   - the kit's isolbox, which Magic does not extract (it finds the p-well
#     under it, each device's bulk), is taken from the schematic;
#   - pre_layout stays 1: Magic's capacitance is the wiring outside the
#     devices (under 1 fF from the switch gates to their contacts), while
#     the kit's pre_layout=0 expects an extractor to bring the coupling of
#     gate to contacts, which pre_layout=1 holds in the device.
# Usage: python3 layout/extracted.py CELL MAGIC.spice OUT.spice
import re
import sys

CELLS = "cells"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RES = ("rppd", "rhigh", "rsil")
SUM = ("w", "as", "ad", "ps", "pd")
UNDRAWN = ("isolbox",)                          # devices Magic does not extract
CMIN = 0.1e-15                                  # smallest capacitor kept, F


def fail(reason):
    sys.exit(f"extracted: {reason}")


def value(text):
    """SPICE number with a unit prefix, in base units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def subckts(path, found):
    """Subcircuits of a cell file and the files it includes: {name: (ports, lines)}."""
    name, body = None, []
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".include":
            subckts(f"{CELLS}/{words[1]}", found)
        elif words[0] == ".subckt":
            name, ports, body = words[1], words[2:], []
        elif words[0] == ".ends":
            found[name] = (ports, body)
        elif name:
            body.append(words)
    return found


def split(words):
    """Instance words: nets, model, parameters."""
    nets = [w for w in words[1:] if "=" not in w]
    return nets[:-1], nets[-1], dict(w.split("=", 1) for w in words[1:] if "=" in w)


def key(model, nets, l):
    """What a device is, whatever its name or finger count."""
    nets = [n.lower() for n in nets]
    l = round(value(l) * 1e9) if l else None           # nm: 8u and 8.0u alike
    if model in MOS:
        d, g, s, b = nets
        return (model, g, b, frozenset((d, s)), l)
    return (model, frozenset(nets[:2]), tuple(nets[2:]), l)


# ---- schematic: the cell's devices by what they are -------------------------
def schematic(cell):
    """Ports, devices {key: (block, name, nets, model, params)} and blocks.
    A line whose model is a subcircuit of the cell's files is a block
    (flattened one level, nets inst_n); any other is a kit device."""
    cells = subckts(f"{CELLS}/{cell}.spice", {})
    ports, body = cells[cell]
    devices, blocks = {}, []

    def add(block, name, nets, flat, model, params):
        k = key(model, flat, params.get("l"))
        if k in devices:
            fail(f"{name} and {devices[k][1]} of {cell} are one device to this script")
        devices[k] = (block, name, nets, model, params)

    for inst in body:
        nets, model, params = split(inst)
        if model not in cells:
            add(None, inst[0], nets, nets, model, params)
            continue
        sports, sbody = cells[model]
        local = dict(zip(sports, nets))
        inner = []
        for dev in sbody:
            dnets, dmodel, dparams = split(dev)
            for n in dnets:
                if n not in local and n not in inner:
                    inner.append(n)
            add(inst[0], dev[0], dnets, [local.get(n, f"{inst[0]}_{n}") for n in dnets], dmodel, dparams)
        blocks.append((inst[0], model, sports, nets, inner))
    return ports, devices, blocks


# ---- series segments ---------------------------------------------------------
def chain(a, b, segs, named):
    """Segments [(nets, params)] joining net a to net b through nets that no
    schematic device names; None if there is no such chain."""
    path, net, left = [], a.lower(), list(segs)
    while net != b.lower():
        step = [s for s in left if net in (n.lower() for n in s[0][:2])]
        if len(step) != 1:
            return None
        s = step[0]
        left.remove(s)
        path.append(s)
        net = [n.lower() for n in s[0][:2] if n.lower() != net][0]
        if net != b.lower() and net in named:
            return None
    return path


# ---- extraction: merged ------------------------------------------------------
def main(cell, src, dst):
    ports, sch, blocks = schematic(cell)
    named = {n.lower() for k in sch for part in k[1:-1] for n in ([part] if isinstance(part, str) else part)}
    named |= {p.lower() for p in ports}
    merged, caps, other, loose = {}, [], [], []
    small, total, floating, cfloat = 0.0, 0.0, set(), 0.0
    for line in open(src):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] in "Cc":
            c = value(words[3])
            total += c
            if c < CMIN:
                small += c
            else:
                caps.append(line.rstrip())
            continue
        if words[0].startswith("Rfloat"):
            floating.add(words[1])
            continue
        if words[0][0] in "Rr":
            other.append(line.rstrip())
            continue
        nets, model, par = split(words)
        if model in MOS and len(set(nets)) == 1 or model in RES and nets[0].lower() == nets[1].lower():
            continue                                    # dummy
        k = key(model, nets, par.get("l"))
        if k not in sch:
            if model in RES:
                loose.append((nets, par, model))
                continue
            fail(f"no schematic device for {words[0]} ({model} {' '.join(nets)})")
        if model not in MOS:
            dev = merged.setdefault(k, {"nets": nets, "par": dict(par), "w": 0.0})
            dev["w"] += value(par["w"])
            continue
        dev = merged.setdefault(k, {"nets": nets, "par": par, "ng": 0, **{p: 0.0 for p in SUM}})
        flip = nets[0] != dev["nets"][0]
        dev["ng"] += int(par.get("ng", "1"))
        dev["w"] += value(par["w"])
        dev["as"] += value(par["ad" if flip else "as"])
        dev["ad"] += value(par["as" if flip else "ad"])
        dev["ps"] += value(par["pd" if flip else "ps"])
        dev["pd"] += value(par["ps" if flip else "pd"])
    # resistors drawn in segments: a chain between the schematic's terminals
    for k, (block, name, snets, model, params) in sch.items():
        if k in merged or model not in RES:
            continue
        a, b = sorted(k[1])
        segs = [(n, p) for n, p, m in loose if m == model and tuple(x.lower() for x in n[2:]) == k[2]]
        path = chain(a, b, segs, named)
        if not path:
            continue
        drawn = sum(value(p["l"]) for _, p in path)
        if abs(drawn - value(params["l"])) > 0.01 * value(params["l"]):
            fail(f"{name}: segments of {drawn * 1e6:.2f} um against l={params['l']}")
        merged[k] = {"segments": path}
        for s in path:
            loose.remove((s[0], s[1], model))
    if loose:
        fail(f"resistors with no schematic device: {[' '.join(n) for n, _, _ in loose]}")
    kept = []
    for line in caps:
        if floating & set(line.split()[1:3]):
            cfloat += value(line.split()[3])
        else:
            kept.append(line)
    caps = kept
    for k in sch:
        if k not in merged and sch[k][3] in UNDRAWN:
            merged[k] = {"schematic": True}
    missing = [sch[k][1] for k in sch if k not in merged]
    if missing:
        fail(f"schematic devices not in the layout: {missing}")

    # ---- write -------------------------------------------------------------
    def lines(block, flat):
        out = []
        for k, (i, name, snets, model, params) in sch.items():
            if i != block:
                continue
            dev = merged[k]
            if "schematic" in dev:
                local = " ".join(flat.get(n.lower(), n) for n in snets)
                out.append(f"{name} {local} {model} " + " ".join(f"{a}={b}" for a, b in params.items()))
                continue
            if "segments" in dev:
                for j, (nets, par) in enumerate(dev["segments"], 1):
                    local = " ".join(flat.get(n.lower(), n) for n in nets)
                    out.append(f"{name}_{j} {local} {model} " + " ".join(f"{a}={b}" for a, b in par.items()))
                continue
            local = " ".join(flat.get(n.lower(), n) for n in dev["nets"])
            if model in MOS:
                out.append(f"{name} {local} {model} w={dev['w'] * 1e6:.4f}u l={dev['par']['l']} ng={dev['ng']} "
                           f"as={dev['as'] * 1e12:.5f}p ad={dev['ad'] * 1e12:.5f}p ps={dev['ps'] * 1e6:.4f}u "
                           f"pd={dev['pd'] * 1e6:.4f}u pre_layout=1")
            else:
                par = dict(dev["par"], w=f"{dev['w'] * 1e6:.4f}u")
                out.append(f"{name} {local} {model} " + " ".join(f"{a}={b}" for a, b in par.items()))
        return out

    out = [f"* {cell}, extracted by Magic (capacitance only); fingers merged and devices named",
           "* after the schematic by layout/extracted.py. Generated: do not edit.",
           f".subckt {cell} {' '.join(ports)}"]
    for inst, sub, sports, nets, inner in blocks:
        out.append(f"{inst} {' '.join(nets)} {' '.join(f'{inst}_{n}'.lower() for n in inner)} {sub}_drawn")
    out += lines(None, {}) + caps + other + [f".ends {cell}", ""]
    for inst, sub, sports, nets, inner in blocks:
        out.append(f".subckt {sub}_drawn {' '.join(sports)} {' '.join(n.lower() for n in inner)}")
        flat = {f"{inst}_{n}".lower(): n.lower() for n in inner}
        flat.update({n.lower(): p for p, n in zip(sports, nets)})
        out += lines(inst, flat) + [f".ends {sub}_drawn", ""]
    open(dst, "w").write("\n".join(out))
    fingers = sum(d.get("ng", 0) for d in merged.values())
    print(f"{dst}: {fingers} fingers in {len(merged)} devices, {len(caps)} capacitors; dropped: "
          f"{100 * small / total if total else 0:.1f} % of the capacitance under {CMIN * 1e15:g} fF, "
          f"{len(floating)} floating nets with {cfloat * 1e15:.1f} fF")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: extracted.py CELL MAGIC.spice OUT.spice")
    main(*sys.argv[1:])
