elkloop N1 open loop
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/reference.spice
.option num_threads=1

* supply, and the PTAT reference through its output stage
vdd vdd 0 dc {vdd}
vref vref 0 dc {vdd}
bref ptat 0 i = {iref_27c} * (temper + 273.15) / 300.15
xref iref ptat vdd vref ref_mirror

* both loops open, sense loaded by a replica of R2, Cf and R1, out by 50 ohm
vsrc src 0 dc 0 ac 1
rsrc src in 50
xol in out sense fbv fbn iref vdd 0 lna_open
vopenv fbv 0 dc 0
vopenn fbn 0 dc 0
xrep sense rep 0 lna_feedback
cout out load 100p
rload load 0 50

.control
ac lin 201 0.5g 2.5g
let a = mag(v(sense) / v(xol.xcore.g1))
meas ac a_0g5 find a at=0.5e9
meas ac a_1g5 find a at=1.5e9
meas ac a_2g5 find a at=2.5e9
meas ac a_min min a
.endc
.end
