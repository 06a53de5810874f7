elkloop transistor LNA for the model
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

* LNA, 50 ohm ports, load coupled through 100 pF
xdut in out iref vdd 0 lna
cout out load 100p
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
sp lin 81 0.5g 2.5g
wrdata lna_sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
