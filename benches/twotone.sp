* Trabim two-tone intermodulation on transistors, with the LO running (second review of the plan, case 1)
* Two RF tones of -30 dBm available power each, about 10 dB under the starvation onset (at tt, tones of
* -25 and -32 dBm gave -7.2 and -7.7 dBm, so the products are close to, not purely, third-order), at
* 2.44 and 2.46 GHz with the LO at 2.42 GHz: the IF tones are 20 and 40 MHz and the third-order product
* 2 f2 - f1 = 2.48 GHz lands at 60 MHz (2 f1 - f2 falls on DC). All fit one 50 ns common period.
* Prints im3_dbc, the 60 MHz product under the 40 MHz tone at the IF load, and
* iip3_2t_dbm = P_in + (P_f2 - P_im3) / 2 in available power of the 100 ohm source per tone. The IF
* transfer at 60 MHz against 40 MHz (the load pole, about -0.3 dB) is not taken out, so the figure reads
* about 0.15 dB high. It sees the X-node and switch distortion that a DC fit of the transconductor misses.
.include ../cells/trabim.spice
.include lo_source.spice

.param vdd=1.2
.param ptone_dbm=-30
.param vtone={sqrt(8*100*1e-3*10**(ptone_dbm/10))}
.param f1=2.44g f2=2.46g tset=5n tper=50n

vdd vdd 0 {vdd}
iref vdd iref 50u
vrf1 srf 0 sin(0 {vtone} {f1})
vrf2 srf2 srf sin(0 {vtone} {f2})
erfp srfp 0 srf2 0 0.5
erfn srfn 0 srf2 0 -0.5
rsp srfp rfp 50
rsn srfn rfn 50
xlo lop lon lo_source
rload ifp ifn 10k
cload ifp ifn 1p
xdut vdd 0 iref rfp rfn lop lon ifp ifn trabim

bf2c f2c 0 v={(v(ifp)-v(ifn))*cos(2*pi*40meg*(time-tset))}
bf2s f2s 0 v={(v(ifp)-v(ifn))*sin(2*pi*40meg*(time-tset))}
bi3c i3c 0 v={(v(ifp)-v(ifn))*cos(2*pi*60meg*(time-tset))}
bi3s i3s 0 v={(v(ifp)-v(ifn))*sin(2*pi*60meg*(time-tset))}

.options method=gear reltol=1e-4 maxord=2
.save v(f2c) v(f2s) v(i3c) v(i3s)
.tran 2p 55n 0 2p
.meas tran f2ci integ v(f2c) from=5n to=55n
.meas tran f2si integ v(f2s) from=5n to=55n
.meas tran i3ci integ v(i3c) from=5n to=55n
.meas tran i3si integ v(i3s) from=5n to=55n
.meas tran im3_dbc param='20*log10(sqrt(i3ci**2+i3si**2)/sqrt(f2ci**2+f2si**2))'
.meas tran iip3_2t_dbm param='ptone_dbm - im3_dbc/2'
.end
