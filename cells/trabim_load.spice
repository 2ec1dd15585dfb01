* trabim_load: the mixer's loads. An rppd resistor from each load node to VDD carries the switches' 0.6 mA
* (after bleeding), and a cap_cmim across OP/ON sets the IF pole near 160 MHz, so the LO and its
* harmonics at the load are about 20 dB down before balance acts. VSS is the substrate under the
* resistors (their third terminal).
.subckt trabim_load OP ON VDD VSS
* Loads: rppd 4 um x 9.8 um, about 650 ohm with its heads: 0.39 V drop at 0.6 mA (OP near 0.82 V at
* tt, 0.66 V at ss_hot with +10% resistors, where the on switch is at the edge of saturation with X
* near 0.47 V); sets the gain with gm_eff (CG about (2/pi) gm_eff RL A_buf). 700 ohm gave 0.4 dB more
* at tt but put the switches in triode at ss_hot. 4 um wide for matching, the heads under 3% of it.
xrlp VDD OP VSS rppd w=4u l=9.8u
xrln VDD ON VSS rppd w=4u l=9.8u
* IF pole: 22 x 22 um = 0.73 pF across the loads, each side sees 1.45 pF: pole 1/(2 pi 650 1.55p), near
* 160 MHz with the buffer's input and wiring; 0.08 dB at 20 MHz, about 24 dB at 2.42 GHz.
xcif OP ON cap_cmim w=22u l=22u
.ends trabim_load
