* Trabim conversion gain: RF -40 dBm at 2.44 GHz, LO 2.42 GHz, 20 MHz IF into 1 pF || 10 kohm
* Prints cg_db: the differential IF voltage at the load over the differential RF voltage at the
* transconductor gates (the specification, "Ports and conditions"), both read by a discrete Fourier
* transform over one 50 ns common period (122 RF, 121 LO and 1 IF cycle) after 5 ns of settling.
.include ../cells/trabim.spice
.include lo_source.spice

.param vdd=1.2
* Available power of the 100 ohm differential source: P = Vemf^2 / (8 * 100 ohm), Vemf the peak EMF.
.param prf_dbm=-40
.param vemf={sqrt(8*100*1e-3*10**(prf_dbm/10))}
.param frf=2.44g flo=2.42g fif=20meg
.param tset=5n tper=50n

vdd vdd 0 {vdd}
* The 50 uA bench reference, from the supply into the IREF diode.
iref vdd iref 50u
* RF: 100 ohm differential source, half the EMF a side, sine starting at its mean level.
vrfp srfp 0 sin(0 {vemf/2} {frf})
vrfn srfn 0 sin(0 {-vemf/2} {frf})
rsp srfp rfp 50
rsn srfn rfn 50
* LO: 0.8 Vpp a side open-circuit, 30 ps edges, through 50 ohm a side (lo_source.spice).
xlo lop lon lo_source
* The IF load of the specification: 1 pF and 10 kohm, each between IFP and IFN.
rload ifp ifn 10k
cload ifp ifn 1p
xdut vdd 0 iref 0 rfp rfn lop lon ifp ifn trabim

* Fourier products for the 20 MHz IF at the load and the 2.44 GHz RF at the gates.
bifc ifc 0 v={(v(ifp)-v(ifn))*cos(2*pi*fif*(time-tset))}
bifs ifs 0 v={(v(ifp)-v(ifn))*sin(2*pi*fif*(time-tset))}
brfc rfc 0 v={(v(xdut.gp)-v(xdut.gn))*cos(2*pi*frf*(time-tset))}
brfs rfs 0 v={(v(xdut.gp)-v(xdut.gn))*sin(2*pi*frf*(time-tset))}

.options method=gear reltol=1e-4 maxord=2
.save v(ifc) v(ifs) v(rfc) v(rfs) v(ifp) v(ifn)
.tran 2p 55n 0 2p
.meas tran ific integ v(ifc) from=5n to=55n
.meas tran ifis integ v(ifs) from=5n to=55n
.meas tran rfic integ v(rfc) from=5n to=55n
.meas tran rfis integ v(rfs) from=5n to=55n
* Peak amplitudes (2/T times the magnitude of the integral), in volts, and the gain in dB.
.meas tran vif_pk param='2/tper*sqrt(ific**2+ifis**2)'
.meas tran vrf_pk param='2/tper*sqrt(rfic**2+rfis**2)'
.meas tran cg_db param='20*log10(vif_pk/vrf_pk)'
.end
