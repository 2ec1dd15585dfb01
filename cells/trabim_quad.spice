* trabim_quad: the LO switching quad of Trabim.
* Four NMOS switches commutate the transconductor's current (less the bleed) between OP and ON. The LO
* comes in AC-coupled by cap_cmim; rhigh resistors bias each LO phase's gates from VLOP/VLON (tied to VLO
* in the top; a block bench offsets them to hold the switches steered). The coupling capacitor is about
* the size of the gate load, so the 0.4 V peak per side at the pins becomes about 0.2 V peak at the gates:
* X then rises only about 0.14 V at the LO peaks and the on switch stays saturated (review finding DR4).
.subckt trabim_quad OP ON XP XN LOP LON VLOP VLON VSS
* LO coupling: 11 x 11 um = 180 fF, about 1.3 times one phase's gate net (two switch gates of about
* 60 fF and 15 fF of wire): about 0.25 V of the 0.4 V peak at the pins reaches the gates. Its bottom
* plate (MINUS) is on the pin side, so its substrate capacitance loads the LO driver, not the gate.
xclp GLP LOP cap_cmim w=11u l=11u
xcln GLN LON cap_cmim w=11u l=11u
* Gate bias: rhigh 0.5 um x 7 um, about 19 kohm: with about 300 fF on the gate net the high-pass corner
* is near 30 MHz, far below the 2.42 GHz LO.
xrlp GLP VLOP VSS rhigh w=0.5u l=7u
xrln GLN VLON VSS rhigh w=0.5u l=7u
* Switches: 0.6 mA a pair after bleeding; 16 fingers of 3 um at minimum length (12.5 uA/um, moderate
* inversion): X's conductance (14 mS at crossing) against the pair's output conductance sets how much
* of the signal current reaches the loads, and the low density keeps Vdsat small for the 1.08 V corners;
* 36 um gave 0.23 dB more gain than 24 um at tt, 48 um 0.07 dB more than 36 um at tt and 0.2 dB at
* ss_hot, with the X-node pole near 7.6 GHz.
* Four separate instances, matched for LO rejection.
* LO+ phase (gate net GLP): XP to OP and XN to ON.
xm1 OP GLP XP VSS sg13_lv_nmos w=48u l=0.13u ng=16
xm4 ON GLP XN VSS sg13_lv_nmos w=48u l=0.13u ng=16
* LO- phase (gate net GLN): XP to ON and XN to OP.
xm2 ON GLN XP VSS sg13_lv_nmos w=48u l=0.13u ng=16
xm3 OP GLN XN VSS sg13_lv_nmos w=48u l=0.13u ng=16
* Estimated wiring of the LO gate nets until the core is drawn (the plan's 15 fF each).
xcwlp GLP VSS cparasitic c=15f
xcwln GLN VSS cparasitic c=15f
.ends trabim_quad
