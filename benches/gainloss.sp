* Trabim conversion gain taken apart: pair, X node, load, switching factor
*******************************************************************************
* gainloss.sp   gain loss breakdown and c against LO amplitude
*******************************************************************************
* The mixer built from its blocks with 0 V sources between core and loads,
* so the core's output current is read. Steered switches (VLOP/VLON offset
* +-0.3 V), small signal:
*   gm_eff   pair with degeneration, X held by a 1 F capacitor
*   g_lf     core output current over gate voltage at 1 MHz (gds share)
*   g_rf     the same at 2.44 GHz (gds share and X-node pole)
*   zt       IF load voltage over core output current at 20 MHz
* vgate_pk is the LO fundamental at one gate net.
* Then the LO running, at four LO amplitudes: the conversion gain (gates to
* IF load) over (2/pi) g_rf zt is the switching factor c.
.include ../cells/trabim.spice
.include lo_source.spice

*---- conditions --------------------------------------------------------------
.param vdd=1.2
.param alo_pin=0.4
.param vemf={sqrt(8*100*1e-3*10**(-40/10))}

*---- sources and load --------------------------------------------------------
vdd   vdd   0     {vdd}
iref  vdd   iref  50u
vrf   srf   0     dc 0 ac 1 sin(0 {vemf} 2.44g)
erfp  srfp  0     srf   0  0.5
erfn  srfn  0     srf   0  -0.5
rsp   srfp  rfp   50
rsn   srfn  rfn   50
xlo   lop   lon   lo_source alo={alo_pin}
rload ifp   ifn   10k
cload ifp   ifn   1p
* switch offsets, 0 with the LO running
vofp  vlop  vlo   dc 0
vofn  vlon  vlo   dc 0

*---- mixer from its blocks ---------------------------------------------------
xbias vdd 0 iref 0 vbn vbnc vbp vbpc vrf vlo gp gn wkb pdi trabim_bias
xcore opc onc xp xn gp gn glp gln rfp rfn lop lon vlop vlon vbn vrf vbp vbpc vdd 0 trabim_core
vmp   opc   op    0
vmn   onc   on    0
xload op on vdd 0 trabim_load
xbuf  op on ifp ifn vbn pdi wkb vdd 0 trabim_ifbuf
* X held at AC for gm_eff; 1 aF otherwise
vxhp  xp    xhp   0
vxhn  xn    xhn   0
cxhp  xhp   0     1e-18
cxhn  xhn   0     1e-18

*---- Fourier products --------------------------------------------------------
bifc  ifc   0  v={(v(ifp)-v(ifn))*cos(2*pi*20meg*(time-5n))}
bifs  ifs   0  v={(v(ifp)-v(ifn))*sin(2*pi*20meg*(time-5n))}
brfc  rfc   0  v={(v(gp)-v(gn))*cos(2*pi*2.44g*(time-5n))}
brfs  rfs   0  v={(v(gp)-v(gn))*sin(2*pi*2.44g*(time-5n))}
bglc  glc   0  v={v(glp)*cos(2*pi*2.42g*(time-5n))}
bgls  gls   0  v={v(glp)*sin(2*pi*2.42g*(time-5n))}

.options method=gear reltol=1e-4 maxord=2

*---- small signal, switches steered ------------------------------------------
.control
alter vofp dc = 0.3
alter vofn dc = -0.3
op
ac lin 1 1meg 1meg
let g_lf_ms = mag((i(vmp)-i(vmn))/(v(gp)-v(gn)))*1e3
set glf = $&g_lf_ms
ac lin 1 20meg 20meg
let zt_ohm = mag((v(ifp)-v(ifn))/(i(vmp)-i(vmn)))
set zt = $&zt_ohm
ac lin 1 2.44g 2.44g
let g_rf_ms = mag((i(vmp)-i(vmn))/(v(gp)-v(gn)))*1e3
set grf = $&g_rf_ms
alter cxhp c = 1
alter cxhn c = 1
ac lin 1 2.44g 2.44g
let gm_eff_ms = mag((i(vxhp)-i(vxhn))/(v(gp)-v(gn)))*1e3
set gme = $&gm_eff_ms
alter cxhp c = 1e-18
alter cxhn c = 1e-18
alter vofp dc = 0
alter vofn dc = 0
let gds_share_db = 20*log10($glf/$gme)
let x_pole_db = 20*log10($grf/$glf)
* (2/pi) gm_eff zt: the gain with ideal switching and no X-node loss
let ref_db = 20*log10(2/pi*$gme*1e-3*$zt)
set ref = $&ref_db
let g_lf_ms = $glf
let g_rf_ms = $grf
let zt_ohm = $zt
print gm_eff_ms g_lf_ms g_rf_ms zt_ohm gds_share_db x_pole_db ref_db
destroy all

*---- switching factor against LO amplitude -----------------------------------
save v(ifc) v(ifs) v(rfc) v(rfs) v(glc) v(gls)
foreach a 0.2 0.3 0.4 0.5
  alterparam alo_pin = $a
  reset
  tran 2p 55n 0 2p
  meas tran ific integ v(ifc) from=5n to=55n
  meas tran ifis integ v(ifs) from=5n to=55n
  meas tran rfic integ v(rfc) from=5n to=55n
  meas tran rfis integ v(rfs) from=5n to=55n
  meas tran glci integ v(glc) from=5n to=55n
  meas tran glsi integ v(gls) from=5n to=55n
  let cg = sqrt(ific^2+ifis^2)/sqrt(rfic^2+rfis^2)
  let vgate_pk = 2/50e-9*sqrt(glci^2+glsi^2)
  let c_sw = cg/(2/pi*$grf*1e-3*$zt)
  let cg_db = 20*log10(cg)
  echo "LO $a V peak a side at the pins:"
  print vgate_pk cg_db c_sw
  if $a = 0.4
    set cnom = $&c_sw
    set cgnom = $&cg_db
  end
  destroy all
end

*---- breakdown at the nominal LO ---------------------------------------------
* cg_db = ref_db + gds_share_db + x_pole_db + c_db
let c_db = 20*log10($cnom)
let gap_db = $ref - $cgnom
print c_db gap_db
.endc
.end
