*******************************************************************************
* lo_source.spice   the specification's LO, 2.42 GHz trapezoid
*******************************************************************************
* 0.8 V peak-to-peak a side open-circuit (alo = 0.4), 30 ps edges, 50 ohm a
* side. A repeating PWL that starts at its mean level halfway up an edge, so
* the coupling caps start charged to their average. tdel holds it at its
* mean level until then (bench wakeup).
.subckt lo_source LOP LON params: alo=0.4 tdel=0
.param vlocm=0.6 tlo={1/2.42g} tedge=30p
vlop slop 0 pwl(0 {vlocm} {tedge/2} {vlocm+alo} {tlo/2-tedge/2} {vlocm+alo} {tlo/2+tedge/2} {vlocm-alo}
+ {tlo-tedge/2} {vlocm-alo} {tlo} {vlocm}) r=0 td={tdel}
vlon slon 0 pwl(0 {vlocm} {tedge/2} {vlocm-alo} {tlo/2-tedge/2} {vlocm-alo} {tlo/2+tedge/2} {vlocm+alo}
+ {tlo-tedge/2} {vlocm+alo} {tlo} {vlocm}) r=0 td={tdel}
rlop slop LOP 50
rlon slon LON 50
.ends lo_source
