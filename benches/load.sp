* Trabim loads: differential resistance against two kit rppd
*******************************************************************************
* load.sp   drawn loads against the kit pair, 0.53 mA a side
*******************************************************************************
* OP/ON      0.53 mA DC sinks a side, the loads' operating point
* AC         1 A at 1 Hz into OP, its opposite into ON; VDD ideal
* reference  two kit rppd w=4u l=11.8u, driven the same way
* rdiff_ohm      |v(OP) - v(ON)| of the cell, OP to ON
* imbalance_pct  |RLP - RLN| over their mean
* rdiff_ratio    rdiff of the cell over the reference's; the row's figure
* At 1 Hz the IF cap (0.73 pF) shunts the pair by one part in 1e8.
.include ../cells/trabim_load.spice

*---- conditions --------------------------------------------------------------
.param vdd=1.2  iload=0.53m

*---- supply ------------------------------------------------------------------
vdd    vdd    0      {vdd}

*---- loads under test --------------------------------------------------------
xdut   op     on     vdd   0     trabim_load
iop    op     0      dc {iload}  ac 1
ion    on     0      dc {iload}  ac 1 180

*---- reference pair ----------------------------------------------------------
xrrp   vdd    opr    0     rppd  w=4u  l=11.8u
xrrn   vdd    onr    0     rppd  w=4u  l=11.8u
iopr   opr    0      dc {iload}  ac 1
ionr   onr    0      dc {iload}  ac 1 180

.control
*---- operating point ---------------------------------------------------------
op
let drop_v = v(vdd) - (v(op) + v(on))/2
print drop_v
if drop_v < 0.2
  echo "Error: drop_v off the loads' operating point"
end

*---- measures ----------------------------------------------------------------
ac lin 1 1 1
let rlp           = mag(v(op))
let rln           = mag(v(on))
let rdiff_ohm     = mag(v(op) - v(on))
let rdiff_ref     = mag(v(opr) - v(onr))
let imbalance_pct = 200*abs(rlp - rln)/(rlp + rln)
let rdiff_ratio   = rdiff_ohm/rdiff_ref
print rdiff_ohm imbalance_pct rdiff_ratio
.endc
.end
