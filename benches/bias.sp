* Trabim bias alone: tail reference current against IREF x 260 / rsh_rppd
*******************************************************************************
* bias.sp   tail reference current over the rppd corner
*******************************************************************************
* trabim_bias on a 50 uA IREF, PD low, at the corner's vdd. Its outputs
* drive gates in the mixer (tails, pair, bleed, switches, buffer), which
* draw no DC current; the pair's gate-bias rhigh from GP and GN to VRF are
* kept, so the wake switches' drains do not float. I_R is MPS's current
* into the tail reference (dn); its ideal is 50 uA x 260 / rsh_rppd, the
* corner's sheet resistance as the kit's resistor library sets it.
* iref_ua       I_R, |I_D(MPS)|
* icl_ua        the clamp's own current, |I_D(MPD)|
* iref_ratio    I_R over 50 uA x 260 / rsh_rppd
* Device probes name schematic instances; the extracted netlist keeps them.
.include ../cells/trabim_bias.spice

*---- conditions --------------------------------------------------------------
.param vdd=1.2
* the corner's rppd sheet resistance, as the kit's library sets it
.csparam rsh_corner={rsh_rppd}

*---- sources -----------------------------------------------------------------
vdd   vdd   0     {vdd}
iref  vdd   iref  50u
vpd   pd    0     0
* the pair's gate-bias rhigh, about 54 kohm each
rgp   gp    vrf   54k
rgn   gn    vrf   54k
xdut  vdd 0 iref pd vbn vbnc vbp vbpc vrf vlo gp gn wkb pdi trabim_bias

.options method=gear reltol=1e-4 maxord=2
.control
op
*---- currents ----------------------------------------------------------------
let iref_ua     = abs(@n.xdut.xmps.nsg13_lv_pmos[ids])*1e6
let icl_ua      = abs(@n.xdut.xmpd.nsg13_lv_pmos[ids])*1e6
let vbn_v       = v(vbn)
let pdi_v       = v(pdi)
print iref_ua icl_ua vbn_v pdi_v
* PD low must leave the bias on: PDI low
if pdi_v > 0.1
  echo "Error: PDI is high with PD low, the bias is off"
end

*---- ratio -------------------------------------------------------------------
let rsh_rppd_ohm  = rsh_corner
let iref_ideal_ua = 50*260/rsh_rppd_ohm
let iref_ratio    = iref_ua/iref_ideal_ua
print rsh_rppd_ohm iref_ideal_ua iref_ratio
.endc
.end
