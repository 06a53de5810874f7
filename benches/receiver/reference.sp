elkloop S-parameters against the reference current
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/reference.spice
.option num_threads=1

* supply, and a reference of iref at 27 C through its output stage, PTAT when ptat = 1
* and constant when ptat = 0
.param iref = 400u
.param ptat = 1
.csparam reference_ptat = {ptat}
vdd vdd 0 dc {vdd}
vref vref 0 dc {vdd}
bref ref ref_sense i = {iref} * ({ptat} * (temper + 273.15) / 300.15 + 1 - {ptat})
vref_sense ref_sense 0 dc 0
xref iref_out ref vdd vref ref_mirror
vpin iref_out iref dc 0

* temperature as a voltage, since the control block cannot read temper
btemp temperature 0 v = temper

* LNA, 50 ohm ports, load coupled through 100 pF
xdut in out iref vdd 0 lna
cout out load 100p
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* operating point: the reference, the current into the pin, and the supply current
* with the mirror's branch
op
let reference_a = i(vref_sense)
let pin_a = i(vpin)
let idd_a = -i(vdd)
let temperature_c = v(temperature)
print reference_ptat temperature_c reference_a pin_a idd_a > reference.run

sp lin 201 0.5g 2.5g
wrdata sparam_band.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
