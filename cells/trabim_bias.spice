* trabim_bias - bias block of the Trabim 2.4 GHz Gilbert-cell mixer (IHP SG13G2, sg13_lv, 1.2 V)
*
* All currents come from IREF (50 uA); no feedback amplifier, no self-biased loop: every copy
* is fed from VBN, VBNC (IREF's own branch) or the PMOS reference (fed from VBN, VBNC).
* Units: NMOS tail unit 10u/0.5u at 25 uA, pair finger 5u/0.13u at 50 uA, switch at 12.5 uA/um,
* PMOS bleed unit 10u/0.5u at 25 uA, PMOS bleed cascode at 15 uA/um (60u/0.13u at 0.9 mA).
*
* NMOS reference: IREF -> VBNC -> R_E -> VBN -> MN2 -> n1 -> MN1, a wide-swing cascode whose
* cascode bias is the drop on R_E. MN1 is a tail replica and MN2 a pair finger, so n1 =
* VBNC - Vgs_pair: VBNC is exactly the pair's gate bias, and VRF is VBNC through an rhigh.
* Tail drain level T = VBN + I*R_E - Vgs_pair; VBN - Vgs_pair (tail unit less pair finger)
* stays within 20 mV over corners, so T moves with R_E only (rppd +-10%: about +-30 mV).
* Every NMOS copy that must sit at the tail's Vds (MN1, MN3) has a pair finger on VBNC above
* it, as the tail has the pair; so the bleed/tail ratio is set by finger count at every corner.
* Channel-length modulation of the L = 0.13 pair: no pair replica is a diode. Each runs at
* Vds 0.15 to 0.2 V (MN2 in the LV cascode, MN4 under an L = 0.5 cascode on VBNC), as the pair
* does (0.15 to 0.3 V): n3 sits within 3 mV of the real tail drain, n1 within 8 mV.
*
.subckt trabim_bias VDD VSS IREF VBN VBNC VBP VBPC VRF VLO

*** NMOS reference (IREF, 50 uA) ***
* R_IN: IREF enters VBNC through a short rppd (a port cannot be tied to another without a device)
xrin IREF VBNC VSS rppd w=1u l=0.5u
* R_E: I*R_E = T + Vgs_pair - VBN = 0.19 + 0.55 - 0.33 V at 50 uA; rppd for a small tc
xre VBNC VBN VSS rppd w=1u l=32.7u
* MN2: one pair finger at 50 uA (the pair's density), so n1 = VBNC - Vgs_pair = tail drain;
* its Vds = VBN - n1 is only 0.15 V (PSP vdss 0.17 V at tt): it shifts n1 by a few mV, not the copies
xmn2 VBN VBNC n1 VSS sg13_lv_nmos w=5u l=0.13u ng=1
* MN1: tail replica, 2 units of 10u/0.5u at 25 uA each, drain at the tail's Vds (n1)
xmn1 n1 VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=2

*** VRF: VBNC through an rhigh low-pass (no DC load, so VRF = VBNC) ***
* R_iso: about 50 kohm with the VRF cap keeps RF residue off the reference and IREF noise off the pair
xriso VBNC VRF VSS rhigh w=0.5u l=18u
* C_VRF: about 2 pF decoupling of the pair's gate bias
xcrf VRF VSS cap_cmim w=36u l=36u

*** NMOS copy of IREF that feeds the PMOS reference (50 uA) ***
* MN3: tail replica (2 units on VBN); its drain n3 must equal the tail drain for an exact bleed/tail ratio
xmn3 n3 VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=2
* MN4: pair finger on VBNC, so n3 = VBNC - Vgs_pair as the real tail drain
xmn4 n4 VBNC n3 VSS sg13_lv_nmos w=5u l=0.13u ng=1
* MN4c: L = 0.5 cascode (2 units) on VBNC: n4 = VBNC - Vgs_unit = T + 0.22 V, the pair's own Vds
xmn4c VBP VBNC n4 VSS sg13_lv_nmos w=20u l=0.5u ng=2

*** PMOS reference (wide-swing, 50 uA) ***
* MP1: 2 bleed units of 10u/0.5u at 25 uA each (bleed = 36 units: 18/30 of the 60-unit tail)
xmp1 p1 VBP VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
* MP2: cascode at the bleed cascode's density (15 uA/um), so p1 = VBPC + |Vgs_casc| = bleed source drain
xmp2 VBP VBPC p1 VDD sg13_lv_pmos w=3.333u l=0.13u ng=1

*** VBPC = VDD - 0.27 V - |Vgs_casc| (about 27 uA) ***
* MN5: one tail unit on VBN, 25 uA sink (27 uA at its Vds of 0.26 V)
xmn5 VBPC VBN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=1
* MC: bleed-cascode replica at 15 uA/um (1.667u at 25 uA), diode-connected
xmc VBPC VBPC q VDD sg13_lv_pmos w=1.667u l=0.13u ng=1
* R_Q: drop of about 0.27 V at 27 uA = bleed source vdss (0.19 V) + 80 mV; rppd
xrq VDD q VSS rppd w=1u l=40u

*** S = tail drain + about the pair's Vdsat: a follower from VBNC at 2/5 of the pair's density ***
* MFC: 8 units of 10u/0.5u on VBNC (low Vgs), holds MF's drain about 0.2 V above S
xmfc f1 VBNC VDD VSS sg13_lv_nmos w=80u l=0.5u ng=8
* MF: 3 pair fingers (15u/0.13u) at about 60 uA: S = VBNC - Vgs = (VBNC - Vgs_pair) + dVgs(density 2.5:1),
* so S tracks the tail drain, and dVgs (about 0.07 V at tt) moves with temperature as the pair's Vdsat
* does; 3 fingers, not 10, put X about 40 mV lower, for the switches' headroom at 1.08 V
xmf f1 VBNC s1 VSS sg13_lv_nmos w=15u l=0.13u ng=3
* MN7: 4 tail units on VBN (about 105 uA) sink the follower and the 50 uA of the VLO branch
xmn7 s1 VBN VSS VSS sg13_lv_nmos w=40u l=0.5u ng=4

*** VLO = S + Vgs of a switch at its full current density (X at the LO peak - 0.2 V = S) ***
* S = 0.25 V at tt (VLO 0.82 V) puts X at 0.46 V at the LO peak (gates 0.25 V up) and, in the transient,
* X between 0.42 and 0.46 V over the LO cycle: C_X holds it through the 30 ps crossings, where the
* quasi-static crossing level would be 0.29 V.
* MP3: bleed unit copy (2 units, 50 uA); no cascode, VDD - VLO is about 0.38 V at tt; at ss_cold
* it was 0.07 V in the first cut, before S was lowered 40 mV (not measured since), and it starves there
xmp3 VLO VBP VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
* MS: switch replica at 12.5 uA/um (one 4 um finger at 50 uA; the switch is 0.6 mA in 48 um of 3 um
* fingers), diode on S; its Vds = Vgs lowers Vgs about 15 mV against the switch at Vds 0.3 V
xms VLO VLO s1 VSS sg13_lv_nmos w=4u l=0.13u ng=1
* C_VLO: about 2 pF decoupling of the switch gate bias
xclo VLO VSS cap_cmim w=36u l=36u

* C_VBN: about 2 pF decoupling of the tail and sink gates
xcbn VBN VSS cap_cmim w=36u l=36u
.ends trabim_bias
