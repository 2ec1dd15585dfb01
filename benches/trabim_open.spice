* trabim_open: the Trabim top for block benches, with the LO gate-bias ends VLOP/VLON and the inner bias
* nets brought out, so a bench can hold the switches steered or at crossing by offsetting VLOP/VLON from
* VLO (review finding DR1). Instance for instance the same as cells/trabim.spice, where VLOP and VLON are
* both tied to VLO. Not a product cell: it lives with the benches.
.subckt trabim_open VDD VSS IREF PD RFP RFN LOP LON IFP IFN VLOP VLON VLO VBN VRF VBP VBPC GP GN XP XN OP ON
xbias VDD VSS IREF PD VBN VBNC VBP VBPC VRF VLO GP GN WKB PDI trabim_bias
xcore OP ON XP XN GP GN GLP GLN RFP RFN LOP LON VLOP VLON VBN VRF VBP VBPC VDD VSS trabim_core
xload OP ON VDD VSS trabim_load
xbuf OP ON IFP IFN VBN PDI WKB VDD VSS trabim_ifbuf
.ends trabim_open
