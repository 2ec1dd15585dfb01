* Trabim operating point over the LO cycle (review DR2, DR4, DR6, DR7, RV1, RC1, RC8, RC9)
*******************************************************************************
* oppoint.sp   X over the LO cycle, margins, stack, X pole
*******************************************************************************
* LO running, no RF: X's lowest and highest level over one LO cycle and the
* gate swing. Then quasi-static points through VLOP/VLON: at crossing the
* currents, b_eff, tail and bias margins, the supply stack and X's pole
* (Re(Y)/(2 pi C), C = Im(Y)/(2 pi 2.44 GHz)); at the LO peak (offset by the
* measured gate swing) X and the on switch's margin. Vdsat is PSP's vdss.
* Device probes name schematic instances.
* tail_ratio_err_pct  tail current over 30 I_R, less 1, in %; I_R is MPS's
*                     current into the tail reference (dn)
* iref_ratio          I_R over 50 uA x 260 / rsh_rppd (the trial's ideal)
* off_*_mv            a replica's Vds less the tail's
* pair_vds_xmin_v     the pair's Vds at the lowest X (dr4 as revised)
* bias_margin_min_v   least Vds - Vdsat of the bias devices held saturated
* iref_headroom_v     VDD less the IREF pin's voltage
* A measure starts at a value that no run gives; if it stays there, an
* "Error" line voids the run.
.include ../cells/trabim.spice
.include trabim_open.spice
.include lo_source.spice

.param vdd=1.2
* the corner's rppd sheet resistance, as the kit's library sets it
.csparam rsh_corner={rsh_rppd}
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
xdut vdd 0 iref 0 rfp rfn lop lon ifp ifn vlop vlon vlo vbn vrf vbp vbpc gp gn xp xn op on trabim_open

.options method=gear reltol=1e-4 maxord=2
.control
save v(xp) v(xn) v(vlo) v(xdut.glp)
tran 2p 5.9n 0 2p
* One LO cycle (413 ps) from 5.4 ns.
let x_min_v = -9
let x_max_v = -9
let glp_max = -9
let glp_min = 9
meas tran x_min_v min v(xp) from=5.4n to=5.813n
meas tran x_max_v max v(xp) from=5.4n to=5.813n
set xmin = $&x_min_v
set xmax = $&x_max_v
meas tran glp_max max v(xdut.glp) from=5.4n to=5.813n
meas tran glp_min min v(xdut.glp) from=5.4n to=5.813n
if x_min_v < -1
  echo "Error: measure x_min_v did not run"
end
if x_max_v < -1
  echo "Error: measure x_max_v did not run"
end
if glp_max < -1
  echo "Error: measure glp_max did not run"
end
if glp_min > 1
  echo "Error: measure glp_min did not run"
end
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
let tail_vdsat_v = @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[vdss]
let tail_margin_v = tail_vds_v - tail_vdsat_v
let pair_margin_v = @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[vdss]
let bleed_margin_v = abs(@n.xdut.xcore.xbl.xmb1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xbl.xmb1.nsg13_lv_pmos[vdss])
let casc_margin_v = abs(@n.xdut.xcore.xbl.xmc1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xbl.xmc1.nsg13_lv_pmos[vdss])
let x_cross_v = v(xp)
let op_dc_v = v(op)
let vlo_v = v(vlo)
let vrf_v = v(vrf)
print b_eff itail_ma ibleed_ma isw_cross_ma isw_pair_ma tail_vds_v tail_vdsat_v tail_margin_v pair_margin_v
* The supply stack, share by share (review RV1): tail, pair at the lowest X,
* X ripple over the LO cycle, on switch at the highest X, load drop. They add
* to VDD; the IF swing at -20 dBm (bench compression) comes out of the switch.
let stack_tail_v = tail_vds_v
let stack_pair_v = $xmin - tail_vds_v
let stack_ripple_v = $xmax - $xmin
let stack_switch_v = op_dc_v - $xmax
let stack_load_v = v(vdd) - op_dc_v
print stack_tail_v stack_pair_v stack_ripple_v stack_switch_v stack_load_v
* dr4 as revised (RC9): the pair's Vds at the lowest X, the stack's pair share
let pair_vds_xmin_v = $xmin - tail_vds_v
print pair_vds_xmin_v
print bleed_margin_v casc_margin_v x_cross_v op_dc_v vlo_v vrf_v

*---- tail against its reference (DR6, RC1, RC8, RC9) -------------------------
* I_R, the current of MPS into dn, feeds MN1 (2 units); the tail is 60
* units, so its ideal is 30 I_R. I_cl is the clamp's own current (MPD).
let iref_a             = abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[ids])
let imvb_ua            = abs(@n.xdut.xbias.xmvb.nsg13_lv_nmos[ids])*1e6
print imvb_ua
let icl_a              = abs(@n.xdut.xbias.xmpd.nsg13_lv_pmos[ids])
let iref_ua            = iref_a*1e6
let icl_ua             = icl_a*1e6
let tail_ratio_err_pct = (itail/(30*iref_a) - 1)*100
* the trial's ideal, 50 uA x 260 / rsh_rppd, the sheet resistance of the
* corner as the kit's resistor library sets it
let rsh_rppd_ohm       = rsh_corner
let iref_ideal_ua      = 50*260/rsh_rppd_ohm
let iref_ratio         = iref_ua/iref_ideal_ua
let iref_over_icl      = iref_a/icl_a
print tail_ratio_err_pct iref_ua icl_ua iref_over_icl rsh_rppd_ohm iref_ideal_ua iref_ratio
* the IREF pin: the room its reference's PMOS mirror has is VDD less it
let iref_pin_v         = v(iref)
let iref_headroom_v    = v(vdd) - v(iref)
print iref_pin_v iref_headroom_v
* the limb with the lesser Vds is the one in triode; the other binds
let vds_mpc_v          = abs(@n.xdut.xbias.xmpc.nsg13_lv_pmos[vds])
let vds_mps_v          = abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[vds])
let limb_servo_binds   = 0
if vds_mpc_v < vds_mps_v
  set limb_triode = mpc
  set limb_other  = mps
  let limb_servo_binds = 1
  echo "binding limb: servo (I_head); MPC in triode"
else
  set limb_triode = mps
  set limb_other  = mpc
  echo "binding limb: clamp (I_cl); MPS in triode"
end
print limb_servo_binds
* Replicas' Vds less the tail's, in mV: MN1 at n1, MN3 at n3, MQ at yq, MH
* at yh.
let off_mn1_mv         = (@n.xdut.xbias.xmn1.nsg13_lv_nmos[vds] - tail_vds_v)*1e3
let off_mn3_mv         = (@n.xdut.xbias.xmn3.nsg13_lv_nmos[vds] - tail_vds_v)*1e3
let off_mq_mv          = (@n.xdut.xbias.xmq.nsg13_lv_nmos[vds]  - tail_vds_v)*1e3
let off_mh_mv          = (@n.xdut.xbias.xmh.nsg13_lv_nmos[vds]  - tail_vds_v)*1e3
print off_mn1_mv off_mn3_mv off_mq_mv off_mh_mv
* servo nodes: Y target, H replica, OTA output, S, VBN, GB
let bias_yy_v          = v(xdut.xbias.yy)
let bias_hh_v          = v(xdut.xbias.hh)
let bias_vs_v          = v(xdut.xbias.vs)
let bias_s1_v          = v(xdut.xbias.s1)
let bias_vbn_v         = v(vbn)
let bias_gb_v          = v(xdut.xbias.gb)
print bias_yy_v bias_hh_v bias_vs_v bias_s1_v bias_vbn_v bias_gb_v

*---- bias devices' Vds - Vdsat (DR7, RC9) ------------------------------------
* Apart: the replicas at the knee by design (MN1, MN3, MQ, MH at the tail's
* Vds), the series limb in triode (MPC or MPS, the lesser Vds), the start-up
* pull-down MSU and, where the clamp binds, the OTA's output device MOD:
* the servo's loop is then open and the OTA railed low (vs near 0 V), so
* MPS is fully on. Apart too, the diodes (MD, MPD, MOC, MVB, MB, MR, MPQ,
* MPV, MC, MW, MS): their Vds is their Vgs. In weak inversion at the hot
* corners PSP's vdss exceeds a diode's Vgs, where its current is still
* within exp(-Vds/VT), under 1 %, of the saturated one. MTS sits about
* 55 mV above its knee and is held. The least of the rest, the other limb
* included, is the row's figure. Not listed: MST, the start-up device, off
* in operation.
foreach d mn1 mn3 mq mh mts md mvf moc mod msu mhc mn2 mvb mb mt mtc mr mqc mn4 mn5 mw mfc mf mn7 ms
  let bias_{$d}_margin_v = abs(@n.xdut.xbias.x{$d}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.x{$d}.nsg13_lv_nmos[vdss])
end
foreach d mpd mpc mps moa mob mot mpq mpb mpr mpw mpl mp1 mp2 mpv mc
  let bias_{$d}_margin_v = abs(@n.xdut.xbias.x{$d}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.x{$d}.nsg13_lv_pmos[vdss])
end
echo "bias at the knee by design:"
print bias_mn1_margin_v bias_mn3_margin_v bias_mq_margin_v bias_mh_margin_v
echo "bias series limb, $limb_triode in triode by design:"
print bias_mpc_margin_v bias_mps_margin_v bias_mod_margin_v bias_msu_margin_v
let bias_limb_triode_margin_v = bias_{$limb_triode}_margin_v
print bias_limb_triode_margin_v
echo "bias diodes, Vds = Vgs:"
print bias_md_margin_v bias_mpd_margin_v bias_moc_margin_v bias_mvb_margin_v bias_mb_margin_v bias_mr_margin_v
print bias_mpq_margin_v bias_mpv_margin_v bias_mc_margin_v bias_mw_margin_v bias_ms_margin_v
echo "bias held saturated:"
let bias_margin_min_v = bias_{$limb_other}_margin_v
set bias_margin_least = $limb_other
set bias_held = ( mvf moa mob mot mhc mn2 mt mtc mts mqc mpb mpr mpw mpl mn4 mp1 mp2 mn5 mfc mf mn7 )
* MOD is held only where the servo binds
if vds_mpc_v < vds_mps_v
  set bias_held = ( $bias_held mod )
end
foreach d $bias_held
  let bias_m = bias_{$d}_margin_v
  if bias_m < bias_margin_min_v
    let bias_margin_min_v = bias_m
    set bias_margin_least = $d
  end
end
print bias_mvf_margin_v bias_moa_margin_v bias_mob_margin_v bias_mot_margin_v bias_mhc_margin_v bias_mn2_margin_v
print bias_mt_margin_v bias_mtc_margin_v bias_mts_margin_v bias_mqc_margin_v bias_mpb_margin_v bias_mpr_margin_v
print bias_mpw_margin_v bias_mpl_margin_v bias_mn4_margin_v bias_mp1_margin_v bias_mp2_margin_v bias_mn5_margin_v
print bias_mfc_margin_v bias_mf_margin_v bias_mn7_margin_v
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
