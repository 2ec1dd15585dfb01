* trabim_gm: the RF transconductor of Trabim.
* An NMOS differential pair, one single-device NMOS tail a side (no stacked tail: the pair's sources sit
* near 0.19 V), and an rppd degeneration resistor between the two sources. The RF enters through cap_cmim
* coupling capacitors; rhigh resistors hold the gates at VRF from trabim_bias. GP/GN are the gates (ports,
* so one probe name reaches schematic and extracted netlists); XP/XN are the drains, the quad's sources.
.subckt trabim_gm XP XN RFP RFN GP GN VBN VRF VSS
* Input coupling: 42 x 42 um = 2.6 pF, about 14 times the pair's 184 fF gate load at 2.44 GHz, so under
* 0.6 dB of the RF is lost to the divider; its bottom plate (MINUS) is on the source side, so its
* substrate capacitance loads the 50 ohm source and not the gate.
xcinp GP RFP cap_cmim w=42u l=42u
xcinn GN RFN cap_cmim w=42u l=42u
* Gate bias: rhigh 0.5 um x 20 um, about 54 kohm; 540 times the 100 ohm source, so it costs no gain and
* adds about 0.01 dB of noise; with 2.6 pF the high-pass corner is near 1 MHz, far below 2.44 GHz.
xrbp GP VRF VSS rhigh w=0.5u l=20u
xrbn GN VRF VSS rhigh w=0.5u l=20u
* Input pair: 1.5 mA each at gm/ID about 13 /V (moderate inversion), gm about 19.8 mS at tt; 30 fingers of
* 5 um at minimum length for the least gate and drain capacitance at this gm (drain about 94 fF, the largest
* part of C_X). Separate instances: their mismatch is the pair's offset.
xm1 XP GP SP VSS sg13_lv_nmos w=150u l=0.13u ng=30
xm2 XN GN SN VSS sg13_lv_nmos w=150u l=0.13u ng=30
* Tails: one device a side (headroom), 60 fingers of the bias's 10 um x 0.5 um mirror unit (25 uA each),
* so 1.5 mA; L = 0.5 um for output resistance and matching at a Vds of only about 0.19 V, where it sits
* about 50 mV above Vdsat in weak-to-moderate inversion. Separate instances: a tail mismatch is commutated
* by the LO into LO feedthrough.
xmt1 SP VBN VSS VSS sg13_lv_nmos w=600u l=0.5u ng=60
xmt2 SN VBN VSS VSS sg13_lv_nmos w=600u l=0.5u ng=60
* Degeneration: rppd 10 um x 0.5 um, about 20 ohm with its two heads, so gm*Rdeg/2 is about 0.2, below
* the plan's 0.3 to 0.5: with the pair's output conductance against the switches (about -1.5 dB) and the
* buffer (-1.9 dB) the gain needs it (+0.9 dB against 0.32, and ss_hot with low resistors reaches 10 dB
* only so); the transconductor's IIP3 from its DC fit stays near -4.7 dBm at tt. 10 um wide so the
* heads (7 ohm) stay a small share.
xrdeg SP SN VSS rppd w=10u l=0.5u
.ends trabim_gm
