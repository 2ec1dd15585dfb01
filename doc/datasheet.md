# Trabim datasheet

2.4 GHz current-bleeding double-balanced Gilbert-cell downconversion mixer, IHP SG13G2, sg13_lv MOS,
1.2 V.

## 1. Description

Trabim converts a 2.44 GHz RF signal from the receiver's LNA to a 20 MHz low IF with a 2.42 GHz LO. A
degenerated NMOS pair drives a four-switch quad; cascoded PMOS bleed sources inject 65 % of the pair's
current into the quad's source nodes, so the switches and the rppd loads carry only 35 % of it, which
leaves room for the load's drop at 1.08 V and eases commutation. Source followers buffer the IF into its
load. A 50 uA reference biases every block through one self-biased reference with a start-up branch.
There is no trim.

The blocks, one subcircuit a file in `cells/`, are shown below; the transconductor, bleed sources and quad
(trabim_core, with their coupling caps and bias resistors) are drawn by `layout/trabim_core.py`, DRC and
LVS clean, and every figure of section 4 comes from the extracted core.

```
 IREF -> trabim_bias -> VBN VBNC VBP VBPC VRF VLO
 LOP,LON -> trabim_quad (LO coupling, rhigh bias, 4 switches)     -> OP,ON -> trabim_load (rppd, C_IF)
 RFP,RFN -> trabim_gm (RF coupling, pair, tails, Rdeg) -> XP,XN <- trabim_bleed (cascoded PMOS)
 OP,ON -> trabim_ifbuf (coupled NMOS followers, sinks) -> IFP,IFN
```

The drawn core is 151 x 91 um (13,700 um2), with 767 fF of extracted wiring:

![trabim_core layout](trabim_core_layout.png)

## 2. Pins

The top cell `trabim` (`cells/trabim.spice`) has nine pins, listed here with their conditions.

| pin | kind | condition |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; VSS is the substrate |
| IREF | current in | 50 uA from a reference tied to VDD, into an NMOS diode |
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

The table gives each row of the specification at each corner, from the sign-off run `make test`
(`signoff run signoff/trabim.toml`, build/signoff/trabim/spec/values.csv), with the core extracted from
its layout and the bias, loads and buffer as schematic. "Model" marks the rows that the specification
takes from the real-number model, whose parameters the bench `model` measures at the same corner;
"extracted" marks the rows on the transistors.

| row | limit | source | tt | ss_hot | ss_cold | ff_cold | ss_hot_rlow | ff_hot_wcs | ff_hot_bcs | state |
|---|---|---|---|---|---|---|---|---|---|---|
| conversion gain, dB | 10 to 17 | extracted | 12.39 | 11.95 | 14.13 | 12.72 | 10.84 | 11.67 | 10.31 | met |
| IIP3, dBm | at least -8 | model | -7.91 | -8.67 | -9.06 | -8.30 | -7.87 | -8.37 | -7.64 | short at four corners |
| input P1dB, dBm | at least -20 | model | -18.58 | -18.26 | -19.35 | -19.28 | -18.11 | -18.05 | -17.86 | met |
| model's gain less the transistors', dB | at most 1 | model | 0.002 | 0.002 | 0.002 | 0.004 | 0.001 | 0.001 | 0.002 | met |
| LO at the IF load under the LO at the pins, worst of 30 samples, dB | at least 35 | extracted | 60.45 | - | - | - | - | - | - | met |
| supply power, reference included, mW | at most 9 | extracted | 5.42 | - | - | - | - | - | - | met |
| DSB noise figure, an estimate, dB | at most 12 (stretch) | extracted | 6.25 | 6.97 | 4.99 | 5.38 | 7.02 | 7.18 | 7.41 | met, as an estimate |

The transistors' own figures stand beside the model's in the same run, for the rows that the model
carries:

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rlow | ff_hot_wcs | ff_hot_bcs |
|---|---|---|---|---|---|---|---|
| two-tone IIP3 on transistors, dBm | -7.89 | -8.65 | -9.04 | -8.27 | -7.86 | -8.36 | -7.62 |
| IM3 slope on transistors, dB/dB (2.7 to 3.3) | 2.97 | 3.00 | 3.00 | 2.97 | 2.97 | 3.00 | 2.97 |
| input P1dB on transistors, dBm | -17.10 | -18.15 | -18.47 | -17.48 | -17.11 | -17.84 | -16.82 |
| core transconductance, mS (at least 13.6) | 15.10 | 14.20 | 16.67 | 16.39 | 14.37 | 13.91 | 14.07 |

The two-tone IIP3 on the extracted core at tt also has its own record, `doc/records/iip3_extracted.md`
(`make iip3-extracted`): -7.89 dBm, slope 2.97 dB/dB. The bench runs each tone level three times with
the tones' phases turned by 120 degrees, and once with the tones off, so that the IF buffer's slow
settling cancels out of the products (design notes, note 41); a single run from a 5 ns start read -7.67
dBm at tt and -9.05 at ff_hot_bcs.

## 5. Noise figure

The noise figure is an estimate, not a measurement of a noisy transient: bench `noise` runs .noise on the
RF side at 2.44 GHz and on the loads and buffer at 20 MHz, with the switches held at crossing and fully
steered, and weights the two states by the LO's wave. It reads 4.99 dB (ss_cold) to 7.41 dB (ff_hot_bcs)
double-sideband, against the specification's stretch bound of 12 dB (run `make test`).

## 6. Curves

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

## 7. The model

`model/trabim_model.sv` is real-number SystemVerilog stepped at 1 ps, for chip simulations; it runs under
Icarus Verilog and Verilator, and `make model-test` runs its self-checking bench under both. In the order
of the signal: v_g = k_in v_rf; i = a1 v_g + a3 v_g^3, clipped per side at the switch current (1 - b)
I_D; commutation by the LO's sign with the switching factor c(A_LO), which holds the X-node pole; the load
rl || cl per side; the limit x/(1 + |x/V_lim|^p)^(1/p); the buffer a_buf; the supply current i_dd. Its
parameters come from bench `model` at each corner (`model_params.txt` in its run folder): a3 from the
transistors' two-tone run, the DC fit printed beside it; c from the core's IF current in the running
mixer; V_lim and p fitted to the transistors' compression with a3 and the clip active. At every corner the
fit leaves V_lim at its bound: a3 and the clip alone compress the model before the transistors, so the
model's P1dB is 0.1 to 1.8 dB under the transistors' (design notes, note 37). The model's conversion runs
400 to 600 times faster than the transistors' (bench model at tt, run_time_ratio 0.0024 and 0.0017 in
two runs; the ratio moves with the machine's load).

## 8. Known limitations

- The IIP3 is short of -8 dBm at four corners: ss_cold (-9.06 dBm from the model, -9.04 on transistors),
  ss_hot (-8.67, -8.65), ff_hot_wcs (-8.37, -8.36) and ff_cold (-8.30, -8.27); the cold corners have the
  largest a3 and gain, the hot ones high-resistance loads at 1.08 V. A trade common to all corners meets
  the 10 dB gain floor at ff_hot_bcs first; a fourth attempt reached -8.33 dBm at ss_cold at the
  floor (design notes 26, 31, 41 and 42). It stands on `signoff/pending`.
- The quad-source node carries 385 to 412 fF after extraction (plan: 150 fF), its pole 6.5 to 7.6 GHz.
- At the fast, hot, 1.08 V corners the bias reference's cascode MN2 is 57 mV into triode; the tail
  current holds (bench startup).
- Only the core is drawn: the bias, loads and buffer are simulated as schematic, and their wiring is not
  in the figures.
- The model's P1dB is pessimistic by 0.1 to 1.8 dB (section 7).
