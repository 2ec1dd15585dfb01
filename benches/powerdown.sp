* Trabim power-down: supply current with PD high, the reference included
*******************************************************************************
* powerdown.sp   supply current and gate levels with PD high
*******************************************************************************
* PD high from the start. IREF comes from a PMOS mirror from VDD, as in
* bench startup; the bias clamps IREF to VDD in power-down, so the mirror
* gives no current. RF and LO at rest (their pins are AC-coupled). The
* current is the mean drawn from the supply source from 1 to 2 us of a
* transient from the operating point (the kit's notes: an idle current is
* taken from a transient), the mirror's included, since it hangs from VDD.
* Prints pd_idd_ua, with the operating point's figure, and pd_gate_off_mv:
* the largest distance of a bias or gate node from its off rail (VSS for
* NMOS gates, VDD for PMOS gates and IREF), the check that none floats;
* and pd_threshold_v, the PD level where the supply current, PD swept up
* from 0 V in DC, falls through half its value at PD = 0.
.include ../cells/trabim.spice

.param vdd=1.2

*---- sources -----------------------------------------------------------------
vdd   vdd   0     {vdd}
vpd   pd    0     {vdd}
* IREF setting in uA; a PMOS mirror output, within 1 % down to 0.2 V
vset  iset  0     50
biref vdd   iref  i=v(iset)*1e-6*tanh(max(v(vdd,iref),0)/0.075)
* RF terminations, LO at its mean level through 50 ohm, IF load
rsp   rfp   0     50
rsn   rfn   0     50
vlo   lodc  0     0.6
rlop  lodc  lop   50
rlon  lodc  lon   50
rload ifp   ifn   10k
cload ifp   ifn   1p
xdut  vdd 0 iref pd rfp rfn lop lon ifp ifn trabim

.options method=gear reltol=1e-4 maxord=2
.control
*---- operating point ---------------------------------------------------------
op
let pd_idd_op_ua = -i(vdd)*1e6
let vdd_v = v(vdd)
set s_vdd = $&vdd_v
print pd_idd_op_ua

*---- mean current from a transient -------------------------------------------
set lows  = ( xdut.vbn xdut.xbias.gb xdut.vbnc xdut.vrf xdut.vlo xdut.glp xdut.gln xdut.gp xdut.gn )
set lows  = ( $lows xdut.xbuf.gp xdut.xbuf.gn xdut.xbias.ir xdut.xbias.vw xdut.xbias.vs xdut.xbias.oa )
set lows  = ( $lows xdut.xbias.wk )
set highs = ( xdut.vbp xdut.vbpc xdut.xbias.mpd xdut.xbias.vq iref xdut.wkb xdut.pdi )
save i(vdd) $lows $highs
tran 10n 2u 0 10n
let isup = -i(vdd)
meas tran idd_avg avg isup from=1u to=2u
let pd_idd_ua = idd_avg*1e6
set s_idd = $&pd_idd_ua

*---- gate levels -------------------------------------------------------------
let pd_gate_off_mv = 0
* each node's last point, at 2 us
foreach n $lows
  let vn = v($n)[length(v($n)) - 1]
  let dv = abs(vn)*1e3
  if dv > pd_gate_off_mv
    let pd_gate_off_mv = dv
    set s_worst = $n
  end
end
foreach n $highs
  let vn = v($n)[length(v($n)) - 1]
  let dv = abs($s_vdd - vn)*1e3
  if dv > pd_gate_off_mv
    let pd_gate_off_mv = dv
    set s_worst = $n
  end
end
echo "farthest from its off rail: $s_worst"
set s_gate = $&pd_gate_off_mv

*---- PD threshold ------------------------------------------------------------
dc vpd 0 $s_vdd 5m
let isup = -i(vdd)
* at PD = 0 the mixer runs (4.7 mA at tt), or the sweep reads nothing
if isup[0] < 1m
  echo "ERROR: the DC sweep starts with the mixer off at PD = 0"
end
let ihalf = isup[0]/2
set s_half = $&ihalf
meas dc pd_threshold_v when isup=$s_half fall=1
let pd_threshold_rel = pd_threshold_v/$s_vdd
print pd_threshold_rel

*---- figures -----------------------------------------------------------------
let pd_gate_off_mv = $s_gate
let pd_idd_ua = $s_idd
print pd_threshold_v pd_gate_off_mv
print pd_idd_ua
.endc
.end
