# Trabim

Trabim is product IP: a 2.4 GHz current-bleeding double-balanced Gilbert-cell downconversion mixer for
the receiver of a low-IF radio on IHP SG13G2, in sg13_lv MOS from a 1.2 V supply (1.08 to 1.32 V, -40 to
85 C). RF 2.44 GHz from a 100 ohm differential source, LO 2.42 GHz (0.8 Vpp a side through 50 ohm), IF
20 MHz into 1 pF || 10 kohm. PMOS bleed sources inject 60% of the transconductor current into the quad's
source nodes, so the switches and the rppd loads carry only the rest.

State: the whole circuit in transistors (schematic, not drawn), revised for the 1.08 V corners. It meets
conversion gain, P1dB, power and LO rejection at every corner on transistors; the transistor two-tone
IIP3 is 0.06 to 0.38 dB short of -8 dBm at four 1.08 V corners (`signoff/pending`). The model, the drawn
core and their rows are not built yet.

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

All figures are from the sign-off run `make test` (signoff run signoff/trabim.toml, its
build/signoff/trabim/spec/values.csv) at the close of the corners work, on the schematic netlists
(nothing is extracted yet), at the specification's corners tt, ss_hot, ss_cold, ff_cold and the
project's ss_hot_rlow, ff_hot_wcs and ff_hot_bcs (85 C, 1.08 V; low resistors, and fast devices with
worst- and best-case passives). The table gives each row at each corner.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_rlow | ff_hot_wcs | ff_hot_bcs | state |
|---|---|---|---|---|---|---|---|---|---|
| conversion gain, dB | 10 to 17 | 12.17 | 11.76 | 13.78 | 12.47 | 10.68 | 11.48 | 10.23 | met |
| input P1dB on transistors, dBm | at least -20 | -16.64 | -17.87 | -17.94 | -17.05 | -16.75 | -17.59 | -16.44 | met |
| two-tone IIP3 on transistors, dBm | at least -8 | -7.04 | -8.32 | -8.38 | -7.19 | -7.71 | -8.06 | -8.13 | short at four corners |
| IM3 slope, dB/dB | 2.7 to 3.3 | 2.96 | 3.02 | 2.96 | 3.03 | 2.82 | 3.00 | 2.62 | short at ff_hot_bcs |
| LO at the IF load under the LO at the pins, worst of 30 samples, dB | at least 35 | 61.4 | - | - | - | - | - | - | met |
| supply power, reference included, mW | at most 9 | 5.42 | - | - | - | - | - | - | met |
| DSB noise figure, an estimate (stretch), dB | at most 12 | 6.55 | 7.28 | 5.34 | 5.66 | 7.27 | 7.49 | 7.62 | met, as an estimate |
| IIP3, P1dB, model against transistors | model rows | - | - | - | - | - | - | - | not built (the model) |

P1dB comes from bench compression (one tone stepped by 2 dB from -40 dBm, LO running), the IIP3 from
bench twotone (2.44 and 2.45 GHz, intercept at -34 dBm, slope between -34 and -28 dBm). The locked iip3
and p1db rows are the model's and wait for it. The review table with the runs behind each finding is
`doc/design_review.rst`; the design failures met on the way and each lever's yield are in
`doc/design-notes.md`.

## Tools it needs

- ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`).
- `signoff`, the project's sign-off command (`signoff help`). It runs the benches of `signoff/trabim.toml`
  at every corner and sample, holds each figure to the specification's limits in
  `signoff/trabim.limits.toml` (a locked copy) and plants the faults. Only a last line of SIGNOFF PASS is
  signed off; SIGNOFF OPEN means every failure is on the list of open items `signoff/pending`.
- make, python3, patch.

## Two commands

    make demo    # the mixer at typical: gain, compression, two-tone IIP3, power, noise estimate, operating point
    make test    # what CI runs (.ci/run): the whole sign-off, then the list of open items

Both work on a fresh machine of this kind with the tools above; `.ci/run` installs the Debian packages
that are missing and then calls `make test`.

## Repository

- `cells/` one subcircuit a file: trabim_bias, trabim_gm, trabim_bleed, trabim_quad, trabim_core (gm +
  bleed + quad), trabim_load, trabim_ifbuf and the top trabim; each device carries the reason for its size.
- `benches/` plain ngspice decks: conversion, compression, twotone, lo_feedthrough, power, noise, and the
  review's oppoint, gm, gainloss, ifbuf and startup (the bias loop); `lo_source.spice` (the
  specification's LO) and `trabim_open.spice` (the top with VLOP/VLON brought out, for block benches).
- `signoff/` the configuration, the locked limits and the list of open items.
- `tests/faults/` planted faults (patches that signoff applies to a copy); `tests/cases/crossings.toml`,
  the crossed corners run once outside CI.
- `doc/` review table and design notes.
