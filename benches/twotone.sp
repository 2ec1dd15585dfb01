* Trabim two-tone intermodulation on transistors, LO running
*******************************************************************************
* twotone.sp   two-tone IIP3 and IM3 slope at the IF load
*******************************************************************************
* Tones at 2.44 and 2.45 GHz, LO at 2.42 GHz: IF tones at 20 and 30 MHz,
* third-order products at 10 MHz (2 f1 - f2) and 40 MHz (2 f2 - f1). All fit
* one 100 ns period (244, 245, 242 cycles) and no odd-order path below the
* seventh lands on a product. Run at two levels 6 dB apart; the intercept is
* read at the lower one, the slope between them.
* The IF buffer's coupling (6 pF, 80 kohm) settles for about a microsecond,
* and what still settles after 5 ns lands in the product bins. Each level
* runs three times with the tones' phases at (0, 0), (120, -120) and
* (240, -240) degrees: both products keep their phase, any term linear in a
* tone cancels in the mean, and a run with the tones off removes what the LO
* alone leaves.
.include ../cells/trabim.spice
.include lo_source.spice

*---- conditions --------------------------------------------------------------
.param vdd=1.2
.param ptone_dbm=-34 ton=1
.param vtone={ton*sqrt(8*100*1e-3*10**(ptone_dbm/10))}
.param f1=2.44g f2=2.45g
.param ph1=0 ph2={360-ph1}

*---- sources and load --------------------------------------------------------
vdd   vdd   0     {vdd}
iref  vdd   iref  50u
* one EMF per tone, in series; ideal balun
vrf1  srf   0     sin(0 {vtone} {f1} 0 0 {ph1})
vrf2  srf2  srf   sin(0 {vtone} {f2} 0 0 {ph2})
erfp  srfp  0     srf2  0  0.5
erfn  srfn  0     srf2  0  -0.5
rsp   srfp  rfp   50
rsn   srfn  rfn   50
xlo   lop   lon   lo_source
rload ifp   ifn   10k
cload ifp   ifn   1p
xdut  vdd 0 iref 0 rfp rfn lop lon ifp ifn trabim

*---- Fourier products --------------------------------------------------------
* settling 5 ns, then one 100 ns period
bc10  c10   0  v={(v(ifp)-v(ifn))*cos(2*pi*10meg*(time-5n))}
bs10  s10   0  v={(v(ifp)-v(ifn))*sin(2*pi*10meg*(time-5n))}
bc20  c20   0  v={(v(ifp)-v(ifn))*cos(2*pi*20meg*(time-5n))}
bs20  s20   0  v={(v(ifp)-v(ifn))*sin(2*pi*20meg*(time-5n))}
bc30  c30   0  v={(v(ifp)-v(ifn))*cos(2*pi*30meg*(time-5n))}
bs30  s30   0  v={(v(ifp)-v(ifn))*sin(2*pi*30meg*(time-5n))}
bc40  c40   0  v={(v(ifp)-v(ifn))*cos(2*pi*40meg*(time-5n))}
bs40  s40   0  v={(v(ifp)-v(ifn))*sin(2*pi*40meg*(time-5n))}

.options method=gear reltol=1e-4 maxord=2

*---- measures ----------------------------------------------------------------
.control
save v(c10) v(s10) v(c20) v(s20) v(c30) v(s30) v(c40) v(s40)
* 10 ps steps: within 0.04 dB of 2 ps on the product (design notes)
*---- tones off: what the LO alone leaves -------------------------------------
alterparam ton = 0
reset
tran 10p 105n 0 10p
meas tran ic10 integ v(c10) from=5n to=105n
meas tran is10 integ v(s10) from=5n to=105n
meas tran ic40 integ v(c40) from=5n to=105n
meas tran is40 integ v(s40) from=5n to=105n
set oc10 = $&ic10
set os10 = $&is10
set oc40 = $&ic40
set os40 = $&is40
destroy all
alterparam ton = 1

*---- two levels, three phases each -------------------------------------------
* tone levels in dBm, 6 dB apart
let plo = -34
let phi = -28
let pf = vector(2)
let pim = vector(2)
let k = 0
foreach lvl -34 -28
  alterparam ptone_dbm = $lvl
  set sc10 = 0
  set ss10 = 0
  set sc40 = 0
  set ss40 = 0
  set sp20 = 0
  set sp30 = 0
  foreach ph 0 120 240
    alterparam ph1 = $ph
    reset
    tran 10p 105n 0 10p
    meas tran ic10 integ v(c10) from=5n to=105n
    meas tran is10 integ v(s10) from=5n to=105n
    meas tran ic20 integ v(c20) from=5n to=105n
    meas tran is20 integ v(s20) from=5n to=105n
    meas tran ic30 integ v(c30) from=5n to=105n
    meas tran is30 integ v(s30) from=5n to=105n
    meas tran ic40 integ v(c40) from=5n to=105n
    meas tran is40 integ v(s40) from=5n to=105n
    * the first phase alone: the single-run reading, uncorrected
    if $ph = 0
      let im3_1run_dbc = 10*log10((ic10^2+is10^2+ic40^2+is40^2)/(ic20^2+is20^2+ic30^2+is30^2))
      print im3_1run_dbc
    end
    * sums over the phases: products as vectors, tones as power
    let t = ($sc10) + ic10
    set sc10 = $&t
    let t = ($ss10) + is10
    set ss10 = $&t
    let t = ($sc40) + ic40
    set sc40 = $&t
    let t = ($ss40) + is40
    set ss40 = $&t
    let t = ($sp20) + ic20^2 + is20^2
    set sp20 = $&t
    let t = ($sp30) + ic30^2 + is30^2
    set sp30 = $&t
    destroy all
  end
  * peak amplitudes, 2/T |integral|
  let a20 = 2/100e-9*sqrt(($sp20)/3)
  let a30 = 2/100e-9*sqrt(($sp30)/3)
  let a10 = 2/100e-9*sqrt((($sc10)/3-($oc10))^2+(($ss10)/3-($os10))^2)
  let a40 = 2/100e-9*sqrt((($sc40)/3-($oc40))^2+(($ss40)/3-($os40))^2)
  * tone and product power, mean of the two, in dBV
  let pf[$&k] = 10*log10((a20^2+a30^2)/2)
  let pim[$&k] = 10*log10((a10^2+a40^2)/2)
  let im3_lo_dbc = 20*log10(a10/a20)
  let im3_hi_dbc = 20*log10(a40/a30)
  echo "tone level $lvl dBm:"
  print a20 a30 a10 a40 im3_lo_dbc im3_hi_dbc
  let k = k + 1
end

*---- figures -----------------------------------------------------------------
let im3_dbc = pim[0] - pf[0]
let tone_slope = (pf[1] - pf[0])/(phi - plo)
let im3_slope = (pim[1] - pim[0])/(phi - plo)
let iip3_hi_dbm = phi - (pim[1] - pf[1])/2
let iip3_2t_dbm = plo - im3_dbc/2
print im3_dbc tone_slope iip3_hi_dbm
print im3_slope
print iip3_2t_dbm
.endc
.end
