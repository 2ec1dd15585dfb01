* trabim: the Trabim mixer IP, top level. A current-bleeding double-balanced Gilbert-cell
* downconversion mixer: RF 2.44 GHz in (RFP/RFN), LO 2.42 GHz in (LOP/LON), 20 MHz IF out (IFP/IFN).
* Bias from a 50 uA reference into IREF. PD, a CMOS input, high = off: the bias clamps IREF to VDD and
* turns every current off; after PD falls a wake pulse inside the bias (WKB to the buffer) bypasses the
* gate-bias resistors, and PDI (PD restored) holds the buffer off. The core's probes GP, GN, GLP, GLN, XP,
* XN, OP, ON are named nets here, so one probe name, v(xdut.op), reaches schematic and extracted netlists
* alike. Not a listed cell: benches .include it, and signoff puts the listed leaf cells (bias, core, load,
* buffer) in place.
.include trabim_bias.spice
.include trabim_core.spice
.include trabim_load.spice
.include trabim_ifbuf.spice
.subckt trabim VDD VSS IREF PD RFP RFN LOP LON IFP IFN
xbias VDD VSS IREF PD VBN VBNC VBP VBPC VRF VLO GP GN WKB PDI trabim_bias
* Both LO phases' gate-bias ends (VLOP, VLON) are tied to VLO here; only block benches offset them.
xcore OP ON XP XN GP GN GLP GLN RFP RFN LOP LON VLO VLO VBN VRF VBP VBPC VDD VSS trabim_core
xload OP ON VDD VSS trabim_load
xbuf OP ON IFP IFN VBN PDI WKB VDD VSS trabim_ifbuf
.ends trabim
