* Trabim wake-up: conversion gain 2 us after PD falls, start-up from power-down
*******************************************************************************
* wakeup.sp   wake-up gain, start-up and PD toggles
*******************************************************************************
* Bench conversion's measure (RF -40 dBm at 2.44 GHz, LO 2.42 GHz, 20 MHz
* IF into 1 pF || 10 kohm; one 50 ns window, 5 ns after RF and LO start at
* their mean levels), in three runs:
* 1. settled: PD low, from the operating point, 2 ps steps; bench
*    conversion's figure, repeated here since benches share no results.
* 2. wake: PD high in the operating point (the power-down state), PD falls
*    at 0 in 1 ns; the bias settles without RF and LO at steps of up to
*    10 ns; RF and LO start at 1.995 us, and the window is 2.000 to 2.050
*    us. A source on its own node puts a breakpoint every 5 ps from 1.995
*    us: without it the window's steps cost 0.33 dB at tt.
* 3. start-up and toggles, no RF or LO, steps of up to 10 ns: PD high in
*    the operating point, falling at 0; the tail at 10 us against the
*    settled operating point; then PD high at 10 and 20 us for 5 us each,
*    and the tail and the bias nodes at 40 us against it again; the time
*    from PD's rise at 10 us to a supply current under 10 uA.
* IREF comes from a PMOS mirror from VDD, as in bench startup: in power-down
* the bias clamps IREF to VDD and the mirror gives no current.
* Prints wake_error_db = |cg_wake - cg_settled|, wake_pulse_s (WK through
* 0.5 V), pd_start_error_pct, pd_toggle_error_pct, pd_toggle_node_mv and
* pd_entry_s, with the figures behind them.
.include ../cells/trabim.spice
.include lo_source.spice

.param vdd=1.2
.param prf_dbm=-40
.param vemf={sqrt(8*100*1e-3*10**(prf_dbm/10))}
.param frf=2.44g flo=2.42g fif=20meg
* run 1: pdhi = 0, tw = 0, tf far away; run 2: pdhi = 1, tw = 1.995u, tf = tw
.param pdhi=0 tw=0 tf=1
* run 3: tog = 1, PD high from 10 to 15 us and from 20 to 25 us
.param tog=0
.param tset={tw+5n} tper=50n

*---- sources -----------------------------------------------------------------
vdd   vdd   0     {vdd}
* PD: high in the operating point of run 2, falling at 0
vpd   pd    0     pwl(0 {pdhi*vdd} 1n 0 10u 0 10.001u {tog*vdd} 15u {tog*vdd} 15.001u 0
+ 20u 0 20.001u {tog*vdd} 25u {tog*vdd} 25.001u 0)
* IREF setting in uA; a PMOS mirror output, within 1 % down to 0.2 V
vset  iset  0     50
biref vdd   iref  i=v(iset)*1e-6*tanh(max(v(vdd,iref),0)/0.075)
* RF: 100 ohm differential source, from tw
vrfp  srfp  0     sin(0 {vemf/2} {frf} {tw})
vrfn  srfn  0     sin(0 {-vemf/2} {frf} {tw})
rsp   srfp  rfp   50
rsn   srfn  rfn   50
* LO: the specification's source, at its mean level until tw
xlo   lop   lon   lo_source tdel={tw}
* IF load
rload ifp   ifn   10k
cload ifp   ifn   1p
xdut  vdd 0 iref pd rfp rfn lop lon ifp ifn trabim
* step forcer: a breakpoint every 5 ps from tf, on its own node
vfrc  frc   0     pwl(0 0 5p 1m 10p 0) r=0 td={tf}
rfrc  frc   0     1k

*---- Fourier products --------------------------------------------------------
bifc  ifc   0     v={(v(ifp)-v(ifn))*cos(2*pi*fif*(time-tset))}
bifs  ifs   0     v={(v(ifp)-v(ifn))*sin(2*pi*fif*(time-tset))}
brfc  rfc   0     v={(v(xdut.gp)-v(xdut.gn))*cos(2*pi*frf*(time-tset))}
brfs  rfs   0     v={(v(xdut.gp)-v(xdut.gn))*sin(2*pi*frf*(time-tset))}

.options method=gear reltol=1e-4 maxord=2
.control
*---- run 1: settled, bench conversion's measure ------------------------------
op
let op_tail_ma = @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]*1e3
set s_tail = $&op_tail_ma
* the bias nodes, against which run 3 reads the toggled state
set nodes = ( xdut.vbn xdut.xbias.gb xdut.vbnc xdut.vrf xdut.vlo xdut.vbp xdut.vbpc )
set nodes = ( $nodes xdut.xbias.vs xdut.op xdut.gp xdut.xbuf.gp )
let vop = vector(11)
let k = 0
foreach n $nodes
  let vop[k] = v($n)
  let k = k + 1
end
set s_vop = ( $&vop )
destroy all
save v(ifc) v(ifs) v(rfc) v(rfs)
tran 2p 55n 0 2p
meas tran s_ific integ v(ifc) from=5n to=55n
meas tran s_ifis integ v(ifs) from=5n to=55n
meas tran s_rfic integ v(rfc) from=5n to=55n
meas tran s_rfis integ v(rfs) from=5n to=55n
let s_vif = 2/50n*sqrt(s_ific^2 + s_ifis^2)
let s_vrf = 2/50n*sqrt(s_rfic^2 + s_rfis^2)
let cg_settled_db = 20*log10(s_vif/s_vrf)
set s_cg = $&cg_settled_db
destroy all

*---- run 2: wake from power-down ---------------------------------------------
alterparam pdhi=1
alterparam tw=1.995u
alterparam tf=1.995u
reset
op
let ioff_op_ua = -i(vdd)*1e6
let vbn_pd_v   = v(xdut.vbn)
print ioff_op_ua vbn_pd_v
* the run starts from power-down, or it reads nothing
if ioff_op_ua > 100
  echo "ERROR: the operating point with PD high is not the power-down state"
end
save v(ifc) v(ifs) v(rfc) v(rfs) xdut.xbias.wk @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]
tran 2p 2.05u 0 10n
meas tran w_ific integ v(ifc) from=2.0u to=2.05u
meas tran w_ifis integ v(ifs) from=2.0u to=2.05u
meas tran w_rfic integ v(rfc) from=2.0u to=2.05u
meas tran w_rfis integ v(rfs) from=2.0u to=2.05u
let it_ma = @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]*1e3
* the tail at 1 us and where the LO starts
meas tran tail_1u_ma   find it_ma at=1u
meas tran tail_lo_ma   find it_ma at=1.995u
* the wake pulse's end, WK through 0.5 V
meas tran wake_pulse_s when v(xdut.xbias.wk)=0.5 fall=1
if wake_pulse_s > 1.995u
  echo "ERROR: the wake pulse lasts into the window"
end
let w_vif = 2/50n*sqrt(w_ific^2 + w_ifis^2)
let w_vrf = 2/50n*sqrt(w_rfic^2 + w_rfis^2)
let cg_wake_db = 20*log10(w_vif/w_vrf)

let cg_settled_db = $s_cg
let wake_error_db = abs(cg_wake_db - cg_settled_db)
print w_vif w_vrf
print cg_settled_db cg_wake_db
set s_wake = $&wake_error_db
destroy all

*---- run 3: start-up from power-down, PD toggled twice -----------------------
alterparam tw=1
alterparam tf=1
alterparam tog=1
reset
save @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids] i(vdd) $nodes
tran 10n 40u 0 10n
let it_ma = @n.xdut.xcore.xgm.xmt1.nsg13_lv_nmos[ids]*1e3
meas tran tail_10u_ma find it_ma at=10u
meas tran tail_40u_ma find it_ma at=40u
* power-down entry: PD high at 10 us, the supply current under 10 uA
let isup = -i(vdd)
meas tran pd_off_at when isup=10u fall=1 td=10u
let pd_entry_s = pd_off_at - 10u
let op_tail_ma          = $s_tail
let pd_start_error_pct  = abs(tail_10u_ma/op_tail_ma - 1)*100
let pd_toggle_error_pct = abs(tail_40u_ma/op_tail_ma - 1)*100
* largest bias-node move after the toggles, in mV
let pd_toggle_node_mv = 0
* a list variable counts from 1
let k = 1
foreach n $nodes
  let vend = v($n)[length(v($n)) - 1]
  let dv = abs(vend - $s_vop[$&k])*1e3
  let k = k + 1
  if dv > pd_toggle_node_mv
    let pd_toggle_node_mv = dv
    set s_worst = $n
  end
end
echo "largest node move after the toggles: $s_worst"
print op_tail_ma tail_10u_ma tail_40u_ma pd_toggle_node_mv pd_entry_s

*---- figures -----------------------------------------------------------------
let wake_error_db = $s_wake
print pd_start_error_pct pd_toggle_error_pct
print wake_error_db
.endc
.end
