* Trabim IF buffer: gain, high-pass corner, current and compression
*******************************************************************************
* ifbuf.sp   IF buffer alone, OP/ON driven, into the IF load
*******************************************************************************
* OP/ON    ideal sources at VDD - 0.35 V, 20 MHz differential
* VBN      trabim_bias on 50 uA
* xbs      5 mV peak a side, and the AC source
* xbl      0.25 V peak a side, the largest IF swing
* load     1 pF || 10 kohm between IFP and IFN
* a_buf    IFP-IFN over OP-ON at 20 MHz, .ac; the row's figure
* also     k_cc, a_lo (2.42 GHz), hp_corner_mhz, ibuf_ma,
*          a_buf_compression_db, foll_margin_v, sink_margin_v
* A measure starts at a value that no run gives; if it stays there, an
* "Error" line voids the run.
.include ../cells/trabim_bias.spice
.include ../cells/trabim_ifbuf.spice

*---- conditions --------------------------------------------------------------
.param vdd=1.2
.param vcm={vdd-0.35}  fif=20meg  vsml=5m  vlrg=0.25
.param tset=50n        tper=50n
.csparam vsml={vsml}  vlrg={vlrg}  tper={tper}

*---- supply and bias ---------------------------------------------------------
vdd    vdd    0      {vdd}
* ammeter on the small copy's supply
vib    vdd    vddb   0
iref   vdd    iref   50u
xbias  vdd    0      iref  0    vbn  vbnc  vbp  vbpc  vrf  vlo  vrf  vrf  wkb  pdi  trabim_bias

*---- small-signal copy -------------------------------------------------------
vsp    op     0      dc {vcm}  ac 0.5      sin({vcm} {vsml}  {fif})
vsn    on     0      dc {vcm}  ac 0.5 180  sin({vcm} {-vsml} {fif})
xbs    op     on     ifp   ifn   vbn   pdi   wkb   vddb  0    trabim_ifbuf
rls    ifp    ifn    10k
cls    ifp    ifn    1p

*---- large-signal copy -------------------------------------------------------
vlp    op2    0      dc {vcm}  sin({vcm} {vlrg}  {fif})
vln    on2    0      dc {vcm}  sin({vcm} {-vlrg} {fif})
xbl    op2    on2    ifp2  ifn2  vbn   pdi   wkb   vdd   0    trabim_ifbuf
rll    ifp2   ifn2   10k
cll    ifp2   ifn2   1p

*---- Fourier products --------------------------------------------------------
bsc    sc     0      v={(v(ifp)-v(ifn))*cos(2*pi*fif*(time-tset))}
bss    ss     0      v={(v(ifp)-v(ifn))*sin(2*pi*fif*(time-tset))}
blc    lc     0      v={(v(ifp2)-v(ifn2))*cos(2*pi*fif*(time-tset))}
bls    ls     0      v={(v(ifp2)-v(ifn2))*sin(2*pi*fif*(time-tset))}

.options method=gear reltol=1e-4 maxord=2
.control
*---- current -----------------------------------------------------------------
op
let ibuf_ma   = i(vib)*1e3
let vif_dc_v  = v(ifp)
let vgs_dc_v  = v(xbs.gp) - v(ifp)
print ibuf_ma vif_dc_v vgs_dc_v
if ibuf_ma < 0.1
  echo "Error: ibuf_ma did not run or the buffer is off"
end

*---- compression and swing margins -------------------------------------------
save v(sc) v(ss) v(lc) v(ls) v(ifp2)
save @n.xbl.xmcp.nsg13_lv_nmos[vds] @n.xbl.xmcp.nsg13_lv_nmos[vdss]
save @n.xbl.xmsp.nsg13_lv_nmos[vds] @n.xbl.xmsp.nsg13_lv_nmos[vdss]
tran 0.1n 100n 0 0.1n
* start values that no run gives, so a measure that fails shows
let sci = 1
let ssi = 1
let lci = 1
let lsi = 1
let foll_margin_v = -9
let sink_margin_v = -9
meas tran sci integ v(sc) from=50n to=100n
meas tran ssi integ v(ss) from=50n to=100n
meas tran lci integ v(lc) from=50n to=100n
meas tran lsi integ v(ls) from=50n to=100n
* Vds - Vdsat at the peaks: bootstrap MC at the positive, sink at the negative
let fm = @n.xbl.xmcp.nsg13_lv_nmos[vds] - @n.xbl.xmcp.nsg13_lv_nmos[vdss]
let sm = @n.xbl.xmsp.nsg13_lv_nmos[vds] - @n.xbl.xmsp.nsg13_lv_nmos[vdss]
meas tran foll_margin_v min fm from=50n to=100n
meas tran sink_margin_v min sm from=50n to=100n
let a_buf_tran = sqrt(sci^2+ssi^2)/(tper/2)/(2*vsml)
let a_buf_lrg  = sqrt(lci^2+lsi^2)/(tper/2)/(2*vlrg)
let a_buf_compression_db = 20*log10(a_buf_lrg/a_buf_tran)
print a_buf_tran a_buf_lrg a_buf_compression_db
if a_buf_tran > 2
  echo "Error: the small-signal Fourier measures did not run"
end
if a_buf_lrg > 2
  echo "Error: the large-signal Fourier measures did not run"
end
if foll_margin_v < -1
  echo "Error: the swing margin measures did not run"
end
if sink_margin_v < -1
  echo "Error: the swing margin measures did not run"
end
* the saves above would limit the analyses below
delete all

*---- high-pass corner --------------------------------------------------------
ac dec 50 10k 20meg
let ahp  = mag(v(ifp)-v(ifn))/mag(v(op)-v(on))
* the sweep's last point is the gain at 20 MHz
let athr = ahp[length(ahp)-1]/sqrt(2)
let hp_hz = -1
meas ac hp_hz when ahp=$&athr rise=1
let hp_corner_mhz = hp_hz/1e6
print hp_corner_mhz
if hp_hz < 0
  echo "Error: measure hp_hz found no corner"
end

*---- LO transfer -------------------------------------------------------------
ac lin 1 2.42g 2.42g
let a_lo  = mag(v(ifp)-v(ifn))/mag(v(op)-v(on))
print a_lo

*---- gain --------------------------------------------------------------------
ac lin 1 20meg 20meg
let k_cc  = mag(v(xbs.gp)-v(xbs.gn))/mag(v(op)-v(on))
let a_buf = mag(v(ifp)-v(ifn))/mag(v(op)-v(on))
print k_cc
print a_buf
.endc
.end
