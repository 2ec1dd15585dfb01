*******************************************************************************
* trabim_load.spice   rppd loads and IF pole capacitor
*******************************************************************************
* VSS is the substrate under the resistors.
.subckt trabim_load OP ON VDD VSS

*---- loads -------------------------------------------------------------------
* about 780 ohm: 0.42 V at 0.53 mA
xrlp  VDD   OP    VSS   rppd      w=4u   l=11.8u
xrln  VDD   ON    VSS   rppd      w=4u   l=11.8u

*---- IF pole -----------------------------------------------------------------
* 0.73 pF across, pole near 170 MHz
xcif  OP    ON    cap_cmim        w=22u  l=22u

.ends trabim_load
