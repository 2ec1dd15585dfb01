* Trabim double-sideband noise figure: an estimate from .noise (the specification, "Stretch row")
* The method of the plan: .noise of the RF side at 2.44 GHz with the switches held steered, and of the
* switches, loads and buffer at the 20 MHz IF with the switches held at crossing and held off, weighted by
* the LO wave; the source's noise at the IF is that of both sidebands through the conversion gain, which a
* short transient with the LO running measures (from the source EMF to the IF load).
*   F = 1 + [2 Gc^2 Nrf + d_x (Ncross - Noff) + Noff] / (2 Gc^2 4 k T0 100 ohm),  T0 = 290 K
* Nrf: the RF side's added noise referred to the source EMF (steered, 2.44 GHz), from the differential
* output current of the core (read in 0 V sources between core and loads); Ncross, Noff: IF output noise
* with the switches at crossing and all off; d_x = 2 t_edge / T_LO, the share of the LO period in a
* transition. It is an estimate: noise folded from LO harmonics and the time-varying switch noise are not
* simulated. At 20 MHz the input coupling cap would hide the source, so the source is never read there.
.include ../cells/trabim.spice
.include lo_source.spice

.param vdd=1.2
.param prf_dbm=-40
.param vemf={sqrt(8*100*1e-3*10**(prf_dbm/10))}
.param frf=2.44g fif=20meg tset=5n tper=50n

vdd vdd 0 {vdd}
iref vdd iref 50u
* RF: one EMF through an ideal balun, 50 ohm a side; these two resistors are the source's noise.
vrf srf 0 dc 0 ac 1 sin(0 {vemf} {frf})
erfp srfp 0 srf 0 0.5
erfn srfn 0 srf 0 -0.5
rsp srfp rfp 50
rsn srfn rfn 50
xlo lop lon lo_source
rload ifp ifn 10k
cload ifp ifn 1p
vofp vlop vlo dc 0
vofn vlon vlo dc 0
xbias vdd 0 iref 0 vbn vbnc vbp vbpc vrf vlo gp gn wkb pdi trabim_bias
xcore opc onc xp xn gp gn glp gln rfp rfn lop lon vlop vlon vbn vrf vbp vbpc vdd 0 trabim_core
* 0 V sources read the core's output currents; hip/hin turn them into voltages (1 V per A) for .noise.
vmp opc op 0
vmn onc on 0
hip iop 0 vmp 1
hin ion 0 vmn 1
xload op on vdd 0 trabim_load
xbuf op on ifp ifn vbn pdi wkb vdd 0 trabim_ifbuf
* A 100 ohm reference resistor on its own, for 4 k T 100 ohm at the simulated temperature.
vnr nr1 0 dc 0 ac 1
rnr nr1 nr2 100
rnr2 nr2 0 1g

bifc ifc 0 v={(v(ifp)-v(ifn))*cos(2*pi*fif*(time-tset))}
bifs ifs 0 v={(v(ifp)-v(ifn))*sin(2*pi*fif*(time-tset))}
bsc sc 0 v={v(srf)*cos(2*pi*frf*(time-tset))}
bss ss 0 v={v(srf)*sin(2*pi*frf*(time-tset))}

.options method=gear reltol=1e-4 maxord=2
.control
save v(ifc) v(ifs) v(sc) v(ss)
tran 2p 55n 0 2p
meas tran ific integ v(ifc) from=5n to=55n
meas tran ifis integ v(ifs) from=5n to=55n
meas tran sic integ v(sc) from=5n to=55n
meas tran sis integ v(ss) from=5n to=55n
let g_conv = sqrt(ific^2+ifis^2)/sqrt(sic^2+sis^2)
let g_conv_db = 20*log10(g_conv)
print g_conv_db
set gc = $&g_conv
* Save everything again for the noise analyses.
delete all

* Each noise analysis leaves two plots, the spectra first: noise1, noise3, noise5 and noise7 in turn.
* RF side, switches steered, 2.44 GHz: input-referred (EMF) noise of everything in the core and bias.
alter vofp dc = 0.3
alter vofn dc = -0.3
noise v(iop,ion) vrf lin 3 2.43g 2.45g
let s_in_rf = noise1.inoise_spectrum[1]^2
set sinrf = $&s_in_rf
noise v(nr2) vnr lin 3 2.43g 2.45g
let s_ref = noise3.onoise_spectrum[1]^2
set sref = $&s_ref

* IF side at 20 MHz: switches at crossing, then all four off (loads and buffer alone).
alter vofp dc = 0
alter vofn dc = 0
noise v(ifp,ifn) vrf lin 3 19.9meg 20.1meg
let n_cross = noise5.onoise_spectrum[1]^2
set ncross = $&n_cross
alter vofp dc = -0.6
alter vofn dc = -0.6
noise v(ifp,ifn) vrf lin 3 19.9meg 20.1meg
let n_off = noise7.onoise_spectrum[1]^2

let kt0r = 4*1.380649e-23*290*100
let d_x = 2*30e-12*2.42e9
let n_src_if = 2*$gc^2*kt0r
let n_rf_added = $sinrf - $sref
let f_rf_added = 2*$gc^2*n_rf_added/n_src_if
let f_switch_added = d_x*($ncross - n_off)/n_src_if
let f_ifside_added = n_off/n_src_if
let t_sim_k = $sref/(4*1.380649e-23*100)
let nf_rf_side_db = 10*log10(1 + f_rf_added)
let nf_dsb_db = 10*log10(1 + f_rf_added + f_switch_added + f_ifside_added)
print t_sim_k d_x f_rf_added f_switch_added f_ifside_added nf_rf_side_db
echo "nf_dsb_db below is an estimate from .noise (switches steered and at crossing), not a periodic noise analysis"
print nf_dsb_db
.endc
.end
