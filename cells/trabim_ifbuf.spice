* trabim_ifbuf: IF buffer between the mixer loads OP/ON and the IF pins IFP/IFN.
* AC-coupled NMOS source followers, gates biased to VDD through rhigh (the load
* node at VDD - 0.33 V is too low for a DC-coupled NMOS follower at 1.08 V), each
* on one NMOS sink of the bias contract on VBN. Drives 1 pF || 10 kohm
* differential (in the benches). Gain at 20 MHz, IFP-IFN over OP-ON: 0.806 at tt
* = k_cc 0.982 (coupling cap against the gate-node load) x A_buf 0.821.
* The gate-node load is mostly the follower's gate-drain overlap to VDD, about
* 0.41 fF per um of width. A_buf is held near 0.82 by the follower's own gds
* (Vds = Vgs at short L, gds/gm 0.08), the body effect (bulk at VSS, gmb/gm
* 0.08), the sink's gds and the 5 kohm per side of the load.
.subckt trabim_ifbuf OP ON IFP IFN VBN VDD VSS
* coupling cap, 4 pF (51.6 um square): k_cc = Cc / (Cc + 73 fF of gate load)
* = 0.982; 2 pF cost 0.015 of gain. Bottom plate (MINUS) on the low-impedance
* load node, so its substrate parasitic adds to C_IF and not to the gate
xccp GP OP cap_cmim w=51.6u l=51.6u
* coupling cap, matched to xccp
xccn GN ON cap_cmim w=51.6u l=51.6u
* gate bias to VDD, about 80 kohm (54 squares of 1 um): high-pass corner 0.49 MHz
* at tt and 0.82 MHz at the lowest rhigh (bcs, 85 C) with the cap at -10%,
* against 2 MHz allowed; its noise reaches the gate divided by f/fc, so the long
* resistor makes less noise at 20 MHz than a short one
xrbp GP VDD VSS rhigh w=1u l=54u
* gate bias to VDD, matched to xrbp
xrbn GN VDD VSS rhigh w=1u l=54u
* follower, 120 um / 0.13 um, 24 fingers of 5 um: gm/ID about 16, the flat
* optimum of k_cc x A_buf (wider adds overlap cap on the gate, narrower loses gm
* against gds and load); Vgs 0.52 V at tt, 0.59 V at ss_cold (<= 0.67 V);
* minimum L, as a longer one lowers gds/gm less than it adds gate load
xmfp VDD GP IFP VSS sg13_lv_nmos w=120u l=0.13u ng=24
* follower, matched to xmfp
xmfn VDD GN IFN VSS sg13_lv_nmos w=120u l=0.13u ng=24
* sink fixed by the bias contract: 16 fingers of the 10 um x 0.5 um mirror unit
* (25 uA at VBN), 0.4 mA at the reference's Vds; at its own Vds (0.5 to 0.8 V)
* it carries 7 to 40% more, which moves the gain by under 0.003
xmsp IFP VBN VSS VSS sg13_lv_nmos w=160u l=0.5u ng=16
* sink, matched to xmsp (separate instance, own mismatch draw)
xmsn IFN VBN VSS VSS sg13_lv_nmos w=160u l=0.5u ng=16
.ends trabim_ifbuf
