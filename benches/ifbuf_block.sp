* Trabim IF buffer alone: gain into the IF load, VBN from an NMOS diode
*******************************************************************************
* ifbuf_block.sp   IF buffer block, OP/ON driven, into the IF load
*******************************************************************************
* The drawn buffer's own row, with no other block: bench ifbuf of
* signoff/trabim.toml takes VBN from trabim_bias.
* OP/ON    ideal sources at VDD - 0.35 V, 20 MHz differential
* VBN      NMOS diode of two units (MN1 of the bias) at I_R = 50 uA
* PD, WKB  low, high: in operation
* load     1 pF || 10 kohm between IFP and IFN
* a_buf    IFP-IFN over OP-ON at 20 MHz, .ac; the row's figure
* also     ibuf_ma, the buffer's supply current
.include ../cells/trabim_ifbuf.spice

*---- conditions --------------------------------------------------------------
.param vdd=1.2
.param vcm={vdd-0.35}  fif=20meg  ir=50u

*---- supply and bias ---------------------------------------------------------
vdd    vdd    0      {vdd}
* ammeter on the buffer's supply
vib    vdd    vddb   0
ibn    vdd    vbn    {ir}
xmbn   vbn    vbn    0     0    sg13_lv_nmos  w=20u  l=0.5u  ng=2
vpd    pd     0      0
vwk    wkb    0      {vdd}

*---- buffer and IF load ------------------------------------------------------
vsp    op     0      dc {vcm}  ac 0.5
vsn    on     0      dc {vcm}  ac 0.5 180
xbuf   op     on     ifp   ifn   vbn   pd    wkb   vddb  0    trabim_ifbuf
rl     ifp    ifn    10k
cl     ifp    ifn    1p

.options method=gear reltol=1e-4
.control
*---- current -----------------------------------------------------------------
op
let ibuf_ma = i(vib)*1e3
let vbn_v   = v(vbn)
print vbn_v
print ibuf_ma
if ibuf_ma < 0.1
  echo "Error: ibuf_ma did not run or the buffer is off"
end

*---- gain --------------------------------------------------------------------
ac lin 1 20meg 20meg
let a_buf = mag(v(ifp)-v(ifn))/mag(v(op)-v(on))
print a_buf
.endc
.end
