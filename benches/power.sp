* Trabim supply power with the LO running (no RF)
* Prints supply_mw: the mean power drawn from the supply source over 20 LO cycles after 5 ns, the 50 uA
* reference included (its source hangs from the supply), and idd_ma, the mean supply current.
.include ../cells/trabim.spice
.include lo_source.spice

.param vdd=1.2
vdd vdd 0 {vdd}
iref vdd iref 50u
rsp rfp 0 50
rsn rfn 0 50
xlo lop lon lo_source
rload ifp ifn 10k
cload ifp ifn 1p
xdut vdd 0 iref 0 rfp rfn lop lon ifp ifn trabim

.options method=gear reltol=1e-4 maxord=2
.save i(vdd)
.tran 2p 13.3n 0 2p
* i(vdd) is negative when the source delivers power, so the mean is taken of -i(vdd).
.meas tran idd_avg avg par('-i(vdd)') from=5n to=13.264n
.meas tran idd_ma param='idd_avg*1e3'
.meas tran supply_mw param='idd_avg*vdd*1e3'
.end
