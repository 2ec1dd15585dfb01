* Trabim LO feedthrough: LO only, the LO tone at the IF load against the LO at the mixer's LO pins
* Prints lo_rejection_db: the differential LO fundamental (2.42 GHz) at LOP/LON over the differential
* LO fundamental at the 1 pF || 10 kohm IF load, both by a discrete Fourier transform over 40 LO cycles
* after 5 ns. The RF source is present at zero amplitude (its 100 ohm stays on the inputs). Run on fixed-seed
* mismatch samples (the row's samples): balance of tails, bleed sources and switches sets the figure.
.include ../cells/trabim.spice
.include lo_source.spice

.param vdd=1.2
.param flo=2.42g tset=5n tper={40/2.42g}

vdd vdd 0 {vdd}
iref vdd iref 50u
rsp rfp 0 50
rsn rfn 0 50
xlo lop lon lo_source
rload ifp ifn 10k
cload ifp ifn 1p
xdut vdd 0 iref 0 rfp rfn lop lon ifp ifn trabim

blic lic 0 v={(v(lop)-v(lon))*cos(2*pi*flo*(time-tset))}
blis lis 0 v={(v(lop)-v(lon))*sin(2*pi*flo*(time-tset))}
boc oc 0 v={(v(ifp)-v(ifn))*cos(2*pi*flo*(time-tset))}
bos os 0 v={(v(ifp)-v(ifn))*sin(2*pi*flo*(time-tset))}

.options method=gear reltol=1e-4 maxord=2
.save v(lic) v(lis) v(oc) v(os)
.tran 2p 21.53n 0 2p
.meas tran lic_i integ v(lic) from=5n to=21.529n
.meas tran lis_i integ v(lis) from=5n to=21.529n
.meas tran oc_i integ v(oc) from=5n to=21.529n
.meas tran os_i integ v(os) from=5n to=21.529n
* Peak amplitudes in volts, and the rejection in dB (a positive number: pins over load).
.meas tran vlo_pins_pk param='2/tper*sqrt(lic_i**2+lis_i**2)'
.meas tran vlo_if_pk param='2/tper*sqrt(oc_i**2+os_i**2)'
.meas tran lo_rejection_db param='20*log10(vlo_pins_pk/vlo_if_pk)'
.end
