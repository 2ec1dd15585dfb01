* Trabim transconductor with the switches steered (review findings DR1, DR3, RC6)
*******************************************************************************
* gm.sp   a1 and a3 of the core, switches steered
*******************************************************************************
* The gates GP/GN are driven about VRF by a differential DC voltage vd (ideal drivers behind the coupling
* caps), OP/ON are held by ideal sources at the loads' DC level, and the switches are held steered
* through VLOP/VLON (LO+ phase up 0.3 V, LO- phase down 0.3 V). The hold level is the loads' DC drop that
* the bias sets at this corner, read on the second copy of the mixer (xmix2, loads in place) before the
* sweep and printed as hold_drop_v (review RC6). The differential output current I(OP) - I(ON) is fitted
* by i = a1 vd + a3 vd^3 (odd least squares, vd within +-25 mV, a third of the starvation onset) and
* again with VLOP and VLON swapped, which must change its sign. Prints a1_ms, a3 (A/V^3), the per-side
* switch current at vd = 0 and the IIP3 they imply: at the gates, sqrt(4/3 |a1/a3|), and in available
* power of the 100 ohm source through k_in = v_gate/v_emf at 2.44 GHz, read on xmix2 driven from that
* source.
.include ../cells/trabim.spice
.include trabim_open.spice
.include lo_source.spice

.param vdd=1.2 vsteer=0.3
vdd vdd 0 {vdd}
iref vdd iref 50u
* The gate drive: vd is the differential voltage, split about VRF.
vd vdn 0 dc 0
bgp gp 0 v={v(vrf)+v(vdn)/2}
bgn gn 0 v={v(vrf)-v(vdn)/2}
vofp vlop vlo dc {vsteer}
vofn vlon vlo dc {-vsteer}
* The load nodes held at the loads' DC level (set below from xmix2); the currents are read in these
* sources.
vop op 0 {vdd-0.34}
von on 0 {vdd-0.34}
rsp rfp 0 50
rsn rfn 0 50
vlop1 lop 0 0
vlon1 lon 0 0
xbias vdd 0 iref 0 vbn vbnc vbp vbpc vrf vlo gp gn wkb pdi trabim_bias
xcore op on xp xn gp gn glp gln rfp rfn lop lon vlop vlon vbn vrf vbp vbpc vdd 0 trabim_core

* The second copy, for k_in: the whole mixer from the 100 ohm source, switches steered the same way.
iref2 vdd iref2 50u
vrf2 srf2 0 dc 0 ac 1
erfp srfp2 0 srf2 0 0.5
erfn srfn2 0 srf2 0 -0.5
rsp2 srfp2 rfp2 50
rsn2 srfn2 rfn2 50
xlo2 lop2 lon2 lo_source
vofp2 vlop2 vlo2 dc {vsteer}
vofn2 vlon2 vlo2 dc {-vsteer}
rload2 ifp2 ifn2 10k
cload2 ifp2 ifn2 1p
xmix2 vdd 0 iref2 0 rfp2 rfn2 lop2 lon2 ifp2 ifn2 vlop2 vlon2 vlo2 vbn2 vrf2 vbp2 vbpc2 gp2 gn2 xp2 xn2 op2 on2 trabim_open

.control
* The loads' DC drop on xmix2, mean of both sides; a start value that no
* run gives shows a failed read.
let hold_drop_v = -9
op
let hold_drop_v = v(vdd) - (v(op2) + v(on2))/2
print hold_drop_v
if hold_drop_v < 0.05
  echo "Error: the loads' drop on xmix2 did not read"
end
let vhold = v(vdd) - hold_drop_v
alter vop dc = $&vhold
alter von dc = $&vhold
* Current into the core at OP less that at ON: the sources deliver it, so it is -i(vop) + i(von).
dc vd -0.025 0.025 0.001
let vx = v(vdn)
let iy = -i(vop) + i(von)
let s2 = mean(vx^2)
let s4 = mean(vx^4)
let s6 = mean(vx^6)
let t1 = mean(iy*vx)
let t3 = mean(iy*vx^3)
let det = s2*s6 - s4*s4
let a1 = (t1*s6 - t3*s4)/det
let a3 = (s2*t3 - s4*t1)/det
let a1_ms = a1*1e3
let iopv = -i(vop)
let isw_side_ma = iopv[25]*1e3
let iip3_gate_vpk = sqrt(4/3*abs(a1/a3))
print a1_ms a3 isw_side_ma iip3_gate_vpk
set a1keep = $&a1
set iip3keep = $&iip3_gate_vpk

alter vofp dc = -0.3
alter vofn dc = 0.3
dc vd -0.025 0.025 0.001
let vx = v(vdn)
let iy = -i(vop) + i(von)
let a1_swapped_ms = mean(iy*vx)/mean(vx^2)*1e3
let sign_flip = a1_swapped_ms*1e-3/$a1keep
print a1_swapped_ms sign_flip

alter vofp dc = 0.3
alter vofn dc = -0.3
ac lin 1 2.44g 2.44g
let k_in = mag(v(gp2)-v(gn2))
print k_in
* Available power of a peak EMF V: V^2 / (8 * 100 ohm), in dBm.
let iip3_dbm = 10*log10(($iip3keep/k_in)^2/800/1e-3)
print iip3_dbm
.endc
.end
