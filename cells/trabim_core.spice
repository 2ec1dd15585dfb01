* trabim_core: transconductor, bleed sources and switching quad, the unit of Trabim that is drawn,
* extracted and listed as one cell. Its ports are the union of the three blocks' ports; XP/XN, GP/GN and
* OP/ON are ports so that probes reach them in schematic and extracted netlists alike.
.include trabim_gm.spice
.include trabim_bleed.spice
.include trabim_quad.spice
.subckt trabim_core OP ON XP XN GP GN RFP RFN LOP LON VLOP VLON VBN VRF VBP VBPC VDD VSS
xgm XP XN RFP RFN GP GN VBN VRF VSS trabim_gm
xbl XP XN VBP VBPC VDD trabim_bleed
xqd OP ON XP XN LOP LON VLOP VLON VSS trabim_quad
.ends trabim_core
