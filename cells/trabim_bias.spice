*******************************************************************************
* trabim_bias.spice   Trabim bias, tail level tracking the tail's Vdsat
*******************************************************************************
* IREF 50 uA in; about 0.31 mA in all at tt. Units: NMOS 10u/0.5u at 25 uA,
* pair finger 5u/0.13u at 50 uA, switch replica 5.1u/0.13u at 37.5 uA, PMOS
* 10u/0.5u at 25 uA, bleed cascode at 15 uA/um. Mirror copies use whole
* fingers of the unit's width: in this kit a 5 um finger carries 25 % less
* per um than a 10 um one, and the ratio moves over corners.
* n1 = GB - Vgs(MN2) and t = GB - Vgs(MT) are Vgs differences at density
* ratios; the tail sits at t + Vgs(MR) - Vgs(pair), 46 to 52 mV above its
* Vdsat (PSP vdss) over the sign-off corners, and 14 to 32 mV above n1.
.subckt trabim_bias VDD VSS IREF VBN VBNC VBP VBPC VRF VLO

*---- VBN: tail unit at 25 uA at the tail's Vds -------------------------------
* IREF in
xrin  IREF  VBN   VSS   rppd                w=1u     l=0.5u
* tail replica, 2 units, drain n1
xmn1  n1    VBN   VSS   VSS  sg13_lv_nmos  w=20u    l=0.5u  ng=2
* cascode at 1/8 unit density, low vdss
xmn2  VBN   gb    n1    VSS  sg13_lv_nmos  w=160u   l=0.5u  ng=16
* MN1 sits 14 to 32 mV under the tail's Vds so that MN2 stays saturated at
* ss_hot. MK takes the 2.2 % that this adds to the tails out of IREF: one
* long diode of 22 unit segments, 1.08 uA within 1 % over corners.
xmk1  VBN   VBN   k1    VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk2  k1    VBN   k2    VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk3  k2    VBN   k3    VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk4  k3    VBN   k4    VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk5  k4    VBN   k5    VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk6  k5    VBN   k6    VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk7  k6    VBN   k7    VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk8  k7    VBN   k8    VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk9  k8    VBN   k9    VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk10 k9    VBN   k10   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk11 k10   VBN   k11   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk12 k11   VBN   k12   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk13 k12   VBN   k13   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk14 k13   VBN   k14   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk15 k14   VBN   k15   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk16 k15   VBN   k16   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk17 k16   VBN   k17   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk18 k17   VBN   k18   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk19 k18   VBN   k19   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk20 k19   VBN   k20   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk21 k20   VBN   k21   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmk22 k21   VBN   VSS   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
* start-up, off in operation
xmst  VDD   VBN   gb    VSS  sg13_lv_nmos  w=1u     l=2u    ng=1

*---- GB: Vdsat reference -----------------------------------------------------
* diode, 12.5 uA; L = 0.3 tilts GB up at the cold corners
xmb   gb    gb    VSS   VSS  sg13_lv_nmos  w=2.2u   l=0.3u  ng=1

*---- VBNC, VRF: pair gate bias -----------------------------------------------
* follower from GB, deep weak inversion: t = n1 + 72 to 99 mV
xmt   dt    gb    t     VSS  sg13_lv_nmos  w=600u   l=1u    ng=60
* follower cascode
xmtc  VDD   VBNC  dt    VSS  sg13_lv_nmos  w=20u    l=0.5u  ng=2
* t sink, 2 units
xmts  t     VBN   VSS   VSS  sg13_lv_nmos  w=20u    l=0.5u  ng=2
* pair finger, 37.5 uA: VBNC = t + Vgs of the pair
xmr   VBNC  VBNC  t     VSS  sg13_lv_nmos  w=5u     l=0.13u ng=1
* VRF low-pass, about 50 kohm
xriso VBNC  VRF   VSS   rhigh               w=0.5u   l=18u
* VRF decoupling, 2 pF
xcrf  VRF   VSS   cap_cmim                  w=36u    l=36u

*---- feeder: unit copy at n1 into a PMOS mirror ------------------------------
* unit copy
xmq   yq    VBN   VSS   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
* cascode at MN2's density: yq = n1
xmqc  vq    gb    yq    VSS  sg13_lv_nmos  w=80u    l=0.5u  ng=8
* PMOS diode, 3.1 uA a finger
xmpq  vq    vq    VDD   VDD  sg13_lv_pmos  w=80u    l=1u    ng=8
* to MB, 4 fingers
xmpb  gb    vq    VDD   VDD  sg13_lv_pmos  w=40u    l=1u    ng=4
* to MR, 12 fingers
xmpr  VBNC  vq    VDD   VDD  sg13_lv_pmos  w=120u   l=1u    ng=12
* to MW, 2 fingers
xmpw  vw    vq    VDD   VDD  sg13_lv_pmos  w=20u    l=1u    ng=2
* to MS, 12 fingers
xmpl  VLO   vq    VDD   VDD  sg13_lv_pmos  w=120u   l=1u    ng=12

*---- VBP: PMOS bleed reference, wide swing -----------------------------------
* tail replica, 2 units
xmn3  n3    VBN   VSS   VSS  sg13_lv_nmos  w=20u    l=0.5u  ng=2
* pair finger: n3 = tail drain
xmn4  VBP   VBNC  s4    VSS  sg13_lv_nmos  w=5u     l=0.13u ng=1
* 30 mV: the pair runs at Vds 0.1 V at crossing, MN4 at 0.3 to 0.6 V
xr4   s4    n3    VSS   rppd                w=1u     l=2u
* bleed replica, 2 units
xmp1  p1    VBP   VDD   VDD  sg13_lv_pmos  w=20u    l=0.5u  ng=2
* bleed cascode replica; 3.8 um matches the 10 um fingers' Vgs
xmp2  VBP   VBPC  p1    VDD  sg13_lv_pmos  w=3.8u   l=0.13u ng=1

*---- VBPC: bleed cascode gate ------------------------------------------------
* diode: VDD - VBPC = bleed cascode Vgs + bleed Vsd
xmc   VBPC  VBPC  VDD   VDD  sg13_lv_pmos  w=0.35u  l=0.13u ng=1
* sink, 22 to 34 uA in weak inversion: VBPC is 0.15 V at ss_hot
xmn5  VBPC  vw    VSS   VSS  sg13_lv_nmos  w=160u   l=1u    ng=16
* its diode, 6.25 uA
xmw   vw    vw    VSS   VSS  sg13_lv_nmos  w=40u    l=1u    ng=4

*---- VLO: S + Vgs of a switch finger -----------------------------------------
* S follower cascode, 8 units
xmfc  f1    VBNC  VDD   VSS  sg13_lv_nmos  w=80u    l=0.5u  ng=8
* S follower, 2 pair fingers at 22 uA each; S knob: 1, 2, 3 fingers
* put S at T + 40, 70, 85 mV
xmf   f1    VBNC  s1    VSS  sg13_lv_nmos  w=10u    l=0.13u ng=2
* S sink, 3 units
xmn7  s1    VBN   VSS   VSS  sg13_lv_nmos  w=30u    l=0.5u  ng=3
* switch replica, 7.3 uA/um as the switches
xms   VLO   VLO   s1    VSS  sg13_lv_nmos  w=5.1u   l=0.13u ng=1
* VLO decoupling, 2 pF
xclo  VLO   VSS   cap_cmim                  w=36u    l=36u

*---- VBN decoupling ----------------------------------------------------------
* 2 pF
xcbn  VBN   VSS   cap_cmim                  w=36u    l=36u

.ends trabim_bias
