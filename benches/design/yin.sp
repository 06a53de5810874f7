elkloop input admittance below the band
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

* pin driven by an ideal source, port 2 at 50 ohm through 100 pF
vin in 0 dc 0 ac 1
xdut in out iref vdd 0 lna
cout out load 100p
rload load 0 50

.control
ac dec 100 1meg 0.5g
let g_ms = 1000 * real(-i(vin))
meas ac g_min_ms min g_ms
meas ac g_1meg_ms find g_ms at=1e6
meas ac g_10meg_ms find g_ms at=10e6
meas ac g_50meg_ms find g_ms at=50e6
meas ac g_100meg_ms find g_ms at=100e6
meas ac g_500meg_ms find g_ms at=0.5e9
.endc
.end
