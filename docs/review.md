# Trabim review table

The project's own record of the plan's design review (the architecture's review, findings DR1 to DR10)
and of the second review of the plan (three cases), each with the run that shows it handled or the part
that will carry it. Figures are from the sign-off run `make test` (signoff run signoff/trabim.toml,
build/signoff/trabim/spec/values.csv) on the schematic netlists at the five corners tt, ss_hot, ss_cold,
ff_cold and the project's ss_hot_rlow; the review rows named below are stretch rows of
signoff/trabim.toml, which print and gate nothing, with the plan's design targets as bounds. Nothing here
is extracted yet: the core is not drawn.

## The plan's design review

| finding | run | figures | state |
|---|---|---|---|
| DR1 switches held steered | bench gm: VLOP/VLON offset by +-0.3 V; rows dr1_steered_a1, dr1_sign_flip | a1 13.0 to 15.1 mS at every corner; swapping VLOP and VLON gives -0.997 a1 | handled |
| DR2 X-node pole in budget and model | bench oppoint: admittance of X at 2.44 GHz at crossing; rows dr2_x_pole, dr2_x_cap; bench conversion reads the gain through the real X nodes | pole 7.45 to 8.50 GHz (target at least 7, met); C_X 296 to 318 fF with the estimated 20 fF of wiring, against the 150 fF target | open: C_X is twice the target (pair drains about 100 fF, 48 um switches); the drawn core's extraction and the model's c (which must carry the pole) are to come |
| DR3 starvation and the fit range of a3 | bench gm: odd fit within +-25 mV, switch current per side; rows dr3_a3, dr3_switch_current, dr3_iip3_dc | a3 -0.076 to -0.109 A/V^3; 0.607 to 0.617 mA per side; DC-fit IIP3 -4.4 to -5.0 dBm | partly: the model's clip at the switch current and its P1dB against a transistor compression sweep are not built (signoff/pending: model) |
| DR4 switches in triode at the LO peaks | bench oppoint: X over one LO cycle, the on switch at the measured gate swing; rows dr4_x_min, dr4_x_max, dr4_switch_margin | gate swing about 0.25 V peak; X 0.379 to 0.474 V (at least 0.32, met; at most 0.44, missed at tt 0.460, ss_hot 0.474, ss_cold 0.474); switch Vds - Vdsat +174 mV at tt, +21 mV at ss_cold, -26 mV at ss_hot | open at the 1.08 V corners: next issue (corners) |
| DR5 output swing at ss_cold | bench conversion at ss_cold | gain 12.6 dB at ss_cold (plan 11 to 14.5) | open: V_lim from the model bench and a transistor compression sweep at ss_cold are not built (model, datasheet) |
| DR6 tail error on the switches | bench oppoint at crossing; rows dr6_b_eff, dr6_switch_current, dr6_tail_margin | b_eff 0.612 to 0.617; switch pair 0.565 to 0.579 mA; tail Vds - Vdsat 91 mV ss_cold, 43 ss_hot, 35 tt, 31 ff_cold, -27 ss_hot_rlow | open: b_eff is 2% high and the tail margin under the plan's 50 mV at four corners |
| DR7 no stacked PMOS cascode diode | trabim_bias uses wide-swing mirrors only; bench oppoint prints every bias device's Vds - Vdsat; row dr7_bias_margin | least margin -22 mV tt and +11 ff_cold (MN2, the reference cascode's pair finger), -46 ss_cold and -63 ss_hot (MN4c, the cascode over the PMOS reference's feeder, in triode where VBP is low), -16 ss_hot_rlow (MN3) | open: next issue (corners) |
| DR8 limiter with no cubic term | the model's self-test (IIP3 above +10 dBm with a3 = 0) and the extracted two-tone IIP3 at typical | - | not built: model and drawn core (signoff/pending: model, iip3_two_tone_extracted) |
| DR9 faults that can do their job | [[fault]] lo_phase_swap in signoff/trabim.toml (fails spec:conversion_gain) | caught in the faults check of the run | partly: the bleed fault needs the model and the layout fault the drawn core (signoff/pending) |
| DR10 core row at ss_hot, noise frequencies | bench gm: the core's transconductance biased by trabim_bias, row dr10_core_gm; bench noise: RF side at 2.44 GHz, loads and buffer at 20 MHz, each share printed, the figure printed as an estimate; row dr10_nf_rf_side | core 13.0 (ss_hot) to 15.1 mS (at least 13, met, 0.01 mS to spare at ss_hot); DSB noise figure estimate 5.4 to 7.3 dB, RF side alone 4.7 to 6.3 dB | handled; the core row moves to signoff/trabim_core.toml with the drawn core |

## Second review of the plan

| case | run | figures | state |
|---|---|---|---|
| 1 the DC bench for a3 cannot see X-node distortion | bench twotone: two tones at -30 dBm, 2.44 and 2.46 GHz, IM3 at 60 MHz with the LO running, on transistors at every corner; row review2_iip3_two_tone | two-tone IIP3 -7.4 dBm tt, -10.8 ss_hot, -11.9 ss_cold, -7.8 ff_cold, -6.8 ss_hot_rlow, against -4.4 to -5.0 dBm from the DC fit | held for the plan: still open and listed; the model (not built) must take a3 from this run, and the transistors miss -8 dBm at ss_hot and ss_cold |
| 2 the lowest gain is at 85 C with low resistors | project corner ss_hot_rlow in signoff/trabim.toml (85 C, 1.08 V, resistors bcs, capacitors wcs), every row held there | 9.99 dB before the fix, 10.15 dB after it (ss_hot 10.35 dB) | held for the plan: fixed; the suggested 11.5 dB design target at ss_hot is not reached |
| 3 the limiter fitted to the whole curve counts compression twice | - | - | not built yet: the model; its rule (V_lim and p fitted with a3 and the current clip active, p at least 4) is in signoff/pending under model |
