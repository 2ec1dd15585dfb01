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
* Estimated wiring until the core is drawn (the plan's list): 20 fF on each quad source node, 30 fF on
* each load node. The drawn core drops these, as extraction brings the real ones.
xcwxp XP VSS cparasitic c=20f
xcwxn XN VSS cparasitic c=20f
xcwop OP VSS cparasitic c=30f
xcwon ON VSS cparasitic c=30f
.ends trabim_core
