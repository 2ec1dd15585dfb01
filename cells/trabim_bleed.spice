*******************************************************************************
* trabim_bleed.spice   PMOS bleed sources into the quad sources
*******************************************************************************
* A cascoded PMOS source a side injects 65 % of the tail current into X, so
* the switches and loads carry 0.525 mA of the 1.5 mA. Gates: VBP, VBPC
* from trabim_bias (bleed unit 10u/0.5u at 25 uA).
.subckt trabim_bleed XP XN VBP VBPC VDD

*---- sources -----------------------------------------------------------------
* 3 x 13 units = 39/60 of the tail, 0.975 mA
xmb1  BP    VBP   VDD   VDD  sg13_lv_pmos  w=130u  l=0.5u   ng=13  m=3
xmb2  BN    VBP   VDD   VDD  sg13_lv_pmos  w=130u  l=0.5u   ng=13  m=3
* m = 3 shares one mismatch draw; the two sides are separate instances.

*---- cascodes ----------------------------------------------------------------
* minimum L, small drain on X
xmc1  XP    VBPC  BP    VDD  sg13_lv_pmos  w=60u   l=0.13u  ng=6
xmc2  XN    VBPC  BN    VDD  sg13_lv_pmos  w=60u   l=0.13u  ng=6

.ends trabim_bleed
