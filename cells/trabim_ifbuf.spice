*******************************************************************************
* trabim_ifbuf.spice   IF buffer, AC-coupled NMOS source followers
*******************************************************************************
* OP/ON to IFP/IFN, into 1 pF || 10 kohm. Gain 0.893 at 20 MHz, tt.
* Each follower sits in its own isolation box, bulk on source: no body
* effect. The gates sit at 0.9 VDD, not VDD, so a follower's Vds is its Vgs
* plus 0.1 VDD: saturated at the 0.25 V positive peak at every corner.
.subckt trabim_ifbuf OP ON IFP IFN VBN VDD VSS

*---- coupling ----------------------------------------------------------------
* 6 pF, k_cc 0.987; bottom plate on OP/ON
xccp  GP    OP    cap_cmim  w=63.2u  l=63.2u
xccn  GN    ON    cap_cmim  w=63.2u  l=63.2u

*---- gate bias ---------------------------------------------------------------
* divider to 0.9 VDD, 3 uA
xrd1  VDD   GB    VSS   rhigh  w=0.5u  l=10u
xrd2  GB    VSS   VSS   rhigh  w=0.5u  l=90u
* 80 kohm, high-pass corner 0.33 MHz
xrbp  GP    GB    VSS   rhigh  w=1u    l=54u
xrbn  GN    GB    VSS   rhigh  w=1u    l=54u

*---- followers ---------------------------------------------------------------
* 24 x 5 um, L 0.35: gds/gm 0.047
xmfp  VDD   GP    IFP   IFP   sg13_lv_nmos  w=120u  l=0.35u  ng=24
xmfn  VDD   GN    IFN   IFN   sg13_lv_nmos  w=120u  l=0.35u  ng=24
* p-well on source, n-well on VDD
xibp  IFP   VDD   VSS   isolbox  w=22u  l=9.5u
xibn  IFN   VDD   VSS   isolbox  w=22u  l=9.5u

*---- sinks -------------------------------------------------------------------
* 16 mirror units, 0.57 mA at Vds 0.7 V
xmsp  IFP   VBN   VSS   VSS   sg13_lv_nmos  w=160u  l=0.5u   ng=16
xmsn  IFN   VBN   VSS   VSS   sg13_lv_nmos  w=160u  l=0.5u   ng=16

.ends trabim_ifbuf
