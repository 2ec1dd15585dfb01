# ------------------------------------------------------------------------------
# extracted_core.py   extracted core, fingers merged, schematic names
# ------------------------------------------------------------------------------
# Magic writes the core flat, each MOS finger a device (378 of them), which
# makes every transient bench about five times slower and leaves no device
# name that a bench can probe. This script rewrites it:
#   - fingers of one model and length on the same gate, bulk and pair of
#     diffusion nets become one device of ng fingers; w, as, ad, ps and pd
#     add up (as and ad in the first finger's orientation), as the kit's
#     subcircuit expects when as is given;
#   - dummies (all four terminals on one net) are dropped;
#   - each device takes the name and subcircuit (xgm, xbl, xqd) of the
#     schematic device with the same terminals, so that v(xcore.xqd.glp) and
#     @n.xcore.xgm.xmt1.nsg13_lv_nmos[ids] reach both netlists;
#   - every capacitor stays as Magic wrote it, at the top of the core;
#   - pre_layout stays 1: Magic's capacitance is the wiring outside the
#     devices (under 1 fF from the switch gates to their contacts), while
#     the kit's pre_layout=0 expects an extractor to bring the coupling of
#     gate to contacts, which pre_layout=1 holds in the device.
# Usage: python3 layout/extracted_core.py MAGIC.spice OUT.spice
import re
import sys

CELLS = "cells"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUM = ("w", "as", "ad", "ps", "pd")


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


def key(model, nets, l):
    """What a device is, whatever its name or finger count."""
    nets = [n.lower() for n in nets]
    l = round(value(l) * 1e9) if l else None           # nm: 8u and 8.0u alike
    if model in MOS:
        d, g, s, b = nets
        return (model, g, b, frozenset((d, s)), l)
    return (model, frozenset(nets[:2]), tuple(nets[2:]), l)


# ---- schematic: the core's devices by what they are -------------------------
def schematic():
    cells = subckts(f"{CELLS}/trabim_core.spice", {})
    ports, body = cells["trabim_core"]
    devices, blocks = {}, []
    for inst in body:
        sub = inst[-1]
        sports, sbody = cells[sub]
        local = dict(zip(sports, inst[1:-1]))
        inner = []
        for dev in sbody:
            par = [w for w in dev[1:] if "=" in w]
            nets = [w for w in dev[1:] if "=" not in w]
            model, nets = nets[-1], nets[:-1]
            for n in nets:
                if n not in local and n not in inner:
                    inner.append(n)
            flat = [local.get(n, f"{inst[0]}_{n}") for n in nets]
            params = dict(p.split("=", 1) for p in par)
            devices[key(model, flat, params.get("l"))] = (inst[0], dev[0], nets, model)
        blocks.append((inst[0], sub, sports, inst[1:-1], inner))
    return ports, devices, blocks


# ---- extraction: merged ------------------------------------------------------
def main(src, dst):
    ports, sch, blocks = schematic()
    merged, caps, other = {}, [], []
    for line in open(src):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] in "CcRr":
            (caps if words[0][0] in "Cc" else other).append(line.rstrip())
            continue
        nets = [w for w in words[1:] if "=" not in w]
        model, nets = nets[-1], nets[:-1]
        par = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if model in MOS and len(set(nets)) == 1:
            continue                                    # dummy
        k = key(model, nets, par.get("l"))
        if k not in sch:
            sys.exit(f"extracted_core: no schematic device for {words[0]} ({model} {' '.join(nets)})")
        if model not in MOS:
            merged[k] = {"nets": nets, "par": par}
            continue
        dev = merged.setdefault(k, {"nets": nets, "par": par, "ng": 0, **{p: 0.0 for p in SUM}})
        flip = nets[0] != dev["nets"][0]
        dev["ng"] += int(par.get("ng", "1"))
        dev["w"] += value(par["w"])
        dev["as"] += value(par["ad" if flip else "as"])
        dev["ad"] += value(par["as" if flip else "ad"])
        dev["ps"] += value(par["pd" if flip else "ps"])
        dev["pd"] += value(par["ps" if flip else "pd"])
    missing = [sch[k][:2] for k in sch if k not in merged]
    if missing:
        sys.exit(f"extracted_core: schematic devices not in the layout: {missing}")

    # ---- write -------------------------------------------------------------
    out = ["* trabim_core, extracted by Magic (capacitance only); fingers merged and devices named",
           "* after the schematic by layout/extracted_core.py. Generated: do not edit.",
           f".subckt trabim_core {' '.join(ports)}"]
    for inst, sub, sports, nets, inner in blocks:
        out.append(f"{inst} {' '.join(nets)} {' '.join(f'{inst}_{n}'.lower() for n in inner)} {sub}_drawn")
    out += caps + other + [".ends trabim_core", ""]
    for inst, sub, sports, nets, inner in blocks:
        out.append(f".subckt {sub}_drawn {' '.join(sports)} {' '.join(n.lower() for n in inner)}")
        flat = {f"{inst}_{n}".lower(): n.lower() for n in inner}
        flat.update({n.lower(): p for p, n in zip(sports, nets)})
        for k, (i, name, snets, model) in sch.items():
            if i != inst:
                continue
            dev = merged[k]
            local = " ".join(flat.get(n.lower(), n) for n in dev["nets"])
            if model in MOS:
                out.append(f"{name} {local} {model} w={dev['w'] * 1e6:.4f}u l={dev['par']['l']} ng={dev['ng']} "
                           f"as={dev['as'] * 1e12:.5f}p ad={dev['ad'] * 1e12:.5f}p ps={dev['ps'] * 1e6:.4f}u "
                           f"pd={dev['pd'] * 1e6:.4f}u pre_layout=1")
            else:
                par = " ".join(f"{a}={b}" for a, b in dev["par"].items())
                out.append(f"{name} {local} {model} {par}")
        out += [f".ends {sub}_drawn", ""]
    open(dst, "w").write("\n".join(out))
    fingers = sum(d.get("ng", 0) for d in merged.values())
    print(f"{dst}: {fingers} fingers in {len(merged)} devices, {len(caps)} capacitors")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extracted_core.py MAGIC.spice OUT.spice")
    main(*sys.argv[1:])
