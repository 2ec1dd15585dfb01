*******************************************************************************
* trabim_gm.spice   RF transconductor, degenerated NMOS pair
*******************************************************************************
* One single-device tail a side, rppd degeneration between the sources.
* GP/GN are ports for probes; XP/XN are the quad's source nodes.
.subckt trabim_gm XP XN RFP RFN GP GN VBN VRF VSS

*---- input coupling ----------------------------------------------------------
* 2.6 pF, bottom plate to the source
xcinp GP    RFP   cap_cmim                  w=42u   l=42u
xcinn GN    RFN   cap_cmim                  w=42u   l=42u

*---- gate bias ---------------------------------------------------------------
* about 54 kohm to VRF
xrbp  GP    VRF   VSS   rhigh               w=0.5u  l=20u
xrbn  GN    VRF   VSS   rhigh               w=0.5u  l=20u

*---- pair --------------------------------------------------------------------
* 30 x 5 um at 1.5 mA, gm/ID about 13
xm1   XP    GP    SP    VSS  sg13_lv_nmos  w=150u  l=0.13u  ng=30
xm2   XN    GN    SN    VSS  sg13_lv_nmos  w=150u  l=0.13u  ng=30

*---- tails -------------------------------------------------------------------
* 60 mirror units, 1.5 mA
xmt1  SP    VBN   VSS   VSS  sg13_lv_nmos  w=600u  l=0.5u   ng=60
xmt2  SN    VBN   VSS   VSS  sg13_lv_nmos  w=600u  l=0.5u   ng=60

*---- degeneration ------------------------------------------------------------
* about 36.7 ohm; l is RDL of layout/trabim_core.py (14.85 ohm/um + 4.0)
xrdeg SP    SN    VSS   rppd                w=17.5u l=2.2u

.ends trabim_gm
