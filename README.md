# Trabim

Trabim is product IP: a 2.4 GHz current-bleeding double-balanced Gilbert-cell downconversion mixer for
the receiver of a low-IF radio on IHP SG13G2, in sg13_lv MOS from a 1.2 V supply (1.08 to 1.32 V, -40 to
85 C). RF 2.44 GHz from a 100 ohm differential source, LO 2.42 GHz (0.8 Vpp a side through 50 ohm), IF
20 MHz into 1 pF || 10 kohm. PMOS bleed sources inject 60% of the transconductor current into the quad's
source nodes, so the switches and the rppd loads carry only the rest.

State: first cut of the whole circuit in transistors (schematic, not drawn), converting at every corner
of the specification. The model, the drawn core and their rows are not built yet; see `signoff/pending`.

## Block diagram

```
 IREF (50 uA in) -> trabim_bias -> VBN VBNC  VBP VBPC  VRF  VLO  (bias nets)
                                         |
              VDD ---- trabim_load: RL rppd to VDD, C_IF cap_cmim across OP/ON ----+
                                   OP |  | ON                                      |
 LOP,LON -> [ trabim_quad: cap_cmim coupling, rhigh to VLOP/VLON, 4 switches ]   |
                                   XP |  | XN  <- trabim_bleed: cascoded PMOS, 60% of I_T
 RFP,RFN -> [ trabim_gm: cap_cmim coupling, rhigh to VRF, pair GP/GN,              |
             split single-device tails, rppd Rdeg between sources ]                |
  '------------------- trabim_core = gm + bleed + quad (the unit to be drawn) ------'
 OP,ON -> [ trabim_ifbuf: cap_cmim coupling, rhigh to VDD, NMOS followers, NMOS sinks ] -> IFP,IFN
```

One subcircuit a file in `cells/`; the top is `cells/trabim.spice` (ports VDD VSS IREF RFP RFN LOP LON
IFP IFN), which ties the quad's gate-bias ends VLOP/VLON to VLO.

## Results

All figures from the sign-off run `make test` (signoff run signoff/trabim.toml, its
build/signoff/trabim/spec/values.csv), on the schematic netlists (nothing is extracted yet), at the
specification's corners tt, ss_hot, ss_cold, ff_cold and the project's ss_hot_rlow (85 C, 1.08 V,
low resistors).

| row (the specification) | limit | tt | worst corner | state |
|---|---|---|---|---|
| conversion gain, -40 dBm RF, from the gates to the IF load | 10 to 17 dB | 11.48 dB | 10.15 dB at ss_hot_rlow (10.35 ss_hot, 12.58 ss_cold, 11.80 ff_cold) | met on the schematic |
| LO at the IF load under the LO at the pins, worst of 30 fixed-seed samples | at least 35 dB | 58.6 dB (worst sample) | tt only | met on the schematic |
| supply power with the LO running, reference included | at most 9 mW | 5.31 mW | tt only | met |
| IIP3 from the model | at least -8 dBm | - | - | not built (the model); transistor two-tone: -7.4 dBm tt, -11.9 dBm ss_cold (bench twotone) |
| input P1dB from the model | at least -20 dBm | - | - | not built (the model) |
| model gain against the transistors | at most 1 dB | - | - | not built (the model) |
| DSB noise figure, an estimate (stretch) | at most 12 dB | 6.44 dB | 7.34 dB at ss_hot | met, as an estimate from .noise |

The review's figures (operating point, X node, starvation, faults) are in `docs/review.md`; the design
failures met on the way in `docs/design-notes.md`.

## Tools it needs

- ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`).
- `signoff`, the project's sign-off command (`signoff help`). It runs the benches of `signoff/trabim.toml`
  at every corner and sample, holds each figure to the specification's limits in
  `signoff/trabim.limits.toml` (a locked copy) and plants the faults. Only a last line of SIGNOFF PASS is
  signed off; SIGNOFF OPEN means every failure is on the list of open items `signoff/pending`.
- make, python3, patch.

## Two commands

    make demo    # the mixer at typical: conversion gain, power, noise estimate, two-tone IIP3, operating point, a1/a3
    make test    # what CI runs (.ci/run): the whole sign-off, then the list of open items

Both work on a fresh machine of this kind with the tools above; `.ci/run` installs the Debian packages
that are missing and then calls `make test`.

## Repository

- `cells/` one subcircuit a file: trabim_bias, trabim_gm, trabim_bleed, trabim_quad, trabim_core (gm +
  bleed + quad), trabim_load, trabim_ifbuf and the top trabim; each device carries the reason for its size.
- `benches/` plain ngspice decks: conversion, lo_feedthrough, power, noise, twotone, and the review's
  oppoint and gm; `lo_source.spice` (the specification's LO) and `trabim_open.spice` (the top with VLOP/VLON
  brought out, for block benches).
- `signoff/` the configuration, the locked limits and the list of open items.
- `tests/faults/` planted faults (patches that signoff applies to a copy).
- `docs/` review table and design notes.
