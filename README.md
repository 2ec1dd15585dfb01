# Trabim

Trabim is product IP: a 2.4 GHz current-bleeding double-balanced Gilbert-cell downconversion mixer for
the receiver of a low-IF radio on IHP SG13G2, in sg13_lv MOS from a 1.2 V supply (1.08 to 1.32 V, -40 to
85 C). RF 2.44 GHz from a 100 ohm differential source, LO 2.42 GHz (0.8 Vpp a side through 50 ohm), IF
20 MHz into 1 pF || 10 kohm. PMOS bleed sources inject 65% of the transconductor current into the quad's
source nodes, so the switches and the rppd loads carry only the rest. The tails run at their knee, and
the bias makes their current follow the rppd resistors' corner, so the loads' drop holds from corner to
corner. A CMOS pin PD powers it down (0.05 uA at tt, 1.94 uA at most at the hot corners, the reference
included) and it wakes within 2 us of PD falling.

State: every part of the specification is built. The whole circuit is in transistors; its core
(transconductor, bleed sources and quad) is drawn by script, DRC and LVS clean, and every row is simulated
on the extracted core; the real-number model takes its parameters from block benches at each corner. Every
row of the specification is met at every corner, the IIP3 with at least 0.5 dB to spare; the worst IIP3
plus the least gain over the seven corners, the frontier figure, is 3.05 dB (1.27 dB before the revision
after the corners). The power-down pin of the plan's section "Beyond the specification" is built: its off
current, its gate levels and its wake-up are rows of the project, met at every corner, with a planted
fault that inverts PD's polarity. `signoff/pending` holds only two of the plan's targets for the X node.
The datasheet is `doc/datasheet.md`.

## Block diagram

```
 IREF (50 uA in), PD -> trabim_bias -> VBN VBNC  VBP VBPC  VRF  VLO  (bias nets); WKB PDI (to the buffer)
                        wake switches across the gate-bias rhigh: VRF to GP, GN
                                         |
              VDD ---- trabim_load: RL rppd to VDD, C_IF cap_cmim across OP/ON ----+
                                   OP |  | ON                                      |
 LOP,LON -> [ trabim_quad: cap_cmim coupling, rhigh to VLOP/VLON, 4 switches ]   |
                                   XP |  | XN  <- trabim_bleed: cascoded PMOS, 65% of I_T
 RFP,RFN -> [ trabim_gm: cap_cmim coupling, rhigh to VRF, pair GP/GN,              |
             split single-device tails, rppd Rdeg between sources ]                |
  '------------------- trabim_core = gm + bleed + quad (drawn, extracted) ----------'
 OP,ON -> [ trabim_ifbuf: cap_cmim coupling, rhigh to VDD, NMOS followers, NMOS sinks ] -> IFP,IFN
```

The drawn core, `layout/trabim_core.py` (151 x 93 um): the RF coupling caps left and right, the tails
in two matched rows at the bottom under Rdeg (its value set by its length), the pair above them in one
interdigitated row with dummies, the quad in two common-centroid rows (ABBA over BAAB), the LO coupling
caps and their rhigh beside it, and the bleed sources and their cascodes in one n-well at the top.

![trabim_core layout](doc/trabim_core_layout.png)

One subcircuit a file in `cells/`; the top is `cells/trabim.spice` (ports VDD VSS IREF PD RFP RFN LOP LON
IFP IFN), which ties the quad's gate-bias ends VLOP/VLON to VLO and wires the bias's wake switches to the
pair's gates.

## Results

All figures are from the sign-off run of the power-down work (run P of the review table): `signoff run` on
`signoff/trabim_core.toml`, and on `signoff/trabim.toml` with `--only spec`, the latter's
build/signoff/trabim/spec/values.csv; `.ci/run` runs the same with the faults. Every figure is
**extracted** in the sense the specification asks for: the drawn core (transconductor, bleed sources,
quad, with their coupling caps and bias resistors) is simulated from its layout (Magic, capacitance only,
fingers merged by `layout/extracted_core.py`), while the bias, loads and IF buffer, which are not drawn,
are schematic. Corners: the specification's tt, ss_hot, ss_cold, ff_cold and the project's ss_hot_rlow,
ff_hot_wcs and ff_hot_bcs (85 C, 1.08 V; low resistors, and fast devices with worst- and best-case
passives). The table gives each row at each corner.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_rlow | ff_hot_wcs | ff_hot_bcs | state |
|---|---|---|---|---|---|---|---|---|---|
| conversion gain, dB | 10 to 17 | 12.16 | 11.19 | 12.75 | 12.68 | 11.03 | 10.84 | 10.53 | met |
| input P1dB on transistors, dBm | at least -20 | -15.57 | -17.04 | -16.79 | -15.77 | -16.82 | -17.01 | -16.45 | met |
| two-tone IIP3 on transistors, dBm | at least -8 | -6.32 | -7.17 | -7.48 | -6.67 | -7.10 | -7.17 | -6.92 | met |
| IM3 slope, dB/dB | 2.7 to 3.3 | 2.99 | 3.04 | 3.00 | 2.98 | 3.03 | 3.03 | 3.01 | met |
| LO at the IF load under the LO at the pins, worst of 30 samples, dB | at least 35 | 59.64 | - | - | - | - | - | - | met |
| supply power, reference included, mW | at most 9 | 5.61 | - | - | - | - | - | - | met |
| DSB noise figure, an estimate (stretch), dB | at most 12 | 7.41 | 8.48 | 6.66 | 6.39 | 7.91 | 8.70 | 8.26 | met, as an estimate |
| core transconductance (trabim_core.toml), mS | 9.8; 11.7 with low loads | 12.49 | 10.97 | 11.93 | 13.72 | 12.58 | 10.79 | 12.43 | met |
| IIP3 from the model, dBm | at least -8 | -6.32 | -7.18 | -7.48 | -6.68 | -7.10 | -7.17 | -6.93 | met |
| input P1dB from the model, dBm | at least -20 | -16.93 | -16.96 | -18.40 | -17.64 | -16.72 | -16.93 | -16.54 | met |
| model's gain less the transistors', dB | at most 1 | 0.003 | 0.010 | 0.008 | 0.000 | 0.008 | 0.005 | 0.002 | met |

The power-down rows are the project's (the plan, "Beyond the specification", item 1), from the same run:

| row | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_rlow | ff_hot_wcs | ff_hot_bcs | state |
|---|---|---|---|---|---|---|---|---|---|
| supply current with PD high, reference included, uA | 1 at tt, 10 hot | 0.054 | 0.131 | 0.0005 | 0.021 | 0.132 | 1.90 | 1.94 | met |
| farthest gate line from its off rail with PD high, mV | at most 20 | 0.3 | 0.7 | 8.4 | 3.5 | 0.7 | 3.4 | 3.4 | met |
| gain 2 us after PD falls less the settled gain, dB | at most 0.5 | 0.005 | 0.016 | 0.023 | 0.001 | 0.001 | 0.020 | 0.001 | met |
| tail current after start-up from power-down, % from its operating point | at most 1 | 0.0001 | 0.0002 | 0.0000 | 0.0003 | 0.0002 | 0.0002 | 0.0001 | met |
| the same after PD toggled twice, % | at most 1 | 0.0001 | 0.0002 | 0.0000 | 0.0003 | 0.0002 | 0.0002 | 0.0001 | met |

The frontier figure, worst IIP3 plus least gain, is -7.48 dBm (ss_cold) plus 10.53 dB (ff_hot_bcs),
3.05 dB, against the 2.0 dB that -8 dBm and 10 dB need together and the plan's 3.0 dB target. The
revision's levers and their yields (tails at their knee, the tail current following 1/R_rppd through a
clamp and a load-replica servo, degeneration last) are in `doc/design-notes.md`, section 6, and the
datasheet's section 5. The datasheet, `doc/datasheet.md`, gives these rows with the operating point, the
curves (compression and gain against LO amplitude from the model, the bleed sweep) and the known
limitations. The drawn core itself (signoff/trabim_core.toml): the kit's DRC with no error, LVS matched,
area 14,108 um2 (151 x 93 um), 778 fF of extracted wiring; the project's own count of LU.b and of the
wide-metal spacing rules, 0 and 0; the layout fault caught by LVS. The two-tone IIP3 on the extracted
core at tt has its own record, `doc/records/iip3_extracted.md` (`make iip3-extracted`).

The transistors' P1dB comes from bench compression (one tone stepped by 2 dB from -40 dBm, LO running),
their IIP3 from bench twotone (2.44 and 2.45 GHz, intercept at -34 dBm, slope between -34 and -28 dBm,
three tone phases a level and a run with the tones off, so that the IF buffer's settling cancels). The
locked iip3 and p1db rows are the model's (bench model: block benches at the corner, then
`model/trabim_model.sv` under Verilator); the model's self-test runs under Icarus and Verilator in `make
test`. The bias's servo has its own bench, servo (its return ratio by double injection); bench startup
starts both of the bias's loops from a supply ramp, a zero and an off state. Bench powerdown reads the off
current from a transient with PD high, IREF fed by a PMOS mirror from VDD, and the gate lines' levels;
bench wakeup reads the gain in one 50 ns window 2 us after PD falls (the bias settled at steps of up to
10 ns, RF and LO started 5 ns before the window), the start-up from power-down and two toggles of PD; the
datasheet's section 7 gives PD's timing. The review table with the runs behind each finding is
`doc/design_review.rst`; the design failures met on the way and each lever's yield are in
`doc/design-notes.md`.

## Tools it needs

- ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`).
- `signoff`, the project's sign-off command (`signoff help`). It runs the benches of `signoff/trabim.toml`
  at every corner and sample, holds each figure to the specification's limits in
  `signoff/trabim.limits.toml` (a locked copy) and plants the faults. Only a last line of SIGNOFF PASS is
  signed off; SIGNOFF OPEN means every failure is on the list of open items `signoff/pending`.
- A Python with KLayout's module (`PYTHON_EXE`, default `/opt/eda/bin/python3`; `.ci/run` installs
  `klayout` from PyPI where it is missing) for the layout script, and Magic and netgen, which signoff
  runs for the extraction and LVS.
- Icarus Verilog 13 and Verilator 5 (`/usr/local/bin`) for the model.
- make, python3, patch.

## Two commands

    make demo    # the mixer at typical: gain, compression, two-tone IIP3, power, noise estimate, operating point,
                 # power-down current and wake-up
    make test    # what CI runs (.ci/run): the core drawn and extracted, both sign-offs, the list of open items

Both work on a fresh machine of this kind with the tools above; `.ci/run` installs the Debian packages
that are missing and then calls `make test`. Both draw the core first (`make layout`: the GDS, Magic's
extraction, and `layout/extracted_core.py`, which merges each device's fingers under its schematic name).
Other targets: `make gds` (the layout alone), `make layout-png` (the picture above), `make model-test`
(the model's self-test under Icarus and Verilator, part of `make test`), and the records too long for CI,
each written to `doc/records/` with its command: `make iip3-extracted` (bench twotone on the extracted
core at tt), `make model-sweeps` (the model's compression and gain against LO amplitude at every corner),
`make bleed-sweep` (bleed 0 to 70 % at 1.08 V); `make plots` draws the datasheet's curves from them, and
`make crossings` runs the crossed corners (its last run is run X of `doc/design_review.rst`).

## Repository

- `cells/` one subcircuit a file: trabim_bias, trabim_gm, trabim_bleed, trabim_quad, trabim_core (gm +
  bleed + quad), trabim_load, trabim_ifbuf and the top trabim; each device carries the reason for its
  size.
- `benches/` plain ngspice decks: conversion, compression, twotone, lo_feedthrough, power, noise, and the
  review's oppoint, gm, gainloss, ifbuf, startup (the bias loop) and servo (the reference's servo, run by
  `servo.py`, which breaks the loop at MPS's gate in the corner's netlist); powerdown and wakeup (the PD
  pin); `lo_source.spice` (the specification's LO) and `trabim_open.spice` (the top with VLOP/VLON brought
  out, for block benches); `layout_rules.py` (LU.b and the wide-metal spacing counted on the GDS),
  `model.py` (the model's command bench), and the record scripts `record_iip3.py`, `model_sweeps.py` and
  `bleed_sweep.py`.
- `model/` the real-number SystemVerilog model, its self-checking bench and `run_model.sh`.
- `layout/` the core's layout script, the rewrite of its extraction (`extracted_core.py`) and the PNG
  renderer.
- `signoff/` the configurations (`trabim.toml` the mixer's rows, kind models; `trabim_core.toml` the drawn
  core's DRC, LVS, own row and layout rules, kind analog), the locked limits and the list of open items.
- `tests/faults/` planted faults (patches that signoff applies to a copy): the LO phases swapped, one
  bleed source block too many, a gate strap of the quad drawn to the wrong phase, PD's polarity inverted
  in the bias; `tests/cases/crossings.toml`, the crossed corners run once outside CI,
  `make_rule_cases.py`, the layouts that test the rules script, and `model_params_tt.txt`, the model
  self-test's parameters.
- `doc/` datasheet, review table, design notes, the layout's picture and the curves (drawn by `plots.py`),
  and `records/` (the make targets' results).
