* Trabim bias servo: start-up and return ratio (plan, revision after the corners, lever 2; review RC8)
*******************************************************************************
* servo.sp   servo start-up and loop stability
*******************************************************************************
* The servo MPS (gate vs, from the OTA MOA..MOT, CCS) holds I_head where it
* binds; I_R = min(I_cl, I_head). Run by benches/servo.py, which moves MPS's
* gate from vs to a new net vsg in the bias (a 0 V source, vlb, joins them),
* so the loop can be broken there. Checks at the corner's vdd:
* 1. start-up, tail current MT1 at 20 us against its operating point, in %,
*    from three starts: VDD ramped from 0 in 5 us; a zero state (VDD up,
*    VBN, GB, vs, hh, IREF held at 0 V by .ic); an off state (VDD up, VBN,
*    GB, hh, IREF at 0 V, vs and mpd at VDD: every source off).
* 2. return ratio at MPS's gate by double injection (Tian; Middlebrook's
*    general form): T_v = -v(vs)/v(vsg) with vlb driven, T_i = i_x/i_y with
*    ilb driven into vs, T = (T_v T_i - 1) / (T_v + T_i + 2). Exact for a
*    bilateral break: the OTA keeps MPS's gate load and the DC point holds,
*    where a large-L break would take the gate's capacitance off vs.
*    Where the clamp binds (MPS in triode, the OTA railed) the loop is open
*    by design: the bench says so, prints that T, and reads the figures with
*    I_head lowered to I_cl / 1.1 (a sink at hh, the replica's bottom), so
*    that the servo binds as deep as at ss_hot as built (I_cl/I_R 1.05 to
*    1.10 where it binds), at the corner's own current.
*    Printed only: T with MPC shorted, the servo at full gain.
* Prints servo_startup_error_pct (worst start), servo_t_dc_db, servo_ugf_hz,
* servo_pm_deg, servo_clamp_lifted, and the figures behind them.
.include ../cells/trabim.spice

*---- conditions --------------------------------------------------------------
.param vdd=1.2
* zero = 0: VDD ramps from 0; zero = 1: VDD at vdd from t = 0
.param zero=0  tramp=5u
* off = 1: vs and mpd start at VDD in the zero-state run
.param off=0

*---- sources -----------------------------------------------------------------
vdd   vdd   0     pwl(0 {zero*vdd} {tramp} {vdd})
* IREF, 50 uA from a PMOS mirror output: within 1 % down to 0.2 V across
* it, none at 0 V (as bench startup)
biref vdd   iref  i=50u*tanh(max(v(vdd,iref),0)/0.075)
* RF terminations, 100 ohm
rsp   rfp   0     50
rsn   rfn   0     50
* LO off: pins through 50 ohm to the LO's mean level
vlo   lodc  0     0.6
rlop  lodc  lop   50
rlon  lodc  lon   50
* IF load
rload ifp   ifn   10k
cload ifp   ifn   1p
xdut  vdd 0 iref rfp rfn lop lon ifp ifn trabim

*---- loop break at MPS's gate ------------------------------------------------
* vs: OTA output and CCS; vsg: MPS's gate
vlb   xdut.xbias.vsg  xdut.xbias.vs  dc 0  ac 0
ilb   0     xdut.xbias.vs  dc 0  ac 0
* MPC shorted by 1 ohm when altered; open otherwise
rlift vdd   xdut.xbias.pc  1e15
* I_head lowered: a sink at hh adds to the replica's drop
ilift xdut.xbias.hh   0  dc 0

*---- zero state --------------------------------------------------------------
.ic v(xdut.vbn)=0 v(xdut.xbias.gb)=0 v(xdut.xbias.hh)=0 v(iref)=0
.ic v(xdut.xbias.vs)={off*vdd} v(xdut.xbias.mpd)={off*vdd}

.options method=gear reltol=1e-4 maxord=2
.control
*---- operating point at vdd --------------------------------------------------
alterparam zero=1
reset
op
let itail_op_ma  = @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]*1e3
let iref_op_ua   = abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[ids])*1e6
let icl_op_ua    = abs(@n.xdut.xbias.xmpd.nsg13_lv_pmos[ids])*1e6
let vs_op_v      = v(xdut.xbias.vs)
let vds_mpc_v    = abs(@n.xdut.xbias.xmpc.nsg13_lv_pmos[vds])
let vds_mps_v    = abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[vds])
print itail_op_ma iref_op_ua icl_op_ua vs_op_v vds_mpc_v vds_mps_v
set icl_ua = $&icl_op_ua
* the replica's resistance and the current that puts Y across it
let rh_ohm       = (v(vdd) - v(xdut.xbias.hh))/abs(@n.xdut.xbias.xmh.nsg13_lv_nmos[ids])
let ihead_cp_a   = (v(vdd) - v(xdut.xbias.yy))/rh_ohm
let imh_per_ir   = abs(@n.xdut.xbias.xmh.nsg13_lv_nmos[ids])/abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[ids])
* the sink that sets I_head = I_cl / 1.1: the servo then binds as deep as at
* ss_hot as built, at the corner's own current
let ilift_a      = ihead_cp_a - imh_per_ir*icl_op_ua*1e-6/1.1
set ilift_set = $&ilift_a
* set keeps 6 digits: the tail current goes as its value and the rest
set s_itail_hi = $&itail_op_ma
let itail_rest = itail_op_ma - $s_itail_hi
set s_itail_lo = $&itail_rest
* the limb with the lesser Vds is in triode, the other binds
* (a shell variable: vectors stay in the plot that made them)
set lifted = 0
if vds_mps_v < vds_mpc_v
  set lifted = 1
end

*---- return ratio, three states ----------------------------------------------
* k = 1 as built; k = 2 MPC shorted by 1 ohm, the servo's own loop at full
* gain (MPS undegenerated), printed only; k = 3, where the clamp binds,
* I_head lowered to I_cl / 1.1 by a sink at hh, so that the servo binds as
* deep as at ss_hot. Each takes T_v, then T_i, and T from both.
set ihead_ua = 0
foreach k 1 2 3
  if $k = 3
    if $lifted < 0.5
      echo "servo binds at this corner: its figures are those as built"
      break
    end
  end
  alter rlift = 1e15
  alter ilift dc = 0
  if $k = 2
    alter rlift = 1
  end
  if $k = 3
    alter ilift dc = $ilift_set
  end
  op
  let k_iref_ua = abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[ids])*1e6
  let k_icl_ua  = abs(@n.xdut.xbias.xmpd.nsg13_lv_pmos[ids])*1e6
  let k_vs_v    = v(xdut.xbias.vs)
  let k_mpc     = abs(@n.xdut.xbias.xmpc.nsg13_lv_pmos[vds])
  let k_mps     = abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[vds])
  let k_itail_ma = @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]*1e3
  set kv_iref = $&k_iref_ua
  set kv_icl  = $&k_icl_ua
  set kv_vs   = $&k_vs_v
  set kv_tail = $&k_itail_ma
  if $k = 2
    set ihead_ua = $&k_iref_ua
  end
  if $k = 3
    if k_mpc > k_mps
      echo "Error: with I_head lowered the clamp still binds"
    end
  end
  alter vlb acmag = 1
  alter ilb acmag = 0
  ac dec 20 1 10g
  let tv = -v(xdut.xbias.vs)/v(xdut.xbias.vsg)
  set p_v = $curplot
  alter vlb acmag = 0
  alter ilb acmag = 1
  ac dec 20 1 10g
  let ti = (1 + i(vlb))/(-i(vlb))
  let t_ret = ({$p_v}.tv*ti - 1)/({$p_v}.tv + ti + 2)
  let t_mag = mag(t_ret)
  let t_ph  = 180/pi*cph(t_ret)
  let t_dc_db = db(t_ret[0])
  * start values that no run gives, so a measure that fails shows
  let ugf = -1
  let ugf_last = -1
  let ph_ugf = 999
  if t_mag[0] > 1
    meas ac ugf when t_mag=1 fall=1
    meas ac ugf_last when t_mag=1 fall=last
    meas ac ph_ugf find t_ph at=ugf
  end
  set kv_tdc   = $&t_dc_db
  set kv_ugf   = $&ugf
  set kv_ugfl  = $&ugf_last
  set kv_ph    = $&ph_ugf
  set kv_gm    = 999
  if vecmin(t_ph) < -180
    meas ac f180 when t_ph=-180 fall=1
    meas ac t180 find t_mag at=f180
    let gmar = -db(t180)
    set kv_gm = $&gmar
  end
  alter rlift = 1e15
  alter ilift dc = 0
  * the state's figures, in shell variables for the last plot
  if $k = 1
    set s1_iref = $kv_iref
    set s1_vs = $kv_vs
    set s1_tdc = $kv_tdc
    set s1_ugf = $kv_ugf
    set s1_ugfl = $kv_ugfl
    set s1_ph = $kv_ph
    set s1_gm = $kv_gm
  end
  if $k = 2
    set s2_iref = $kv_iref
    set s2_tail = $kv_tail
    set s2_tdc = $kv_tdc
    set s2_ugf = $kv_ugf
    set s2_ph = $kv_ph
  end
  if $k = 3
    set s3_iref = $kv_iref
    set s3_icl = $kv_icl
    set s3_vs = $kv_vs
    set s3_tdc = $kv_tdc
    set s3_ugf = $kv_ugf
    set s3_ugfl = $kv_ugfl
    set s3_ph = $kv_ph
    set s3_gm = $kv_gm
  end
end

*---- loop figures ------------------------------------------------------------
let servo_clamp_lifted = $lifted
* T is positive at DC for negative feedback; its phase falls from 0, and
* the margin is 180 degrees plus the phase at |T| = 1
let servo_asbuilt_t_dc_db = $s1_tdc
let servo_asbuilt_vs_v    = $s1_vs
print servo_asbuilt_t_dc_db servo_asbuilt_vs_v
let servo_short_t_dc_db   = $s2_tdc
let servo_short_iref_ua   = $s2_iref
let servo_short_itail_ma  = $s2_tail
let servo_short_ugf_hz    = $s2_ugf
let servo_short_pm_deg    = 180 + $s2_ph
print servo_short_iref_ua servo_short_itail_ma servo_short_t_dc_db servo_short_ugf_hz servo_short_pm_deg
if $lifted > 0.5
  echo "servo loop open by design at this corner: the clamp binds (I_R = I_cl), MPS is in triode and the OTA railed"
  echo "servo figures: I_head lowered to I_cl / 1.1, so that the servo binds"
  let servo_lift_icl_ua      = $s3_icl
  let servo_lift_iref_ua     = $s3_iref
  let servo_lift_vs_v        = $s3_vs
  let servo_lift_ratio       = servo_lift_icl_ua/servo_lift_iref_ua
  print servo_lift_icl_ua servo_lift_iref_ua servo_lift_ratio servo_lift_vs_v
  let servo_t_dc_db          = $s3_tdc
  let servo_ugf_hz           = $s3_ugf
  let servo_ugf_last_hz      = $s3_ugfl
  let servo_ph_ugf           = $s3_ph
  let servo_gain_margin_db   = $s3_gm
else
  let servo_t_dc_db          = $s1_tdc
  let servo_ugf_hz           = $s1_ugf
  let servo_ugf_last_hz      = $s1_ugfl
  let servo_ph_ugf           = $s1_ph
  let servo_gain_margin_db   = $s1_gm
end
if servo_ugf_hz < 0
  echo "Error: the servo's |T| never falls through 1"
end
if servo_ph_ugf > 900
  echo "Error: the phase at the servo's unity crossing did not read"
end
let servo_pm_deg = 180 + servo_ph_ugf
print servo_t_dc_db servo_ugf_hz servo_ugf_last_hz servo_ph_ugf servo_clamp_lifted servo_pm_deg
if servo_gain_margin_db > 900
  echo "servo phase stays above -180 degrees to 10 GHz: no gain-margin crossing"
else
  print servo_gain_margin_db
end
destroy all

*---- start-up from the supply ramp -------------------------------------------
alterparam zero=0
reset
save @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmps.nsg13_lv_pmos[ids]
tran 10n 20u 0 20n
let it_err = (@n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]*1e3/($s_itail_hi + $s_itail_lo) - 1)*100
let ir_ua  = abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[ids])*1e6
let err_ramp = -999
meas tran err_ramp find it_err at=20u
meas tran ir_ramp_20u_ua find ir_ua at=20u
let it_abs = abs(it_err)
let servo_ramp_settle_s = -1
* time to within 1 %, printed only; none where it does not start
if abs(err_ramp) < 1
  meas tran servo_ramp_settle_s when it_abs=1 fall=last
end
if err_ramp < -900
  echo "Error: the ramp start's tail did not read"
end
let servo_ramp_error_pct = abs(err_ramp)
set s_ramp = $&servo_ramp_error_pct
print servo_ramp_error_pct servo_ramp_settle_s ir_ramp_20u_ua
destroy all

*---- start-up from the zero state --------------------------------------------
alterparam zero=1
reset
save @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmps.nsg13_lv_pmos[ids]
tran 10n 20u 0 20n
let it_err = (@n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]*1e3/($s_itail_hi + $s_itail_lo) - 1)*100
let ir_ua  = abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[ids])*1e6
let err_zero = -999
meas tran err_zero find it_err at=20u
meas tran ir_zero_20u_ua find ir_ua at=20u
let it_abs = abs(it_err)
let servo_zero_settle_s = -1
* time to within 1 %, printed only; none where it does not start
if abs(err_zero) < 1
  meas tran servo_zero_settle_s when it_abs=1 fall=last
end
if err_zero < -900
  echo "Error: the zero-state start's tail did not read"
end
let servo_zero_error_pct = abs(err_zero)
set s_zero = $&servo_zero_error_pct
print servo_zero_error_pct servo_zero_settle_s ir_zero_20u_ua
destroy all

*---- start-up from the off state ---------------------------------------------
alterparam zero=1
alterparam off=1
reset
save @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmps.nsg13_lv_pmos[ids]
tran 10n 20u 0 20n
let it_err = (@n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]*1e3/($s_itail_hi + $s_itail_lo) - 1)*100
let ir_ua  = abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[ids])*1e6
let err_off = -999
meas tran err_off find it_err at=20u
meas tran ir_off_20u_ua find ir_ua at=20u
let it_abs = abs(it_err)
let servo_off_settle_s = -1
* time to within 1 %, printed only; none where it does not start
if abs(err_off) < 1
  meas tran servo_off_settle_s when it_abs=1 fall=last
end
if err_off < -900
  echo "Error: the off-state start's tail did not read"
end
let servo_off_error_pct = abs(err_off)
print servo_off_error_pct servo_off_settle_s ir_off_20u_ua

*---- figures -----------------------------------------------------------------
let servo_ramp_error_pct = $s_ramp
let servo_zero_error_pct = $s_zero
let servo_startup_error_pct = servo_ramp_error_pct
if servo_zero_error_pct > servo_startup_error_pct
  let servo_startup_error_pct = servo_zero_error_pct
end
if servo_off_error_pct > servo_startup_error_pct
  let servo_startup_error_pct = servo_off_error_pct
end
print servo_startup_error_pct
.endc
.end
