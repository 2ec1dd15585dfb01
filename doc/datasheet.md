# Trabim datasheet

2.4 GHz current-bleeding double-balanced Gilbert-cell downconversion mixer, IHP SG13G2, sg13_lv MOS,
1.2 V.

## 1. Description

Trabim converts a 2.44 GHz RF signal from the receiver's LNA to a 20 MHz low IF with a 2.42 GHz LO. A
degenerated NMOS pair drives a four-switch quad; cascoded PMOS bleed sources inject 65 % of the pair's
current into the quad's source nodes, so the switches and the rppd loads carry only 35 % of it, which
leaves room for the load's drop at 1.08 V and eases commutation. Source followers buffer the IF into its
load. From a 50 uA reference the bias sets the tails at their knee and a tail current that follows the
rppd resistors' corner, so the loads' drop holds from corner to corner (section 6). There is no trim.
A CMOS pin PD turns the mixer off, with IREF clamped to VDD so that the reference gives no current, and
a wake pulse made inside the bias brings it back within 2 us of PD falling (section 7).

The blocks, one subcircuit a file in `cells/`, are shown below. Each of the four is drawn by a script of
its own (section 11): the core (trabim_core: the transconductor, bleed sources and quad with their
coupling caps and bias resistors), the loads, the IF buffer and the bias; every figure of run L in
sections 4 to 8 comes from the four extracted blocks, with only the top's wiring schematic; the earlier
runs named beside a figure had the core alone drawn.

```
 IREF, PD -> trabim_bias -> VBN VBNC VBP VBPC VRF VLO; GP GN (wake switches); WKB PDI -> trabim_ifbuf
 LOP,LON -> trabim_quad (LO coupling, rhigh bias, 4 switches)     -> OP,ON -> trabim_load (rppd, C_IF)
 RFP,RFN -> trabim_gm (RF coupling, pair, tails, Rdeg) -> XP,XN <- trabim_bleed (cascoded PMOS)
 OP,ON -> trabim_ifbuf (coupled NMOS followers, sinks) -> IFP,IFN
```

## 2. Pins

The top cell `trabim` (`cells/trabim.spice`) has ten pins, listed here with their conditions.

| pin | kind | condition |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; VSS is the substrate |
| IREF | current in | 50 uA from a reference tied to VDD, into an NMOS diode through a PMOS switch; the pin sits 0.46 V or more under VDD in operation, and is clamped to VDD in power-down, so the source must be a mirror from VDD that gives no current at 0 V across it |
| PD | CMOS in | power-down, high = off; driven rail to rail from VDD; threshold 0.55 to 0.68 V (section 7); tie low to run |
| RFP, RFN | RF in | 2.44 GHz from a 100 ohm differential source; on-chip coupling caps (2.6 pF) |
| LOP, LON | LO in | 2.42 GHz, 0.8 V peak-to-peak a side, 30 ps edges, through 50 ohm a side; on-chip coupling (120 fF) |
| IFP, IFN | IF out | 20 MHz into 1 pF parallel with 10 kohm, differential |

The core's nets GP, GN, GLP, GLN, XP, XN, OP and ON are named nets of the top, so that a probe reaches the
schematic and the extracted netlist alike.

## 3. Operating conditions

The specification's conditions, and the corners at which every row is judged, are these.

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V (1.2 V typical) |
| temperature | -40 to 85 C |
| RF input level for the gain | -40 dBm available from 100 ohm |
| corners of the specification | tt (1.2 V, 27 C); ss_hot (1.08 V, 85 C, worst-case passives); ss_cold (1.08 V, -40 C, worst-case); ff_cold (1.32 V, -40 C, best-case) |
| corners of the project | ss_hot_rlow (ss, 1.08 V, 85 C, low resistors); ff_hot_wcs and ff_hot_bcs (ff, 1.08 V, 85 C, worst- and best-case passives) |

## 4. Results over corners

The table gives each row of the specification at each corner, from run L, the sign-off run of the whole
mixer drawn (`.ci/run` on a clean clone: `make test`, which runs `signoff run signoff/trabim.toml`;
build/signoff/trabim/spec/values.csv), with all four blocks extracted from their layouts. "Model" marks
the rows that the specification takes from the real-number model, whose parameters the bench `model`
measures at the same corner; "extracted" marks the rows on the transistors.

| row | limit | source | tt | ss_hot | ss_cold | ff_cold | ss_hot_rlow | ff_hot_wcs | ff_hot_bcs | state |
|---|---|---|---|---|---|---|---|---|---|---|
| conversion gain, dB | 10 to 17 | extracted | 12.13 | 11.15 | 12.71 | 12.64 | 11.00 | 10.80 | 10.49 | met |
| IIP3, dBm | at least -8 | model | -6.31 | -7.12 | -7.44 | -6.67 | -7.05 | -7.11 | -6.89 | met |
| input P1dB, dBm | at least -20 | model | -16.92 | -17.01 | -18.39 | -17.63 | -16.68 | -16.92 | -16.50 | met |
| model's gain less the transistors', dB | at most 1 | model | 0.004 | 0.011 | 0.009 | 0.000 | 0.008 | 0.006 | 0.002 | met |
| LO at the IF load under the LO at the pins, worst of 30 samples, dB | at least 35 | extracted | 61.37 | - | - | - | - | - | - | met |
| supply power, reference included, mW | at most 9 | extracted | 5.61 | - | - | - | - | - | - | met |
| DSB noise figure, an estimate, dB | at most 12 (stretch) | extracted | 7.42 | 8.49 | 6.66 | 6.40 | 7.92 | 8.71 | 8.28 | met, as an estimate |

The transistors' own figures stand beside the model's in the same run, for the rows that the model
carries, with the drawn core's transconductance (signoff/trabim_core.toml, one bound a resistor corner):

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rlow | ff_hot_wcs | ff_hot_bcs |
|---|---|---|---|---|---|---|---|
| two-tone IIP3 on transistors, dBm | -6.31 | -7.12 | -7.44 | -6.66 | -7.05 | -7.11 | -6.88 |
| IM3 slope on transistors, dB/dB (2.7 to 3.3) | 2.98 | 3.04 | 3.00 | 2.97 | 3.02 | 3.04 | 3.01 |
| input P1dB on transistors, dBm | -15.55 | -17.00 | -16.76 | -15.75 | -16.78 | -16.96 | -16.41 |
| core transconductance, mS (at least 9.8; 11.7 with low loads) | 12.49 | 10.97 | 11.93 | 13.72 | 12.58 | 10.79 | 12.43 |

The transistors' figures are benches twotone's and compression's decks as bench model runs them at each
corner; bench twotone run alone on the extracted blocks at tt has its own record,
`doc/records/iip3_extracted.md` (`make iip3-extracted`). The bench runs each tone level three times with
the tones' phases turned by 120 degrees, and once with the tones off, so that the IF buffer's slow
settling cancels out of the products (design notes, note 41). Against run P, where the bias, loads and
buffer were schematic, no figure of these tables moves by more than 0.07 dB but the LO leakage's worst
sample (59.64 dB in run P), whose 30 samples are other mismatch draws on the drawn blocks (design notes,
note 78).

## 5. Linearity

Every corner's two-tone IIP3 lies between -6.3 and -7.4 dBm, at least 0.5 dB above the specification's
-8 dBm, with the gain between 10.5 and 12.7 dB (section 4). Three things set it: the pair's cubic, which
the degeneration (36.7 ohm, gm Rdeg / 2 of about 0.35) holds down; the quad's commutation of a signal
current that is large against the switches' 0.42 to 0.58 mA a pair, which the loads' DC drop sets at a
given gain; and, at the hot 1.08 V corners, the on switch's headroom at the LO peaks, about 1.2 dB of IIP3
for each 10 % of tail current (design notes, note 45). The worst intercept plus the least gain over the
seven corners is 3.05 dB in run L (-7.44 dBm at ss_cold, 10.49 dB at ff_hot_bcs), against the 2.0 dB
that the specification's -8 dBm and 10 dB need together; it was 1.27 dB before the revision after the
corners. The levers that brought it, in the design notes'
order (section 6 of the notes; E exploration runs, S this sign-off):

| step | least gain, dB | worst IIP3, dBm | frontier, dB |
|---|---|---|---|
| before the revision (its sign-off run) | 10.31 ff_hot_bcs | -9.04 ss_cold | 1.27 |
| tails at their knee, 20 % longer loads, fixed 50 uA (E) | 11.84 ff_hot_bcs | -11.02 ff_hot_wcs | 0.82 |
| and the tail current following 1/R_rppd, clamped (E) | 12.06 ff_hot_bcs | -9.05 ss_cold | 3.02 |
| and degeneration from 11.4 to 36.7 ohm (S) | 10.54 ff_hot_bcs | -7.49 ss_cold | 3.05 |

The transistors' input 1 dB point is -15.6 to -17.0 dBm, the model's -16.5 to -18.4 dBm (the model clips
at the switch current and compresses earlier at tt and the cold corners, section 10). At ss_cold the IIP3
moves by 0.2 dB over -7 to +14 % of tail current (-7.63 to -7.40 dBm, E): the clamp that holds the cold
corners under the trial's current costs 0.07 dB there.

## 6. Operating point

The bias (`cells/trabim_bias.spice`) makes the tail reference I_R = min(I_cl, I_head) from the 50 uA at
IREF. I_cl is a Vgs difference across an rppd resistor; I_head is the current that a servo sets so that
a replica of the loads, carrying one tail unit's copy, drops 0.8 (VDD - S), S the replica of the quad's
source level. Both follow 1/R_rppd, so the loads' drop holds over the resistor corner: 0.36 to 0.42 V at
crossing over the seven corners (0.30 to 0.39 V before the revision). The servo binds at the hot 1.08 V
corners, the clamp at tt and the cold ones. The figures are bench `oppoint`'s at crossing (both LO
phases at VLO), from run L:

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rlow | ff_hot_wcs | ff_hot_bcs |
|---|---|---|---|---|---|---|---|
| I_R, uA | 50.0 | 44.3 | 40.1 | 50.7 | 53.1 | 44.4 | 53.2 |
| I_R over 50 uA x 260 / rsh_rppd | 1.00 | 0.98 | 0.88 | 0.91 | 0.96 | 0.98 | 0.96 |
| binding limb | clamp | servo | clamp | clamp | servo | servo | servo |
| tail current from 30 I_R, % | +0.2 | +0.3 | -2.3 | -0.0 | +0.3 | +2.2 | +2.2 |
| tail Vds less its Vdsat, mV | +5 | -0 | +3 | +11 | -3 | +7 | +4 |
| bleed share b_eff | 0.644 | 0.637 | 0.636 | 0.651 | 0.637 | 0.643 | 0.643 |
| loads' drop, V | 0.418 | 0.420 | 0.364 | 0.372 | 0.414 | 0.421 | 0.415 |
| on switch's Vds less Vdsat at the LO peak, mV | 243 | 95 | 244 | 452 | 91 | 74 | 89 |

The stack at ss_hot, from the ground up: tail 0.159 V, pair at the lowest X 0.192 V, X ripple over an LO
cycle 0.027 V, on switch at the highest X 0.282 V, loads 0.420 V, in all 1.08 V. Every bias device held
saturated keeps at least 9 mV over PSP's vdss (MN5 at ss_hot_rlow); the replicas at the tail's knee and
the diodes stand apart (design notes 47 and 48). The bias starts from a supply ramp and from zero and off
states within 3e-4 % at 20 us (bench startup); the servo's phase margin is 83 to 101 degrees (bench
servo), the older bias loop's return ratio at most 0.071 (bench startup). Supply power at tt is 5.61 mW,
the reference included.

## 7. Power-down and wake-up

PD high turns every current of the mixer off. In the bias a PMOS clamps IREF to VDD, so that the
reference's mirror sees no voltage across it and gives no current, the NMOS gate lines (tails, sinks,
replicas, the pair's and the switches' bias) are pulled to VSS and the PMOS ones (bleed, its cascode, the
clamp's and the feeder's mirrors) to VDD; the IF buffer's gates go to VSS with their bias resistors'
supply opened, so that no follower leaks through its sink. When PD falls, a pulse of 0.5 to 1.4 us made
from PD's edge by an rhigh RC closes switches across the gate-bias resistors (VRF, the pair's gates, the
buffer's gates) and across the tail reference's level shift, and ties the cascode line GB to VBN, so the
bias and the coupling caps settle while the pulse lasts; the switches are open in operation and are in
every bench. The off current is read with RF and LO at rest (their pins are AC-coupled). The figures
at every corner are from run L (section 4), benches powerdown and wakeup:

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rlow | ff_hot_wcs | ff_hot_bcs |
|---|---|---|---|---|---|---|---|
| supply current with PD high, reference included, uA (at most 1 at tt, 10 hot) | 0.054 | 0.131 | 0.0005 | 0.021 | 0.132 | 1.90 | 1.94 |
| PD threshold, V (supply current at half, PD swept up) | 0.622 | 0.557 | 0.548 | 0.683 | 0.557 | 0.567 | 0.567 |
| farthest gate line from its off rail with PD high, mV (at most 20) | 0.3 | 0.7 | 8.4 | 3.5 | 0.7 | 3.4 | 3.4 |
| power-down entry, PD rising to under 10 uA, ns | 96 | 146 | 106 | 65 | 146 | 131 | 108 |
| wake pulse, PD falling to WK through 0.5 V, us | 0.89 | 1.07 | 1.42 | 0.70 | 0.65 | 1.06 | 0.53 |
| conversion gain 2 us after PD falls, dB | 12.133 | 11.167 | 12.739 | 12.643 | 10.996 | 10.824 | 10.493 |
| the same less the settled mixer's, dB (at most 0.5) | 0.004 | 0.015 | 0.026 | 0.001 | 0.000 | 0.020 | 0.001 |

The gain is read in one 50 ns window at 2 us after PD falls, RF and LO starting 5 ns before it, against
bench conversion's measure of the settled mixer in the same deck. From the power-down state the tail
current at 10 us is within 0.0004 % of its operating point, and PD held high twice for 5 us leaves it
within 0.0004 % and every bias node within 0.005 mV (rows pd_startup and pd_toggle): the loops' rows,
read at the operating point, hold after power-down. The timing an integrator needs:

| event | time |
|---|---|
| PD rises: supply current under 10 uA | at most 146 ns |
| PD falls: conversion gain within 0.5 dB of its settled value | 2 us (read there: within 0.026 dB) |
| PD held high before it falls again | 5 us as tested; a shorter power-down charges the pulse's delay only in part and shortens the pulse (not measured) |
| VDD rises with PD low | no wake pulse: the bias starts by its start-up paths, within 1 % 0.5 us after a 5 us supply ramp ends and 3.4 us after a start from zero with VDD up, at tt (bench startup, run L); hold PD high while VDD rises and release it to wake within 2 us |

## 8. Noise figure

The noise figure is an estimate, not a measurement of a noisy transient: bench `noise` runs .noise on the
RF side at 2.44 GHz and on the loads and buffer at 20 MHz, with the switches held at crossing and fully
steered, and weights the two states by the LO's wave. It reads 6.40 dB (ff_cold) to 8.71 dB (ff_hot_wcs)
double-sideband, against the specification's stretch bound of 12 dB (run L); at tt it is 1.2 dB
above the design before the revision after the corners, which had 11.4 ohm of degeneration where this one
has 36.7.

## 9. Curves

The compression curve of the model at every corner, from `make model-sweeps` (parameters from block
benches on the extracted core, `doc/records/model_sweeps.md`):

![compression](plot_compression.png)

The model's gain against the LO amplitude at the pins, 0.2 to 0.6 V peak a side, from the same run; the
specification's LO is 0.4 V:

![gain against LO amplitude](plot_lo_amplitude.png)

The bleed sweep at ss_hot, 1.08 V, from `make bleed-sweep` (schematic core, the model fed from block
benches at each bleed; `doc/records/bleed_sweep.md`): gain, IIP3, and the on switch's margin over Vdsat at
the LO peak:

![bleed sweep](plot_bleed.png)

The plots are drawn by `doc/plots.py` (`make plots`) from the records' CSV files.

## 10. The model

`model/trabim_model.sv` is real-number SystemVerilog stepped at 1 ps, for chip simulations; it runs under
Icarus Verilog and Verilator, and `make model-test` runs its self-checking bench under both. In the order
of the signal: v_g = k_in v_rf; i = a1 v_g + a3 v_g^3, clipped per side at the switch current (1 - b)
I_D; commutation by the LO's sign with the switching factor c(A_LO), which holds the X-node pole; the load
rl || cl per side; the limit x/(1 + |x/V_lim|^p)^(1/p); the buffer a_buf; the supply current i_dd. Its
parameters come from bench `model` at each corner (`model_params.txt` in its run folder): a3 from the
transistors' two-tone run, the DC fit printed beside it; c from the core's IF current in the running
mixer; V_lim and p fitted to the transistors' compression with a3 and the clip active. In run L the fit
leaves V_lim at its bound at five corners, where a3 and the clip alone compress the model, and sets it at
0.54 V (ss_hot) and 0.64 V (ff_hot_wcs); the model's P1dB lies within 0.1 dB of the transistors' at the
four hot corners and 1.4 to 1.9 dB under them at tt and the cold ones (design notes, note 37). The model's conversion ran 400 to 600 times faster than the transistors' (bench model at tt
before the revision, run_time_ratio 0.0024 and 0.0017 in two runs; the ratio moves with the machine's
load).

## 11. Layout

Each block is drawn by one short KLayout script in `layout/` (`make layout` draws and extracts all four)
and signed off alone by its configuration of kind analog: the kit's DRC, LVS, Magic's extraction with
capacitance only, the project's count of the latch-up tie rule LU.b and of the wide-metal spacing rules,
and one row on the block alone at the seven corners. The table gives each block's figures from run L
(`make test` runs `signoff run signoff/CELL.toml` for each).

| block | size, um | area, um2 | wiring simulated (Magic's), fF | DRC markers | LVS | LU.b, wide spacing | own row | limits | tt | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| trabim_core | 151 x 93 | 14,108 | 763 (778) | 0 | matched | 0, 0 | transconductance, mS | 9.8; 11.7 low loads | 12.49 | 10.79 ff_hot_wcs |
| trabim_load | 52.1 x 30.2 | 1,575 | 28 (54) | 0 | matched | 0, 0 | differential resistance over two kit rppd | 0.98 to 1.02 | 1.000 | 1.000 |
| trabim_ifbuf | 154 x 115.9 | 17,849 | 302 (322) | 0 | open (tool), stand-in matched | 0, 0 | gain into the IF load | at least 0.9 | 0.922 | 0.912 ff_hot_bcs |
| trabim_bias | 141.8 x 97.8 | 13,865 | 1,553 (1,642) | 0 | matched | 0, 0 | I_R over 50 uA x 260 / rsh_rppd | 0.85 to 1.05 | 1.000 | 0.883 ss_cold |

The simulated wiring is Magic's less its capacitors under 0.1 fF and each resistor body's floating net
with its capacitors, nearly all to VSS (design notes, notes 77 and 81). The loads' row reads 1.000 because
the extracted netlist holds each load's two fingers as one device of their summed width and no wiring
resistance; a load drawn a finger short stops at LVS first (the planted fault load_finger). signoff's LVS
stops on the kit's isolbox in the buffer's schematic; the buffer's extraction, which Magic and netgen
match against the schematic less its four isolboxes, stands in (`signoff/pending`, a tool item). Each
block's layout follows.

The core: the RF coupling caps left and right, the tails in two matched rows under Rdeg, the pair in one
interdigitated row with dummies, the quad in two common-centroid rows (ABBA over BAAB), the LO coupling
caps and their rhigh beside it, the bleed sources and their cascodes in one n-well at the top.

![trabim_core layout](trabim_core_layout.png)

The loads: two rppd fingers of 2 um a load, D A B D [C_IF] D B A D about the mixer's axis, with kit
rppd dummies on VSS at both ends of each half.

![trabim_load layout](trabim_load_layout.png)

The IF buffer: mirrored about its axis; each follower and the device that feeds its drain in isolation
boxes of their own, the sinks interleaved in one row (ABBAABBA), the coupling caps and gate-bias rhigh
below, IFP's and IFN's tracks each beside a VSS track, so that both outputs see the same wiring.

![trabim_ifbuf layout](trabim_ifbuf_layout.png)

The bias: five device rows with tie strips and wiring channels; the VBN mirror's eleven units in one row
symmetric about its centre with dummies, the vq mirror in two-finger units symmetric about MPW, the
clamp's PMOS pair and the servo's OTA pair in ABBA units, the resistors as segment chains, the MIM
decoupling caps over the rows.

![trabim_bias layout](trabim_bias_layout.png)

## 12. Known limitations

- The quad-source node carries 381 to 396 fF after extraction (plan: 150 fF), its pole 5.5 to 6.3 GHz;
  half of its wiring would buy about 0.2 dB of gain at the least-gain corner (design notes, note 51).
- The bias's PMOS side has thin room at ss_hot_rlow (85 C, 1.08 V, low resistors): the bleed sources
  and the VBPC sink share 27 mV over PSP's vdss (+17 and +9 mV, MP1 and MN5).
- The tail current follows the reference within -2.3 to +2.2 %, and at the cold corners the clamp runs
  9 to 12 % under 50 uA x 260 / rsh_rppd (section 6).
- The blocks are signed off alone, and the mixer's benches join their extracted netlists through the
  top's schematic wiring: the wiring between the blocks, and their coupling to one another, are not in
  the figures.
- The IF buffer's LVS runs outside signoff (section 11).
- The wake pulse is an rhigh RC, 0.53 to 1.42 us over the corners (section 7).
- The model's P1dB is pessimistic by up to 1.9 dB at the cold corners (section 10).
