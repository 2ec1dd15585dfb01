* Trabim operating point over the LO cycle (review DR2, DR4, DR6, DR7, RV1)
*******************************************************************************
* oppoint.sp   X over the LO cycle, margins, stack, X pole
*******************************************************************************
* LO running, no RF: X's lowest and highest level over one LO cycle and the
* gate swing. Then quasi-static points through VLOP/VLON: at crossing the
* currents, b_eff, tail and bias margins, the supply stack and X's pole
* (Re(Y)/(2 pi C), C = Im(Y)/(2 pi 2.44 GHz)); at the LO peak (offset by the
* measured gate swing) X and the on switch's margin. Vdsat is PSP's vdss.
* Device probes name schematic instances.
.include ../cells/trabim.spice
.include trabim_open.spice
.include lo_source.spice

.param vdd=1.2
vdd vdd 0 {vdd}
iref vdd iref 50u
rsp rfp 0 50
rsn rfn 0 50
xlo lop lon lo_source
rload ifp ifn 10k
cload ifp ifn 1p
* VLOP = VLO + the offset of vofp, VLON = VLO + the offset of vofn (0 in the transient).
vofp vlop vlo dc 0
vofn vlon vlo dc 0
* A differential AC test current into the quad's source nodes, for their admittance (zero in DC and
* transient analyses).
ixp 0 xp dc 0 ac 0.5
ixn 0 xn dc 0 ac -0.5
xdut vdd 0 iref rfp rfn lop lon ifp ifn vlop vlon vlo vbn vrf vbp vbpc gp gn xp xn op on trabim_open

.options method=gear reltol=1e-4 maxord=2
.control
save v(xp) v(xn) v(vlo) v(xdut.glp)
tran 2p 5.9n 0 2p
* One LO cycle (413 ps) from 5.4 ns.
meas tran x_min_v min v(xp) from=5.4n to=5.813n
meas tran x_max_v max v(xp) from=5.4n to=5.813n
set xmin = $&x_min_v
set xmax = $&x_max_v
meas tran glp_max max v(xdut.glp) from=5.4n to=5.813n
meas tran glp_min min v(xdut.glp) from=5.4n to=5.813n
let vg_swing_pk = (glp_max - glp_min)/2
print vg_swing_pk
let xswing = x_max_v - x_min_v
print xswing
let lo_peak_offset = vg_swing_pk
set peak = $&lo_peak_offset
* Save every node again for the operating points that follow.
delete all

* At crossing: both LO phases at VLO.
op
let itail = @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]
let ibleed = @n.xdut.xcore.xbl.xmb1.nsg13_lv_pmos[ids]
let b_eff = ibleed/itail
let itail_ma = itail*1e3
let ibleed_ma = ibleed*1e3
let isw_cross_ma = @n.xdut.xcore.xqd.xm1.nsg13_lv_nmos[ids]*1e3
let isw_pair_ma = (itail - ibleed)*1e3
let tail_vds_v = @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[vds]
let tail_margin_v = tail_vds_v - @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[vdss]
let pair_margin_v = @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[vdss]
let bleed_margin_v = abs(@n.xdut.xcore.xbl.xmb1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xbl.xmb1.nsg13_lv_pmos[vdss])
let casc_margin_v = abs(@n.xdut.xcore.xbl.xmc1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xbl.xmc1.nsg13_lv_pmos[vdss])
let x_cross_v = v(xp)
let op_dc_v = v(op)
let vlo_v = v(vlo)
let vrf_v = v(vrf)
print b_eff itail_ma ibleed_ma isw_cross_ma isw_pair_ma tail_vds_v tail_margin_v pair_margin_v
* The supply stack, share by share (review RV1): tail, pair at the lowest X,
* X ripple over the LO cycle, on switch at the highest X, load drop. They add
* to VDD; the IF swing at -20 dBm (bench compression) comes out of the switch.
let stack_tail_v = tail_vds_v
let stack_pair_v = $xmin - tail_vds_v
let stack_ripple_v = $xmax - $xmin
let stack_switch_v = op_dc_v - $xmax
let stack_load_v = v(vdd) - op_dc_v
print stack_tail_v stack_pair_v stack_ripple_v stack_switch_v stack_load_v
print bleed_margin_v casc_margin_v x_cross_v op_dc_v vlo_v vrf_v
* Each bias device's Vds - Vdsat (DR7), and the least of them with the device's name. Not listed:
* MST, the start-up device, off in operation, and MK2 to MK22, the inner segments of the long
* diode MK, in triode by construction (MK1, its top segment, is listed).
let bias_mn1_margin_v = abs(@n.xdut.xbias.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmn1.nsg13_lv_nmos[vdss])
let bias_mn2_margin_v = abs(@n.xdut.xbias.xmn2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmn2.nsg13_lv_nmos[vdss])
let bias_mk1_margin_v = abs(@n.xdut.xbias.xmk1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmk1.nsg13_lv_nmos[vdss])
let bias_mb_margin_v = abs(@n.xdut.xbias.xmb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmb.nsg13_lv_nmos[vdss])
let bias_mt_margin_v = abs(@n.xdut.xbias.xmt.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmt.nsg13_lv_nmos[vdss])
let bias_mtc_margin_v = abs(@n.xdut.xbias.xmtc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmtc.nsg13_lv_nmos[vdss])
let bias_mts_margin_v = abs(@n.xdut.xbias.xmts.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmts.nsg13_lv_nmos[vdss])
let bias_mr_margin_v = abs(@n.xdut.xbias.xmr.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmr.nsg13_lv_nmos[vdss])
let bias_mq_margin_v = abs(@n.xdut.xbias.xmq.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmq.nsg13_lv_nmos[vdss])
let bias_mqc_margin_v = abs(@n.xdut.xbias.xmqc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmqc.nsg13_lv_nmos[vdss])
let bias_mpq_margin_v = abs(@n.xdut.xbias.xmpq.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpq.nsg13_lv_pmos[vdss])
let bias_mpb_margin_v = abs(@n.xdut.xbias.xmpb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpb.nsg13_lv_pmos[vdss])
let bias_mpr_margin_v = abs(@n.xdut.xbias.xmpr.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpr.nsg13_lv_pmos[vdss])
let bias_mpw_margin_v = abs(@n.xdut.xbias.xmpw.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpw.nsg13_lv_pmos[vdss])
let bias_mpl_margin_v = abs(@n.xdut.xbias.xmpl.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpl.nsg13_lv_pmos[vdss])
let bias_mn3_margin_v = abs(@n.xdut.xbias.xmn3.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmn3.nsg13_lv_nmos[vdss])
let bias_mn4_margin_v = abs(@n.xdut.xbias.xmn4.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmn4.nsg13_lv_nmos[vdss])
let bias_mp1_margin_v = abs(@n.xdut.xbias.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmp1.nsg13_lv_pmos[vdss])
let bias_mp2_margin_v = abs(@n.xdut.xbias.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmp2.nsg13_lv_pmos[vdss])
let bias_mc_margin_v = abs(@n.xdut.xbias.xmc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmc.nsg13_lv_pmos[vdss])
let bias_mn5_margin_v = abs(@n.xdut.xbias.xmn5.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmn5.nsg13_lv_nmos[vdss])
let bias_mw_margin_v = abs(@n.xdut.xbias.xmw.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmw.nsg13_lv_nmos[vdss])
let bias_mfc_margin_v = abs(@n.xdut.xbias.xmfc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmfc.nsg13_lv_nmos[vdss])
let bias_mf_margin_v = abs(@n.xdut.xbias.xmf.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmf.nsg13_lv_nmos[vdss])
let bias_mn7_margin_v = abs(@n.xdut.xbias.xmn7.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmn7.nsg13_lv_nmos[vdss])
let bias_ms_margin_v = abs(@n.xdut.xbias.xms.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xms.nsg13_lv_nmos[vdss])
let bias_margin_min_v = bias_mn1_margin_v
set bias_margin_least = mn1
if bias_mn2_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mn2_margin_v
  set bias_margin_least = mn2
end
if bias_mk1_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mk1_margin_v
  set bias_margin_least = mk1
end
if bias_mb_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mb_margin_v
  set bias_margin_least = mb
end
if bias_mt_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mt_margin_v
  set bias_margin_least = mt
end
if bias_mtc_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mtc_margin_v
  set bias_margin_least = mtc
end
if bias_mts_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mts_margin_v
  set bias_margin_least = mts
end
if bias_mr_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mr_margin_v
  set bias_margin_least = mr
end
if bias_mq_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mq_margin_v
  set bias_margin_least = mq
end
if bias_mqc_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mqc_margin_v
  set bias_margin_least = mqc
end
if bias_mpq_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mpq_margin_v
  set bias_margin_least = mpq
end
if bias_mpb_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mpb_margin_v
  set bias_margin_least = mpb
end
if bias_mpr_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mpr_margin_v
  set bias_margin_least = mpr
end
if bias_mpw_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mpw_margin_v
  set bias_margin_least = mpw
end
if bias_mpl_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mpl_margin_v
  set bias_margin_least = mpl
end
if bias_mn3_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mn3_margin_v
  set bias_margin_least = mn3
end
if bias_mn4_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mn4_margin_v
  set bias_margin_least = mn4
end
if bias_mp1_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mp1_margin_v
  set bias_margin_least = mp1
end
if bias_mp2_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mp2_margin_v
  set bias_margin_least = mp2
end
if bias_mc_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mc_margin_v
  set bias_margin_least = mc
end
if bias_mn5_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mn5_margin_v
  set bias_margin_least = mn5
end
if bias_mw_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mw_margin_v
  set bias_margin_least = mw
end
if bias_mfc_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mfc_margin_v
  set bias_margin_least = mfc
end
if bias_mf_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mf_margin_v
  set bias_margin_least = mf
end
if bias_mn7_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_mn7_margin_v
  set bias_margin_least = mn7
end
if bias_ms_margin_v < bias_margin_min_v
  let bias_margin_min_v = bias_ms_margin_v
  set bias_margin_least = ms
end
print bias_mn1_margin_v bias_mn2_margin_v bias_mk1_margin_v bias_mb_margin_v bias_mt_margin_v bias_mtc_margin_v bias_mts_margin_v
print bias_mr_margin_v bias_mq_margin_v bias_mqc_margin_v bias_mpq_margin_v bias_mpb_margin_v bias_mpr_margin_v bias_mpw_margin_v
print bias_mpl_margin_v bias_mn3_margin_v bias_mn4_margin_v bias_mp1_margin_v bias_mp2_margin_v bias_mc_margin_v bias_mn5_margin_v
print bias_mw_margin_v bias_mfc_margin_v bias_mf_margin_v bias_mn7_margin_v bias_ms_margin_v
echo "least bias margin: device $bias_margin_least"
print bias_margin_min_v
* X-node admittance at 2.44 GHz, one side of the differential mode: Y = i / (v_d / 2), i = 0.5.
ac lin 1 2.44g 2.44g
let yx = 1/(v(xp)-v(xn))
let cx_ff = imag(yx)/(2*pi*2.44e9)*1e15
let gx_ms = real(yx)*1e3
let pole_x_ghz = real(yx)/(2*pi*imag(yx)/(2*pi*2.44e9))/1e9
print cx_ff gx_ms pole_x_ghz

* At the LO peak: the LO+ phase up and the LO- phase down by the measured gate swing.
alter vofp dc = $peak
alter vofn dc = -$peak
op
let x_peak_v = v(xp)
let sw_on_margin_v = @n.xdut.xcore.xqd.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xqd.xm1.nsg13_lv_nmos[vdss]
let sw_on4_margin_v = @n.xdut.xcore.xqd.xm4.nsg13_lv_nmos[vds] - @n.xdut.xcore.xqd.xm4.nsg13_lv_nmos[vdss]
let isw_peak_ma = @n.xdut.xcore.xqd.xm1.nsg13_lv_nmos[ids]*1e3
let pair_peak_margin_v = @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[vdss]
let bleed_peak_headroom_v = v(vdd) - v(xp)
print x_peak_v sw_on_margin_v sw_on4_margin_v isw_peak_ma pair_peak_margin_v bleed_peak_headroom_v
.endc
.end
