*******************************************************************************
* trabim_core.spice   transconductor, bleed sources and quad: the drawn unit
*******************************************************************************
* Drawn by layout/trabim_core.py, extracted and listed as one cell. Ports: the
* union of the three blocks' ports; XP/XN, GP/GN, GLP/GLN and OP/ON are ports
* so that probes reach them in schematic and extracted netlists alike.
.include trabim_gm.spice
.include trabim_bleed.spice
.include trabim_quad.spice
.subckt trabim_core OP ON XP XN GP GN GLP GLN RFP RFN LOP LON VLOP VLON VBN VRF VBP VBPC VDD VSS
xgm XP XN RFP RFN GP GN VBN VRF VSS trabim_gm
xbl XP XN VBP VBPC VDD trabim_bleed
xqd OP ON XP XN LOP LON VLOP VLON GLP GLN VSS trabim_quad
.ends trabim_core
