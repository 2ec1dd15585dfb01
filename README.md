# Trabim

Trabim is product IP: a 2.4 GHz current-bleeding double-balanced Gilbert-cell downconversion mixer for the
receiver of a low-IF radio on IHP SG13G2, in sg13_lv MOS from a 1.2 V supply (1.08 to 1.32 V, -40 to 85
C). RF 2.44 GHz from a 100 ohm differential source, LO 2.42 GHz (0.8 Vpp a side through 50 ohm), IF 20 MHz
into 1 pF || 10 kohm. PMOS bleed sources inject 65% of the transconductor current into the quad's source
nodes, so the switches and the rppd loads carry only the rest. The tails run at their knee, and the bias
makes their current follow the rppd resistors' corner, so the loads' drop holds from corner to corner. A
CMOS pin PD powers it down (0.05 uA at tt, 1.94 uA at most at the hot corners, the reference included; run
L of the review table) and it wakes within 2 us of PD falling.

State: every part of the specification is built. The whole circuit is in transistors, and all four of its
blocks are drawn, each by a short script of its own: the core (transconductor, bleed sources and quad),
the loads, the IF buffer and the bias with its power-down logic. Each block is signed off alone (DRC, LVS,
the project's latch-up and wide-spacing counts, one row on that block), and every row of the mixer is
simulated on the four extracted blocks, with nothing schematic but the top's wiring; the real-number model
takes its parameters from block benches at each corner. Every row of the specification is met at every
corner, the IIP3 with at least 0.5 dB to spare; the worst IIP3 plus the least gain over the seven corners,
the frontier figure, is 3.05 dB in run L (1.27 dB in run S1, before the revision after the corners). The
power-down pin of the plan's section "Beyond the specification" is built: its off current, its gate levels
and its wake-up are rows of the project, met at every corner, with a planted fault that inverts PD's
polarity. `signoff/pending` holds one item of signoff itself (its LVS refuses the kit's isolation box,
which the IF buffer uses; a stand-in check runs) and two of the plan's targets for the X node. The
datasheet is `doc/datasheet.md`.

## Block diagram

```
 IREF (50 uA in), PD -> trabim_bias (drawn) -> VBN VBNC VBP VBPC VRF VLO (bias nets); WKB PDI (buffer)
                        wake switches across the gate-bias rhigh: VRF to GP, GN
                                         |
              VDD ---- trabim_load: RL rppd to VDD, C_IF cap_cmim across OP/ON ----+ (drawn)
                                   OP |  | ON                                      |
 LOP,LON -> [ trabim_quad: cap_cmim coupling, rhigh to VLOP/VLON, 4 switches ]   |
                                   XP |  | XN  <- trabim_bleed: cascoded PMOS, 65% of I_T
 RFP,RFN -> [ trabim_gm: cap_cmim coupling, rhigh to VRF, pair GP/GN,              |
             split single-device tails, rppd Rdeg between sources ]                |
  '------------------- trabim_core = gm + bleed + quad (drawn) ---------------------'
 OP,ON -> [ trabim_ifbuf: cap_cmim coupling, rhigh to VDD, NMOS followers, NMOS sinks ] -> IFP,IFN (drawn)
```

## Layout

Each block is drawn by one short KLayout script in `layout/` that places the kit's PCells at fixed
coordinates and wires them with explicit shapes (the primitives in `layout/draw.py`); `make layout` draws
all four and extracts each with Magic (capacitance only); the benches simulate Magic's wiring less its
capacitors under 0.1 fF and the resistor bodies' floating nets. The blocks and their sign-off figures,
from run L of the review table (`signoff run` on each block's configuration), are these:

| block | script | size, um | area, um2 | wiring simulated (Magic's), fF | own row, over seven corners |
|---|---|---|---|---|---|
| core | `trabim_core.py` | 151 x 93 | 14,108 | 763 (778) | core transconductance 10.79 to 13.72 mS |
| loads | `trabim_load.py` | 52.1 x 30.2 | 1,575 | 28 (54) | differential resistance over two kit rppd 1.000 (0.98 to 1.02) |
| IF buffer | `trabim_ifbuf.py` | 154 x 115.9 | 17,849 | 302 (322) | gain into the IF load 0.912 to 0.928 (at least 0.9) |
| bias | `trabim_bias.py` | 141.8 x 97.8 | 13,865 | 1,553 (1,642) | I_R over 50 uA x 260 / rsh_rppd 0.883 to 1.000 (0.85 to 1.05) |

Every block passes the kit's DRC with no marker and has no LU.b or wide-spacing finding in the project's
own count; LVS matches the core, the loads and the bias. The IF buffer's LVS is open as a tool item of
`signoff/pending`: signoff's schematic reader stops on the kit's isolbox, and the buffer's extraction,
which Magic and netgen match against the schematic less its four isolboxes, stands in.

The core: the RF coupling caps left and right, the tails in two matched rows at the bottom under Rdeg
(its value set by its length), the pair above them in one interdigitated row with dummies, the quad in
two common-centroid rows (ABBA over BAAB), the LO coupling caps and their rhigh beside it, and the bleed
sources and their cascodes in one n-well at the top.

![trabim_core layout](doc/trabim_core_layout.png)

The loads: each load two rppd fingers of 2 um, placed D A B D [C_IF] D B A D about the mixer's axis (A
the OP load, B the ON load, D kit rppd dummies on VSS), so both loads' centroids sit on it, with the IF
pole capacitor between the halves.

![trabim_load layout](doc/trabim_load_layout.png)

The IF buffer: mirrored about its axis, each follower and the device that feeds its drain in isolation
boxes of their own (bulk on source), the two sides' sinks interleaved in one row (ABBAABBA), the coupling
caps and the gate-bias rhigh below, the power-down and wake switches beside the boxes, and IFP's and
IFN's tracks each beside a VSS track, so that both outputs see the same wiring.

![trabim_ifbuf layout](doc/trabim_ifbuf_layout.png)

The bias: five device rows, each with its tie strip below and a wiring channel above. The eleven units
of the VBN mirror (the tails' reference, the replicas, the sinks) stand in one row, symmetric about its
centre with dummies at the ends; the PMOS mirror of vq in two-finger units symmetric about MPW, the
clamp's PMOS pair and the servo's OTA pair in ABBA units; the rhigh and rppd resistors as chains of
segments in one row with the power-down logic and the wake pulse's switches; the MIM decoupling caps over
the rows.

![trabim_bias layout](doc/trabim_bias_layout.png)

One subcircuit a file in `cells/`; the top is `cells/trabim.spice` (ports VDD VSS IREF PD RFP RFN LOP LON
IFP IFN), which ties the quad's gate-bias ends VLOP/VLON to VLO and wires the bias's wake switches to the
pair's gates.

## Results

All figures are from run L of the review table, the sign-off run of the whole mixer drawn: `.ci/run` on a
clean clone (`make test`: `signoff run` on each block's configuration, and on `signoff/trabim.toml` with
the faults), figures from build/signoff/trabim/spec/values.csv. Every figure is **extracted**: each bench
simulates the four drawn blocks from their layouts (Magic, capacitance only; `layout/extracted.py` merges
each device's fingers under its schematic name and drops capacitors under 0.1 fF and each resistor body's
floating net), and only the top's wiring is schematic. Corners: the specification's tt, ss_hot, ss_cold,
ff_cold and the project's ss_hot_rlow, ff_hot_wcs and ff_hot_bcs (85 C, 1.08 V; low resistors, and fast
devices with worst- and best-case passives). The table gives each row at each corner.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_rlow | ff_hot_wcs | ff_hot_bcs | state |
|---|---|---|---|---|---|---|---|---|---|
| conversion gain, dB | 10 to 17 | 12.13 | 11.15 | 12.71 | 12.64 | 11.00 | 10.80 | 10.49 | met |
| input P1dB on transistors, dBm | at least -20 | -15.55 | -17.00 | -16.76 | -15.75 | -16.78 | -16.96 | -16.41 | met |
| two-tone IIP3 on transistors, dBm | at least -8 | -6.31 | -7.12 | -7.44 | -6.66 | -7.05 | -7.11 | -6.88 | met |
| IM3 slope, dB/dB | 2.7 to 3.3 | 2.98 | 3.04 | 3.00 | 2.97 | 3.02 | 3.04 | 3.01 | met |
| LO at the IF load under the LO at the pins, worst of 30 samples, dB | at least 35 | 61.37 | - | - | - | - | - | - | met |
| supply power, reference included, mW | at most 9 | 5.61 | - | - | - | - | - | - | met |
| DSB noise figure, an estimate (stretch), dB | at most 12 | 7.42 | 8.49 | 6.66 | 6.40 | 7.92 | 8.71 | 8.28 | met, as an estimate |
| core transconductance (trabim_core.toml), mS | 9.8; 11.7 with low loads | 12.49 | 10.97 | 11.93 | 13.72 | 12.58 | 10.79 | 12.43 | met |
| IIP3 from the model, dBm | at least -8 | -6.31 | -7.12 | -7.44 | -6.67 | -7.05 | -7.11 | -6.89 | met |
| input P1dB from the model, dBm | at least -20 | -16.92 | -17.01 | -18.39 | -17.63 | -16.68 | -16.92 | -16.50 | met |
| model's gain less the transistors', dB | at most 1 | 0.004 | 0.011 | 0.009 | 0.000 | 0.008 | 0.006 | 0.002 | met |

The power-down rows are the project's (the plan, "Beyond the specification", item 1), from the same run:

| row | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_rlow | ff_hot_wcs | ff_hot_bcs | state |
|---|---|---|---|---|---|---|---|---|---|
| supply current with PD high, reference included, uA | 1 at tt, 10 hot | 0.054 | 0.131 | 0.0005 | 0.021 | 0.132 | 1.90 | 1.94 | met |
| farthest gate line from its off rail with PD high, mV | at most 20 | 0.3 | 0.7 | 8.4 | 3.5 | 0.7 | 3.4 | 3.4 | met |
| gain 2 us after PD falls less the settled gain, dB | at most 0.5 | 0.004 | 0.015 | 0.026 | 0.001 | 0.000 | 0.020 | 0.001 | met |
| tail current after start-up from power-down, % from its operating point | at most 1 | 0.0003 | 0.0002 | 0.0002 | 0.0003 | 0.0002 | 0.0004 | 0.0001 | met |
| the same after PD toggled twice, % | at most 1 | 0.0003 | 0.0002 | 0.0000 | 0.0003 | 0.0002 | 0.0004 | 0.0001 | met |

Against run P, with the bias, loads and buffer schematic, no figure of the specification's rows moves by
more than 0.07 dB, except the LO leakage's worst sample, 59.64 dB in run P (design notes, note 78); the
wake pulse runs 2 to 5 % longer on the drawn bias.

The frontier figure, worst IIP3 plus least gain, is -7.44 dBm (ss_cold) plus 10.49 dB (ff_hot_bcs),
3.05 dB, against the 2.0 dB that -8 dBm and 10 dB need together and the plan's 3.0 dB target. The
revision's levers and their yields (tails at their knee, the tail current following 1/R_rppd through a
clamp and a load-replica servo, degeneration last) are in `doc/design-notes.md`, section 6, and the
datasheet's section 5. The datasheet, `doc/datasheet.md`, gives these rows with the operating point, the
curves (compression and gain against LO amplitude from the model, the bleed sweep) and the known
limitations. The drawn blocks' own sign-offs are in the section Layout above; the two layout faults, a
gate strap of the quad drawn to the wrong phase and one load drawn a finger short, are each caught by
LVS. The two-tone IIP3 on the extracted blocks at tt has its own record, `doc/records/iip3_extracted.md`
(`make iip3-extracted`).

The transistors' P1dB comes from bench compression's deck (one tone at -40 dBm and in 2 dB steps from -22
dBm, LO running), their IIP3 from bench twotone's deck (2.44 and 2.45 GHz, intercept at -34 dBm, slope
between -34 and -28 dBm, three tone phases a level and a run with the tones off, so that the IF buffer's
settling cancels); bench model runs both decks and prints their figures beside the model's, so that the
sign-off runs each once a corner. The locked iip3 and p1db rows are the model's (bench model: block
benches at the corner, then `model/trabim_model.sv` under Verilator); the model's self-test runs under
Icarus and Verilator in `make test`. The bias's servo has its own bench, servo (its return ratio by double
injection); bench startup starts both of the bias's loops from a supply ramp, a zero and an off state.
Bench powerdown reads the off current from a transient with PD high, IREF fed by a PMOS mirror from VDD,
and the gate lines' levels; bench wakeup reads the gain in one 50 ns window 2 us after PD falls (the bias
settled at steps of up to 10 ns, RF and LO started 5 ns before the window), the start-up from power-down
and two toggles of PD; the datasheet's section 7 gives PD's timing. The review table with the runs behind
each finding is `doc/design_review.rst`; the design failures met on the way and each lever's yield are in
`doc/design-notes.md`.

## Tools it needs

- ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`).
- `signoff`, the project's sign-off command (`signoff help`). It runs the benches of `signoff/trabim.toml`
  at every corner and sample, holds each figure to the specification's limits in
  `signoff/trabim.limits.toml` (a locked copy) and plants the faults. Only a last line of SIGNOFF PASS is
  signed off; SIGNOFF OPEN means every failure is on the list of open items `signoff/pending`.
- A Python with KLayout's module (`PYTHON_EXE`, default `/opt/eda/bin/python3`; `.ci/run` installs
  `klayout` from PyPI where it is missing) for the layout scripts, and Magic and netgen, which signoff
  runs for the extraction and LVS.
- Icarus Verilog 13 and Verilator 5 (`/usr/local/bin`) for the model.
- make, python3, patch.

## Two commands

    make demo    # the mixer at typical: gain, compression, two-tone IIP3, power, noise estimate, operating point,
                 # power-down current and wake-up
    make test    # what CI runs (.ci/run): the four blocks drawn and extracted, each block's sign-off,
                 # the mixer's, the list of open items

Both work on a fresh machine of this kind with the tools above; `.ci/run` installs the Debian packages
that are missing and then calls `make test`. Both draw the four blocks first (`make layout`: each block's
GDS, Magic's extraction, and `layout/extracted.py`, which merges each device's fingers under its schematic
name). Other targets: `make gds` (the layouts alone), `make layout-png` (the pictures above), `make
model-test` (the model's self-test under Icarus and Verilator, part of `make test`), and the records too
long for CI, each written to `doc/records/` with its command: `make iip3-extracted` (bench twotone on the
extracted blocks at tt), `make model-sweeps` (the model's compression and gain against LO amplitude at
every corner), `make bleed-sweep` (bleed 0 to 70 % at 1.08 V); `make plots` draws the datasheet's curves
from them, and `make crossings` runs the crossed corners (its last run is run X of
`doc/design_review.rst`).

## Repository

- `cells/` one subcircuit a file: trabim_bias, trabim_gm, trabim_bleed, trabim_quad, trabim_core (gm +
  bleed + quad), trabim_load, trabim_ifbuf and the top trabim; each device carries the reason for its
  size.
- `benches/` plain ngspice decks: conversion, compression, twotone, lo_feedthrough, power, noise, and the
  review's oppoint, gm, gainloss, ifbuf, startup (the bias loop) and servo (the reference's servo, run by
  `servo.py`, which breaks the loop at MPS's gate in the corner's netlist); powerdown and wakeup (the PD
  pin); the drawn blocks' own rows: load (the loads' differential resistance), ifbuf_block (the buffer
  alone into the IF load) and bias (the tail reference current); `lo_source.spice` (the specification's
  LO) and `trabim_open.spice` (the top with VLOP/VLON brought out, for block benches); `layout_rules.py`
  (LU.b and the wide-metal spacing counted on the GDS), `model.py` (the model's command bench), and the
  record scripts `record_iip3.py`, `model_sweeps.py` and `bleed_sweep.py`.
- `model/` the real-number SystemVerilog model, its self-checking bench and `run_model.sh`.
- `layout/` one script a block (`trabim_core.py`, `trabim_load.py`, `trabim_ifbuf.py`, `trabim_bias.py`),
  the drawing primitives they share (`draw.py`), the rewrite of Magic's extraction (`extracted.py`) and
  the PNG renderer (`plot_layout.py`).
- `signoff/` the configurations (`trabim.toml` the mixer's rows, kind models; `trabim_core.toml`,
  `trabim_load.toml`, `trabim_ifbuf.toml` and `trabim_bias.toml` each drawn block's DRC, LVS, own row and
  layout rules, kind analog, with the kit and corners they share in `trabim_blocks.toml`), the locked
  limits and the list of open items.
- `tests/faults/` planted faults (patches that signoff applies to a copy): the LO phases swapped, one
  bleed source block too many, a gate strap of the quad drawn to the wrong phase, one load drawn a finger
  short, PD's polarity inverted in the bias (its schematic and its layout script);
  `tests/cases/crossings.toml`, the crossed corners run once outside CI, `make_rule_cases.py`, the layouts
  that test the rules script, and `model_params_tt.txt`, the model self-test's parameters.
- `doc/` datasheet, review table, design notes, the four blocks' layout pictures and the curves (drawn by
  `plots.py`), and `records/` (the make targets' results).
