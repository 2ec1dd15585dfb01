*******************************************************************************
* trabim_bias.spice   Trabim bias: tails at the knee, current from rppd
*******************************************************************************
* IREF 50 uA in. The tail reference I_R = min(I_cl, I_head) feeds the tail
* replica MN1 (2 units). I_cl = V_cl / R_cl, V_cl the Vgs difference of MD
* and MVF; I_head the current that puts 0.8 (VDD - S) across the load
* replica RH, S the X level's replica. Both follow 1/R_rppd, so the loads'
* drop holds over the resistor corner; I_cl binds at tt and the cold
* corners, I_head at the hot 1.08 V ones. Units: NMOS 10u/0.5u at I_R/2,
* pair finger 5u/0.13u at 2 I_R, switch replica 5.1u/0.13u at 0.75 I_R,
* PMOS 10u/0.5u at I_R/2. Mirror copies use whole fingers of the unit's
* width: a 5 um finger carries 25 % less per um than a 10 um one, and the
* ratio moves over corners. t = GB - Vgs(MT) and n1 = GB - Vgs(MN2) are Vgs
* differences at density ratios: the tails sit -3 to +11 mV from their
* Vdsat (PSP vdss), MN1 -22 to +10 mV from the tails' Vds. PD high turns
* the bias off and clamps IREF to VDD. A wake pulse (WK, WKB) after PD
* falls bypasses RVB, RISO and the pair's gate-bias rhigh, ties GB to VBN,
* and through WKB the buffer's gate bias. PDI is PD restored.
.subckt trabim_bias VDD VSS IREF PD VBN VBNC VBP VBPC VRF VLO GP GN WKB PDI

*---- I_cl: V_cl across rppd --------------------------------------------------
* IREF switch, on in operation; well on IREF: no body effect,
* 20 um: under 0.1 V at 50 uA
xmir  ir    PDI   IREF  IREF sg13_lv_pmos  w=20u    l=0.13u ng=4
* IREF diode D, 12.5 uA/um
xmd   ir    ir    VSS   VSS  sg13_lv_nmos  w=4u     l=0.5u  ng=2
* follower F, a fifth of D's density
xmvf  mpd   ir    scl   VSS  sg13_lv_nmos  w=20u    l=0.5u  ng=2
* R_cl, 3.1 kohm: I_cl = 49 uA at tt
xrcl  scl   VSS   VSS   rppd                w=1u     l=11.8u
* PMOS diode, I_cl
xmpd  mpd   mpd   VDD   VDD  sg13_lv_pmos  w=40u    l=0.5u  ng=4
* V_cl rises with temperature: I_cl is 0.88 of 50 uA x 260 / rsh_rppd at
* ss_cold, 1.0 at tt, above I_head at every hot corner.

*---- I_R: clamp and servo in series ------------------------------------------
* clamp, copy of I_cl
xmpc  pc    mpd   VDD   VDD  sg13_lv_pmos  w=40u    l=0.5u  ng=4
* servo device, gate from the OTA
xmps  dn    vs    pc    VDD  sg13_lv_pmos  w=40u    l=0.5u  ng=4
* One of MPC and MPS is in triode by design: MPS where I_cl binds, MPC
* where the servo does.

*---- I_head: load replica and servo ------------------------------------------
* unit copy, at n1 through its cascode (MQC's size)
xmh   yh    VBN   VSS   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmhc  hh    gb    yh    VSS  sg13_lv_nmos  w=140u   l=0.5u  ng=14
* load replica RH, 28 kohm: 0.42 V on the loads where it binds
xrh   VDD   hh    VSS   rppd                w=1u     l=108u
* target Y = VDD - 0.8 (VDD - S), 0.44 Mohm, 2 uA into S
xra   VDD   yy    VSS   rhigh               w=0.5u   l=120u
xrb   yy    s1    VSS   rhigh               w=0.5u   l=30u
* OTA: PMOS pair, H against Y
xmoa  oa    yy    ot    VDD  sg13_lv_pmos  w=20u    l=0.5u  ng=2
xmob  vs    hh    ot    VDD  sg13_lv_pmos  w=20u    l=0.5u  ng=2
* NMOS mirror
xmoc  oa    oa    VSS   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
xmod  vs    oa    VSS   VSS  sg13_lv_nmos  w=10u    l=0.5u  ng=1
* tail, about I_cl / 16 (3 uA)
xmot  ot    mpd   VDD   VDD  sg13_lv_pmos  w=2.5u   l=0.5u  ng=1
* compensation, 3 pF to VSS: vs starts low
xccs  vs    VSS   cap_cmim                  w=45u    l=45u
* start-up pull-down, under 0.4 uA
xmsu  vs    ir    VSS   VSS  sg13_lv_nmos  w=0.3u   l=10u   ng=1
* With I_R zero, hh and Y both sit at VDD and the OTA has no Vsg: CCS and
* MSU hold MPS on until the bias runs.

*---- VBN: tail unit at I_R/2 at the tail's Vds -------------------------------
* tail replica, 2 units, drain n1
xmn1  n1    VBN   VSS   VSS  sg13_lv_nmos  w=20u    l=0.5u  ng=2
* cascode, 1/12 unit density: n1 at the tail's Vds
xmn2  dn    gb    n1    VSS  sg13_lv_nmos  w=240u   l=0.5u  ng=24
* level shift, 0.1 V: room for MN2
xrvb  dn    VBN   VSS   rhigh               w=0.5u   l=108u
* its sink, 0.3 uA
xmvb  VBN   VBN   VSS   VSS  sg13_lv_nmos  w=0.5u   l=4u    ng=1
* bypass, 1 pF: the servo's loop sees no RVB pole
xcvb  dn    VBN   cap_cmim                  w=26u    l=26u
* start-up, off in operation
xmst  VDD   VBN   gb    VSS  sg13_lv_nmos  w=1u     l=2u    ng=1

*---- GB: Vdsat reference -----------------------------------------------------
* diode, I_R/4; L = 0.3 tilts GB up at the cold corners
xmb   gb    gb    VSS   VSS  sg13_lv_nmos  w=4.2u   l=0.3u  ng=1

*---- VBNC, VRF: pair gate bias -----------------------------------------------
* follower from GB, deep weak inversion: t at the tail's Vdsat
xmt   dt    gb    t     VSS  sg13_lv_nmos  w=600u   l=0.5u  ng=60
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
* cascode near MN2's density: yq = n1
xmqc  vq    gb    yq    VSS  sg13_lv_nmos  w=140u   l=0.5u  ng=14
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
xmn4  dq    VBNC  s4    VSS  sg13_lv_nmos  w=5u     l=0.13u ng=1
* 30 mV: the pair runs at Vds 0.1 V at crossing, MN4 at 0.3 to 0.6 V
xr4   s4    n3    VSS   rppd                w=1u     l=2u
* bleed replica, 2 units
xmp1  p1    VBP   VDD   VDD  sg13_lv_pmos  w=20u    l=0.5u  ng=2
* bleed cascode replica; 3.8 um matches the 10 um fingers' Vgs
xmp2  dq    VBPC  p1    VDD  sg13_lv_pmos  w=3.8u   l=0.13u ng=1
* level shift, 0.1 V: room for MP2
xrq   VBP   dq    VSS   rhigh               w=0.5u   l=108u
* its source, a small PMOS diode
xmpv  VBP   VBP   VDD   VDD  sg13_lv_pmos  w=0.5u   l=4u    ng=1

*---- VBPC: bleed cascode gate ------------------------------------------------
* diode: VDD - VBPC = bleed cascode Vgs + bleed Vsd
xmc   VBPC  VBPC  VDD   VDD  sg13_lv_pmos  w=0.37u  l=0.13u ng=1
* sink, 25 uA in weak inversion: VBPC is 0.13 V at ss_hot_rlow
xmn5  VBPC  vw    w5    VSS  sg13_lv_nmos  w=160u   l=1u    ng=16
* its diode, 6.25 uA
xmw   vw    vw    ww    VSS  sg13_lv_nmos  w=40u    l=1u    ng=4
* source switches, 4:1 as MN5 to MW: MN5 leaks no VDD current when off
xmz7  w5    pdb   VSS   VSS  sg13_lv_nmos  w=32u    l=0.13u ng=16
xmz8  ww    pdb   VSS   VSS  sg13_lv_nmos  w=8u     l=0.13u ng=4
* Under 1 mV across MZ7: its drop comes off MN5's Vds margin.

*---- VLO: S + Vgs of a switch finger -----------------------------------------
* S follower cascode, 8 units
xmfc  f1    VBNC  VDD   VSS  sg13_lv_nmos  w=80u    l=0.5u  ng=8
* S follower, 3 pair fingers at about 12 uA each; S knob: 1, 2, 3 fingers
* put S at T + 40, 70, 85 mV; 3 keeps the pair's Vds at the lowest X
xmf   f1    VBNC  s1    VSS  sg13_lv_nmos  w=15u    l=0.13u ng=3
* S sink, 3 units
xmn7  s1    VBN   VSS   VSS  sg13_lv_nmos  w=30u    l=0.5u  ng=3
* switch replica, 7.3 uA/um as the switches
xms   VLO   VLO   s1    VSS  sg13_lv_nmos  w=5.1u   l=0.13u ng=1
* VLO decoupling, 2 pF
xclo  VLO   VSS   cap_cmim                  w=36u    l=36u

*---- VBN decoupling ----------------------------------------------------------
* 2 pF
xcbn  VBN   VSS   cap_cmim                  w=36u    l=36u

*---- power-down: PD high = off -----------------------------------------------
* PD inverter, threshold near VDD/2; minimum logic sizes, P twice N
xmi1  pdb   PD    VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u ng=1
xmi2  pdb   PD    VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1
* PDI, PD restored: switches, delay, buffer
xmi3  PDI   pdb   VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u ng=1
xmi4  PDI   pdb   VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1
* IREF clamp to VDD: the reference's mirror sees 0 V; carries no current
xmzr  IREF  pdb   VDD   VDD  sg13_lv_pmos  w=2u     l=0.13u ng=1
* NMOS gates to VSS; 1u/0.5u: nA of leakage in operation, 0.1 us to pull
xmz1  ir    PDI   VSS   VSS  sg13_lv_nmos  w=1u     l=0.5u  ng=1
xmz2  VBN   PDI   VSS   VSS  sg13_lv_nmos  w=1u     l=0.5u  ng=1
xmz3  VBNC  PDI   VSS   VSS  sg13_lv_nmos  w=1u     l=0.5u  ng=1
xmz4  VLO   PDI   VSS   VSS  sg13_lv_nmos  w=1u     l=0.5u  ng=1
xmz5  vw    PDI   VSS   VSS  sg13_lv_nmos  w=1u     l=0.5u  ng=1
xmz6  gb    PDI   VSS   VSS  sg13_lv_nmos  w=1u     l=0.5u  ng=1
* MPS's gate low: vs starts low
xmz9  vs    PDI   VSS   VSS  sg13_lv_nmos  w=1u     l=0.5u  ng=1
* PMOS gates to VDD, the same size
xmy1  mpd   pdb   VDD   VDD  sg13_lv_pmos  w=1u     l=0.5u  ng=1
xmy2  VBP   pdb   VDD   VDD  sg13_lv_pmos  w=1u     l=0.5u  ng=1
xmy3  VBPC  pdb   VDD   VDD  sg13_lv_pmos  w=1u     l=0.5u  ng=1
xmy4  vq    pdb   VDD   VDD  sg13_lv_pmos  w=1u     l=0.5u  ng=1
* Off, RH and R_cl carry no current (MHC and MVF sit off), the OTA's
* diode node oa settles at VSS, and RA/RB hold s1 near VDD.

*---- wake pulse: WKB low 0.5 to 1.4 us after PD falls ------------------------
* delay, 0.5 Mohm and 2 pF: 0.7 RC sets the pulse
xrwd  PDI   pd2   VSS   rhigh               w=0.5u   l=186u
xcwd  pd2   VSS   cap_cmim                  w=36u    l=36u
* WKB = NAND(pdb, delayed PDI)
xmw1  WKB   pdb   wkm   VSS  sg13_lv_nmos  w=1u     l=0.13u ng=1
xmw2  wkm   pd2   VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u ng=1
xmw3  WKB   pdb   VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1
xmw4  WKB   pd2   VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1
* WK, WKB inverted
xmi5  wk    WKB   VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u ng=1
xmi6  wk    WKB   VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1
* The pulse is rhigh's RC: 0.51 us at ff_hot_bcs, 1.36 us at ss_cold.

*---- wake switches, open in operation ----------------------------------------
* NMOS at VBN's level, 1u: a few kohm against RVB's 0.3 Mohm
* across RVB: I_R straight into VBN
xmk1  dn    wk    VBN   VSS  sg13_lv_nmos  w=1u     l=0.13u ng=1
* GB to VBN: MN2 conducts as VBN rises
xmk2  gb    wk    VBN   VSS  sg13_lv_nmos  w=1u     l=0.13u ng=1
* PMOS at VRF's level: across RISO; 2u: 2 kohm on 7 pF, 15 ns
xmk3  VBNC  WKB   VRF   VDD  sg13_lv_pmos  w=2u     l=0.13u ng=1
* across the pair's gate-bias rhigh
xmk4  GP    WKB   VRF   VDD  sg13_lv_pmos  w=2u     l=0.13u ng=1
xmk5  GN    WKB   VRF   VDD  sg13_lv_pmos  w=2u     l=0.13u ng=1
* Without MK1 and MK2, VBN rises through RVB alone (3 uA) and GB through
* MST: 3 us to start. MK3 to MK5 conduct once their node passes about
* 0.5 V; below it RISO and the rhigh carry the climb. In operation MK1
* and MK2 sit off with their gates at VSS (0.1 V across MK1); MK3 to MK5
* have one level at both ends.

.ends trabim_bias
