elkloop N2 block
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/ind_q10.spice
.include @ROOT@/spice/lna.spice
.include @ROOT@/spice/reference.spice
.option num_threads=1

* supply, and the PTAT reference through its output stage
vdd vdd 0 dc {vdd}
vref vref 0 dc {vdd}
bref ptat 0 i = {iref_27c} * (temper + 273.15) / 300.15
xref iref ptat vdd vref ref_mirror

* current into sense, which drives N2 through fbn; N2's current lands in the held input
xdut in out sense fbv sense iref vdd 0 lna_open
xreplica sense replica 0 lna_feedback
vin in 0 dc 0
vfbv fbv 0 dc 0
isense 0 sense dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin 81 0.5g 2.5g
wrdata n2.txt v(sense) i(vin)
.endc
.end
