elkloop supply to output
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/reference.spice
.option num_threads=1

* One rail feeds the LNA and the reference's mirror, so the ripple rides on both.
vdd vdd 0 dc {vdd} ac 1
vref vref 0 dc {vdd} ac 1
bref ptat 0 i = {iref_27c} * (temper + 273.15) / 300.15
xref iref ptat vdd vref ref_mirror

* input terminated in 50 ohm, load coupled through 100 pF
vsig src 0 dc 0 ac 0
rsrc src in 50
xdut in out iref vdd 0 lna
cout out load 100p
rload load 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* ripple on the rail
ac lin 201 0.5g 2.5g
wrdata supply_band.txt v(load)
ac dec 50 10meg 10g
wrdata supply_wide.txt v(load)

* signal from the 50 ohm source, quiet rail
alter vdd acmag = 0
alter vref acmag = 0
alter vsig acmag = 1
ac lin 201 0.5g 2.5g
wrdata signal_band.txt v(load)
ac dec 50 10meg 10g
wrdata signal_wide.txt v(load)
.endc
.end
