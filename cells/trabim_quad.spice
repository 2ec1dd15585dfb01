*******************************************************************************
* trabim_quad.spice   LO switching quad, AC-coupled gates
*******************************************************************************
* The coupling cap and the gate load divide the 0.4 V peak at the pins to
* about 0.18 V peak at the gates: X rises less at the LO peaks, which the
* on switch needs at 1.08 V. VLOP/VLON: gate bias (VLO in the top);
* GLP/GLN: the gates, ports for probes.
.subckt trabim_quad OP ON XP XN LOP LON VLOP VLON GLP GLN VSS

*---- LO coupling -------------------------------------------------------------
* 120 fF, bottom plate to the pin
xclp  GLP   LOP   cap_cmim                  w=9u    l=9u
xcln  GLN   LON   cap_cmim                  w=9u    l=9u

*---- gate bias ---------------------------------------------------------------
* about 19 kohm
xrlp  GLP   VLOP  VSS   rhigh               w=0.5u  l=7u
xrln  GLN   VLON  VSS   rhigh               w=0.5u  l=7u

*---- switches ----------------------------------------------------------------
* 24 x 3 um, 7.3 uA/um: low Vdsat
* LO+ phase: XP to OP, XN to ON
xm1   OP    GLP   XP    VSS  sg13_lv_nmos  w=72u   l=0.13u  ng=24
xm4   ON    GLP   XN    VSS  sg13_lv_nmos  w=72u   l=0.13u  ng=24
* LO- phase: XP to ON, XN to OP
xm2   ON    GLN   XP    VSS  sg13_lv_nmos  w=72u   l=0.13u  ng=24
xm3   OP    GLN   XN    VSS  sg13_lv_nmos  w=72u   l=0.13u  ng=24

.ends trabim_quad
