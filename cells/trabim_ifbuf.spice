*******************************************************************************
* trabim_ifbuf.spice   IF buffer, drain-bootstrapped NMOS source followers
*******************************************************************************
* OP/ON to IFP/IFN, into 1 pF || 10 kohm. Each side: follower MF, its drain
* held by a second follower MC from the same gate, so MF's Vds tracks the
* signal and its gds drops out. Both sit in isolation boxes, bulk on
* source: no body effect. MF runs below Vdsat by design; MC must not.
* PD high (PDI from the bias): gates at VSS, RB's supply open, so MC, MF
* and the sink stand off in series; WKB low after PD falls: gates to VDD.
.subckt trabim_ifbuf OP ON IFP IFN VBN PD WKB VDD VSS

*---- coupling ----------------------------------------------------------------
* 6 pF, bottom plate on OP/ON
xccp  GP    OP    cap_cmim                  w=63.2u  l=63.2u
xccn  GN    ON    cap_cmim                  w=63.2u  l=63.2u

*---- gate bias ---------------------------------------------------------------
* 80 kohm to VDD through MRB, corner 0.33 MHz
xrbp  GP    rb    VSS   rhigh               w=1u     l=54u
xrbn  GN    rb    VSS   rhigh               w=1u     l=54u
* their supply switch, open in power-down; no DC current in operation
xmrb  rb    PD    VDD   VDD   sg13_lv_pmos  w=1u     l=0.5u   ng=1
* power-down: gates low, followers off; 1u/0.5u, little leakage
xmzp  GP    PD    VSS   VSS   sg13_lv_nmos  w=1u     l=0.5u   ng=1
xmzn  GN    PD    VSS   VSS   sg13_lv_nmos  w=1u     l=0.5u   ng=1
* wake switches across them, open in operation; 2u: 12 ns on 6 pF
xmkp  GP    WKB   VDD   VDD   sg13_lv_pmos  w=2u     l=0.13u  ng=1
xmkn  GN    WKB   VDD   VDD   sg13_lv_pmos  w=2u     l=0.13u  ng=1

*---- drain bootstrap ---------------------------------------------------------
* MC, L 0.3: DP = GP - Vgs
xmcp  VDD   GP    DP    DP    sg13_lv_nmos  w=120u   l=0.3u   ng=24
xmcn  VDD   GN    DN    DN    sg13_lv_nmos  w=120u   l=0.3u   ng=24
* p-well on source, n-well on VDD
xicp  DP    VDD   VSS   isolbox             w=21u    l=9.5u
xicn  DN    VDD   VSS   isolbox             w=21u    l=9.5u

*---- followers ---------------------------------------------------------------
* MF, 20 x 5 um, minimum L for gm
xmfp  DP    GP    IFP   IFP   sg13_lv_nmos  w=100u   l=0.13u  ng=20
xmfn  DN    GN    IFN   IFN   sg13_lv_nmos  w=100u   l=0.13u  ng=20
* p-well on source, n-well on VDD
xibp  IFP   VDD   VSS   isolbox             w=15u    l=9.5u
xibn  IFN   VDD   VSS   isolbox             w=15u    l=9.5u

*---- sinks -------------------------------------------------------------------
* 16 mirror units, about 0.57 mA
xmsp  IFP   VBN   VSS   VSS   sg13_lv_nmos  w=160u   l=0.5u   ng=16
xmsn  IFN   VBN   VSS   VSS   sg13_lv_nmos  w=160u   l=0.5u   ng=16

.ends trabim_ifbuf
