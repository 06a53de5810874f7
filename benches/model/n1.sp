elkloop N1 block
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

* V-V loop open at fbv, with a replica R2-Cf-R1 load at sense.
* The V-I loop is broken where N2's current lands: the input is held by vin,
* so fbn stays on sense and M3's gate and Cg3 load sense as they do in the LNA.
xdut in out sense fbv sense iref vdd 0 lna_open
xreplica sense replica 0 lna_feedback
vin in 0 dc 0 ac 1
vfbv fbv 0 dc 0
iout 0 out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* gain from the input
ac lin 81 0.5g 2.5g
wrdata n1_in.txt v(sense) i(vin)

* current into out, for Rso
alter vin acmag = 0
alter iout acmag = 1
ac lin 81 0.5g 2.5g
wrdata n1_out.txt v(sense) v(out)
.endc
.end
