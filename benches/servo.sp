* Trabim bias servo: return ratio (plan, revision after the corners, lever 2; review RC8)
*******************************************************************************
* servo.sp   the reference servo's loop stability
*******************************************************************************
* The servo MPS (gate vs, from the OTA MOA..MOT, CCS) holds I_head where it
* binds; I_R = min(I_cl, I_head). Run by benches/servo.py, which moves MPS's
* gate from vs to a new net vsg in the bias (a 0 V source, vlb, joins them),
* so the loop can be broken there. Its start-up is bench startup's, with the
* bias's other loop. At the corner's vdd, the return ratio at MPS's gate by
* double injection (Tian; Middlebrook's general form): T_v = -v(vs)/v(vsg)
* with vlb driven, T_i = i_x/i_y with ilb driven into vs, T = (T_v T_i - 1)
* / (T_v + T_i + 2). Exact for a bilateral break: the OTA keeps MPS's gate
* load and the DC point holds, where a large-L break would take the gate's
* capacitance off vs. Where the clamp binds (the OTA railed, vs under 50 mV)
* the loop is open by design: the bench says so, prints that T, and reads
* the figures with I_head lowered to I_cl / 1.1 (the OTA's target Y held
* higher), so that the servo binds as deep as at ss_hot as built (I_cl/I_R
* 1.05 to 1.10 where it binds), at the corner's own current. Printed only:
* T with MPC shorted, the servo at full gain.
* Prints servo_t_dc_db, servo_ugf_hz, servo_pm_deg, servo_clamp_lifted, and
* the figures behind them.
.include ../cells/trabim.spice

*---- conditions --------------------------------------------------------------
.param vdd=1.2

*---- sources -----------------------------------------------------------------
vdd   vdd   0     {vdd}
* IREF, the bench reference
iref  vdd   iref  50u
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
xdut  vdd 0 iref 0 rfp rfn lop lon ifp ifn trabim

*---- loop break at MPS's gate ------------------------------------------------
* vs: OTA output and CCS; vsg: MPS's gate
vlb   xdut.xbias.vsg  xdut.xbias.vs  dc 0  ac 0
ilb   0     xdut.xbias.vs  dc 0  ac 0
* MPC shorted by 1 ohm when altered; open otherwise
rlift vdd   xdut.xbias.pc  1e15
* I_head lowered: Y held higher by a source, open otherwise. A fixed sink at
* hh instead latches the bias off: with I_R zero it still holds hh under Y.
vylift ylift  0  dc 0
rylift ylift  xdut.xbias.yy  1e15

.options method=gear reltol=1e-4 maxord=2
.control
*---- operating point at vdd --------------------------------------------------
op
let itail_op_ma  = @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]*1e3
let iref_op_ua   = abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[ids])*1e6
let icl_op_ua    = abs(@n.xdut.xbias.xmpd.nsg13_lv_pmos[ids])*1e6
let vs_op_v      = v(xdut.xbias.vs)
let vds_mpc_v    = abs(@n.xdut.xbias.xmpc.nsg13_lv_pmos[vds])
let vds_mps_v    = abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[vds])
print itail_op_ma iref_op_ua icl_op_ua vs_op_v vds_mpc_v vds_mps_v
set icl_ua = $&icl_op_ua
* the replica's resistance, and its copy of I_R
let rh_ohm       = (v(vdd) - v(xdut.xbias.hh))/abs(@n.xdut.xbias.xmh.nsg13_lv_nmos[ids])
let imh_per_ir   = abs(@n.xdut.xbias.xmh.nsg13_lv_nmos[ids])/abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[ids])
* the target that sets I_head = I_cl / 1.1: the servo then binds as deep as at
* ss_hot as built, at the corner's own current
let ylift_v      = v(vdd) - imh_per_ir*icl_op_ua*1e-6/1.1*rh_ohm
set ylift_set = $&ylift_v
* the clamp binds where the OTA is railed low (vs under 50 mV)
* (a shell variable: vectors stay in the plot that made them)
set lifted = 0
if vs_op_v < 0.05
  set lifted = 1
end

*---- return ratio, three states ----------------------------------------------
* k = 1 as built; k = 2 MPC shorted by 1 ohm, the servo's own loop at full
* gain (MPS undegenerated), printed only; k = 3, where the clamp binds,
* I_head lowered to I_cl / 1.1 by Y held higher, so that the servo binds as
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
  alter rylift = 1e15
  if $k = 2
    alter rlift = 1
  end
  if $k = 3
    alter vylift dc = $ylift_set
    alter rylift = 1
  end
  op
  let k_iref_ua = abs(@n.xdut.xbias.xmps.nsg13_lv_pmos[ids])*1e6
  let k_icl_ua  = abs(@n.xdut.xbias.xmpd.nsg13_lv_pmos[ids])*1e6
  let k_vs_v    = v(xdut.xbias.vs)
  let k_itail_ma = @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]*1e3
  set kv_iref = $&k_iref_ua
  set kv_icl  = $&k_icl_ua
  set kv_vs   = $&k_vs_v
  set kv_tail = $&k_itail_ma
  if $k = 2
    set ihead_ua = $&k_iref_ua
  end
  if $k = 3
    if k_vs_v < 0.05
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
  alter rylift = 1e15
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
.endc
.end
