* Trabim bias: start-up of both loops, GB loop gain, reference step
*******************************************************************************
* startup.sp   bias start-up, GB loop gain, reference step
*******************************************************************************
* The bias loop MQ/MQC -> MPQ -> MPB -> MB (GB), with MN2 gated at GB, has a
* zero-current state that MST clears; the reference's servo (OTA -> MPS ->
* I_R -> MH -> RH) has one that CCS and MSU clear. Its return ratio is bench
* servo's. Three checks at the corner's vdd:
* 1. start-up: VDD from 0 in 5 us; from a zero state (GB, VBN, vs, hh,
*    IREF and ir held at 0 V by .ic, VDD already up); and from an off state
*    (as the zero state, with vs and mpd at VDD: MPC and MPS off); tail
*    current MT1 at 20 us against the operating point, in %. PD is tied
*    low; the start-up from power-down is bench wakeup's.
* 2. return ratio at GB: AC current itest into GB, T = i_ret / (itest + i_ret)
*    with i_ret = -gm(MPB) v(vq) + gm(MST) v(VBN), the currents that the loop
*    returns into GB. Its local load (MB, gds of MPB and MST, gate caps) takes
*    itest + i_ret, and the closed loop is 1 / (1 - T). The overlaps from
*    VBN and vq into GB (MN2, MQC, MPB) stay in the local load; at 10 MHz
*    they return about 5 % of i_ret at tt.
* 3. 5 uA more through MVF at 21 us in the ramp run, a sink at R_cl's
*    top; tail overshoot beyond its final step where the clamp binds (I_R =
*    I_cl); where the servo binds the tail follows I_head, and the step is
*    printed only. IREF itself moves I_cl only through Vgs(MD), 1 % for 5 %.
* Prints startup_error_pct (worst of the three starts), startup_off_error_pct
* (the off state, which only the servo's start-up path clears), loop_gain_max,
* loop_pm_deg and step_overshoot_pct, with the figures behind them, and the
* time each start takes to come within 1 %.
.include ../cells/trabim.spice

*---- sources -----------------------------------------------------------------
* zero = 0: VDD ramps from 0; zero = 1: VDD at vdd from t = 0
.param vdd=1.2 zero=0 tramp=5u
* off = 1: vs and mpd start at VDD in the zero-state run
.param off=0
vdd   vdd   0     pwl(0 {zero*vdd} {tramp} {vdd})
* IREF setting in uA
vset  iset  0     50
* the clamp's step: 5 uA more through MVF at 21 us, the tail about 5 %
istep xdut.xbias.scl 0 pwl(0 0 21u 0 21.02u 5u)
* An ideal source would push 50 uA into IREF above a low VDD. This one is a
* PMOS mirror output: within 1 % down to 0.2 V across it, none at 0 V.
biref vdd   iref  i=v(iset)*1e-6*tanh(max(v(vdd,iref),0)/0.075)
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
* AC test current into GB, 0 in DC and transient
itest 0     xdut.xbias.gb  dc 0 ac 1
xdut  vdd 0 iref 0 rfp rfn lop lon ifp ifn trabim

*---- zero state --------------------------------------------------------------
* Every transient starts here; the ramp's starts at VDD = 0, where it holds.
.ic v(xdut.xbias.gb)=0 v(xdut.vbn)=0 v(xdut.xbias.hh)=0 v(iref)=0 v(xdut.xbias.ir)=0
.ic v(xdut.xbias.vs)={off*vdd} v(xdut.xbias.mpd)={off*vdd}

.options method=gear reltol=1e-4 maxord=2
.control
*---- operating point at vdd --------------------------------------------------
alterparam zero=1
reset
op
let itail_op_ma  = @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]*1e3
let gb_op_v      = v(xdut.xbias.gb)
let gm_mpb       = @n.xdut.xbias.xmpb.nsg13_lv_pmos[gm]
let gm_mst       = @n.xdut.xbias.xmst.nsg13_lv_nmos[gm]
* GB's local conductance: MB, and the output sides of MPB and MST
let g_mb         = @n.xdut.xbias.xmb.nsg13_lv_nmos[gm] + @n.xdut.xbias.xmb.nsg13_lv_nmos[gds]
let g_mpb        = @n.xdut.xbias.xmpb.nsg13_lv_pmos[gds]
let g_mst        = @n.xdut.xbias.xmst.nsg13_lv_nmos[gm] + @n.xdut.xbias.xmst.nsg13_lv_nmos[gds]
let g_local      = g_mb + g_mpb + g_mst + @n.xdut.xbias.xmst.nsg13_lv_nmos[gmb]
print itail_op_ma gb_op_v gm_mpb gm_mst
* I_cl is the tail's input only where the clamp binds: the OTA railed low
* (vs under 50 mV), MPS fully on; where the servo binds or takes part, near
* the limbs' crossing, the tail follows I_head, not I_cl
set servo_binds = 0
if v(xdut.xbias.vs) > 0.05
  set servo_binds = 1
end
* set keeps 6 digits: the tail current goes as its value and the rest
set s_itail_hi = $&itail_op_ma
let itail_rest = itail_op_ma - $s_itail_hi
set s_itail_lo = $&itail_rest
set s_gm_mpb   = $&gm_mpb
set s_gm_mst   = $&gm_mst
set s_g_local  = $&g_local

*---- return ratio at GB ------------------------------------------------------
ac dec 20 1k 10g
let i_ret  = -$s_gm_mpb*v(xdut.xbias.vq) + $s_gm_mst*v(xdut.vbn)
let i_load = 1 + i_ret
let t_ret  = i_ret/i_load
let t_mag  = mag(t_ret)
let t_ph   = 180/pi*ph(t_ret)
* T at 1 kHz: negative is negative feedback
let loop_t_dc      = real(t_ret[0])
* GB's local conductance from the AC run, against the devices' sum
let loop_g_ac_us   = real(i_load[0]/v(xdut.xbias.gb)[0])*1e6
let loop_g_dev_us  = $s_g_local*1e6
* the peak and its frequency; the figure takes all digits
meas ac loop_t_peak max t_mag
let loop_gain_max  = vecmax(t_mag)
if loop_gain_max >= 1
  meas ac loop_f_unity_hz when t_mag=1 fall=last
  meas ac loop_ph_unity_deg find t_ph at=loop_f_unity_hz
  let loop_pm_deg  = abs(loop_ph_unity_deg)
else
  let loop_pm_deg  = 180
  echo "loop: |T| stays under 1 at every frequency, no unity crossing, so the loop cannot ring"
end
print loop_t_dc loop_g_ac_us loop_g_dev_us
print loop_gain_max loop_pm_deg

*---- start-up from the zero state --------------------------------------------
save @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids] xdut.xbias.gb
tran 10n 20u 0 20n
* meas keeps the 7 digits it prints: it reads the error, not the current
let it_zero = @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]*1e3
let it_zero_err = (it_zero/($s_itail_hi + $s_itail_lo) - 1)*100
meas tran err_zero_20u find it_zero_err at=20u
meas tran gb_zero_20u  find v(xdut.xbias.gb) at=20u
* time to within 1 %, printed only
let it_zero_abs = abs(it_zero_err)
meas tran startup_zero_settle_s when it_zero_abs=1 fall=last
let zero_error_pct = abs(err_zero_20u)
set s_zero_error = $&zero_error_pct
set s_zero_gb    = $&gb_zero_20u
delete all

*---- start-up from the off state ---------------------------------------------
alterparam off=1
reset
save @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]
tran 10n 20u 0 20n
let it_off = @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]*1e3
let it_off_err = (it_off/($s_itail_hi + $s_itail_lo) - 1)*100
meas tran err_off_20u find it_off_err at=20u
let it_off_abs = abs(it_off_err)
meas tran startup_off_settle_s when it_off_abs=1 fall=last
let off_error_pct = abs(err_off_20u)
set s_off_error = $&off_error_pct
delete all
alterparam off=0

*---- start-up from the supply ramp, then the IREF step -----------------------
alterparam zero=0
reset
save @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids] xdut.xbias.gb
tran 10n 30u 0 20n
let it_ramp = @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]*1e3
let it_ramp_err = (it_ramp/($s_itail_hi + $s_itail_lo) - 1)*100
meas tran err_ramp_20u find it_ramp_err at=20u
meas tran gb_ramp_20u  find v(xdut.xbias.gb) at=20u
let it_ramp_abs = abs(it_ramp_err)
meas tran startup_settle_s when it_ramp_abs=1 fall=last to=20u
meas tran it_step_pre  find it_ramp at=21u
meas tran it_step_fin  find it_ramp at=30u
meas tran it_step_max  max it_ramp from=21u to=30u

*---- figures -----------------------------------------------------------------
let startup_tail_error_pct = abs(err_ramp_20u)
let startup_gb_v           = gb_ramp_20u
let startup_zero_gb_v      = $s_zero_gb
let startup_zero_error_pct = $s_zero_error
let startup_off_error_pct  = $s_off_error
let startup_error_pct      = startup_tail_error_pct
if startup_zero_error_pct > startup_error_pct
  let startup_error_pct    = startup_zero_error_pct
end
if startup_off_error_pct > startup_error_pct
  let startup_error_pct    = startup_off_error_pct
end
print startup_tail_error_pct startup_gb_v startup_zero_gb_v startup_zero_error_pct
print startup_off_error_pct startup_error_pct
* step: final less value before, over value before; overshoot beyond it
let step_size_pct      = (it_step_fin - it_step_pre)/it_step_pre*100
let step_overshoot_pct = (it_step_max - it_step_fin)/(it_step_fin - it_step_pre)*100
let step_servo_binds = $servo_binds
if $servo_binds > 0.5
  echo "step: the servo binds at this corner, so the tail does not follow I_cl; the step is printed only"
  print step_servo_binds step_size_pct
else
  if step_size_pct < 2.5
    echo "ERROR: the tail moved under half of the 5 % clamp step"
  end
  print step_servo_binds step_size_pct step_overshoot_pct
end
.endc
.end
