elkloop supply to output
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/reference.spice
.option num_threads=1

* One rail feeds the LNA, the reference's mirror and the mode gate, so the ripple
* rides on all three, and the mode input's ripple only when it is high.
vdd vdd 0 dc {vdd} ac 1
vref vref 0 dc {vdd} ac 1
bref ptat 0 i = 200u * (temper + 273.15) / 300.15
xref iref ptat vdd vref ref_mirror

* mode input from a CMOS gate of 1 kohm; gain_low = 1 selects low gain
.param gain_low = 0
.csparam gain_mode = {gain_low}
vmode mode_drive 0 dc {gain_low * vdd} ac {gain_low}
rmode mode_drive mode 1k

* input terminated in 50 ohm, load coupled through 100 pF
vsig src 0 dc 0 ac 0
rsrc src in 50
xdut in out iref mode vdd 0 lna
cout out load 100p
rload load 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
print gain_mode > supply.run

* ripple on the rail
ac lin 201 0.5g 2.5g
wrdata supply_band.txt v(load)
ac dec 50 10meg 10g
wrdata supply_wide.txt v(load)

* signal from the 50 ohm source, quiet rail
alter vdd acmag = 0
alter vref acmag = 0
alter vmode acmag = 0
alter vsig acmag = 1
ac lin 201 0.5g 2.5g
wrdata signal_band.txt v(load)
ac dec 50 10meg 10g
wrdata signal_wide.txt v(load)
.endc
.end
