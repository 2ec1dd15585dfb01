* The LO of the specification ("Ports and conditions"): 2.42 GHz, 0.8 V peak-to-peak a side
* open-circuit, 30 ps edges, through 50 ohm a side. A trapezoid between -0.4 and +0.4 V about a 0.6 V
* level, as a repeating PWL that starts at its mean level halfway up a rising edge, so the LO coupling
* capacitors start charged to their average and need no settling.
.subckt lo_source LOP LON params: alo=0.4
.param vlocm=0.6 tlo={1/2.42g} tedge=30p
vlop slop 0 pwl(0 {vlocm} {tedge/2} {vlocm+alo} {tlo/2-tedge/2} {vlocm+alo} {tlo/2+tedge/2} {vlocm-alo}
+ {tlo-tedge/2} {vlocm-alo} {tlo} {vlocm}) r=0
vlon slon 0 pwl(0 {vlocm} {tedge/2} {vlocm-alo} {tlo/2-tedge/2} {vlocm-alo} {tlo/2+tedge/2} {vlocm+alo}
+ {tlo-tedge/2} {vlocm+alo} {tlo} {vlocm}) r=0
rlop slop LOP 50
rlon slon LON 50
.ends lo_source
