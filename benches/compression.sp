* Trabim single-tone compression on transistors, LO running
*******************************************************************************
* compression.sp   input 1 dB point and IF swing per side
*******************************************************************************
* RF at 2.44 GHz at -40 dBm, then from -22 dBm up by 2 dB, LO 2.42 GHz; the
* conversion gain at each level as the conversion bench reads it (IF load
* over gates, one 50 ns period after 5 ns). p1db_tr_dbm is the available
* power where the gain is 1 dB under its -40 dBm value, interpolated between
* the two levels that bracket it; no bracket up to -6 dBm prints no figure,
* and the row fails. The IF swing per side is the 20 MHz amplitude at OP and
* at ON, averaged. Bench model runs this deck and prints both figures for
* the sign-off; make demo runs it alone.
.include ../cells/trabim.spice
.include lo_source.spice

*---- conditions --------------------------------------------------------------
.param vdd=1.2
.param prf_dbm=-40
.param vemf={sqrt(8*100*1e-3*10**(prf_dbm/10))}
.param frf=2.44g fif=20meg

*---- sources and load --------------------------------------------------------
vdd   vdd   0     {vdd}
iref  vdd   iref  50u
vrfp  srfp  0     sin(0 {vemf/2} {frf})
vrfn  srfn  0     sin(0 {-vemf/2} {frf})
rsp   srfp  rfp   50
rsn   srfn  rfn   50
xlo   lop   lon   lo_source
rload ifp   ifn   10k
cload ifp   ifn   1p
xdut  vdd 0 iref 0 rfp rfn lop lon ifp ifn trabim

*---- Fourier products --------------------------------------------------------
bifc  ifc   0  v={(v(ifp)-v(ifn))*cos(2*pi*fif*(time-5n))}
bifs  ifs   0  v={(v(ifp)-v(ifn))*sin(2*pi*fif*(time-5n))}
brfc  rfc   0  v={(v(xdut.gp)-v(xdut.gn))*cos(2*pi*frf*(time-5n))}
brfs  rfs   0  v={(v(xdut.gp)-v(xdut.gn))*sin(2*pi*frf*(time-5n))}
bopc  opc   0  v={v(xdut.op)*cos(2*pi*fif*(time-5n))}
bops  ops   0  v={v(xdut.op)*sin(2*pi*fif*(time-5n))}
bonc  onc   0  v={v(xdut.on)*cos(2*pi*fif*(time-5n))}
bons  ons   0  v={v(xdut.on)*sin(2*pi*fif*(time-5n))}

.options method=gear reltol=1e-4 maxord=2

*---- sweep -------------------------------------------------------------------
.control
save v(ifc) v(ifs) v(rfc) v(rfs) v(opc) v(ops) v(onc) v(ons)
let pin = vector(10)
let cg = vector(10)
let vside = vector(10)
let k = 0
let n = 0
* -40 dBm the small-signal gain, then 2 dB steps from -22 dBm, 5 dB under
* the lowest P1dB; stop once past the 1 dB point and past -20 dBm
foreach lvl -40 -22 -20 -18 -16 -14 -12 -10 -8 -6
  alterparam prf_dbm = $lvl
  reset
  * 10 ps steps: within 0.03 dB of 2 ps on P1dB (design notes)
  tran 10p 55n 0 10p
  meas tran ific integ v(ifc) from=5n to=55n
  meas tran ifis integ v(ifs) from=5n to=55n
  meas tran rfic integ v(rfc) from=5n to=55n
  meas tran rfis integ v(rfs) from=5n to=55n
  meas tran opci integ v(opc) from=5n to=55n
  meas tran opsi integ v(ops) from=5n to=55n
  meas tran onci integ v(onc) from=5n to=55n
  meas tran onsi integ v(ons) from=5n to=55n
  let pin[$&k] = $lvl
  let cg[$&k] = 20*log10(sqrt(ific^2+ifis^2)/sqrt(rfic^2+rfis^2))
  let vside[$&k] = 1/50e-9*(sqrt(opci^2+opsi^2)+sqrt(onci^2+onsi^2))
  destroy all
  let cg_lvl = cg[$&k]
  let vs_lvl = vside[$&k]
  echo "level $lvl dBm: gain $&cg_lvl dB, IF swing per side $&vs_lvl V"
  let n = k + 1
  if cg[$&k] < cg[0] - 1
    if pin[$&k] > -20.5
      break
    end
  end
  let k = k + 1
end

*---- 1 dB point --------------------------------------------------------------
let j = 1
let found = 0
while j < n
  if found eq 0
    if cg[$&j] < cg[0] - 1
      let found = j
    end
  end
  let j = j + 1
end
let cg_small_db = cg[0]
print cg_small_db
* gain and swing at -20 dBm, the limit's level
let j = 0
let m20 = -1
while j < n
  if pin[$&j] eq -20
    let m20 = j
  end
  let j = j + 1
end
if m20 >= 0
  let cg_m20_db = cg[$&m20]
  let vside_m20_v = vside[$&m20]
  print cg_m20_db vside_m20_v
end
if found > 0
  let b = found - 1
  let f = (cg[0] - 1 - cg[$&b])/(cg[$&found] - cg[$&b])
  let vside_p1db_v = vside[$&b] + f*(vside[$&found] - vside[$&b])
  let p1db_tr_dbm = pin[$&b] + f*(pin[$&found] - pin[$&b])
  print vside_p1db_v
  print p1db_tr_dbm
else
  echo "compression: the gain never fell 1 dB up to -6 dBm; no p1db_tr_dbm"
end
.endc
.end
