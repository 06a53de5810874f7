elkloop single-tone compression
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/reference.spice
.option num_threads=1
.option reltol=1e-5 abstol=1e-15 vntol=1e-10 chgtol=1e-18

* supply, and the PTAT reference through its output stage
vdd vdd 0 dc {vdd}
vref vref 0 dc {vdd}
bref ptat 0 i = {iref_27c} * (temper + 273.15) / 300.15
xref iref ptat vdd vref ref_mirror

* one tone at 1.5 GHz from 50 ohm, level in dBm available
.param level = -30
.param power = {level}
.param tone = {sqrt(0.4 * pwr(10, power / 10))}
.csparam tstop = 100n
va src 0 dc 0 sin(0 {tone} 1.5g)
rsrc src in 50
xdut in out iref vdd 0 lna
cout out load 100p
rload load 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Steps of at most 8 ps are enough because only the fundamental is measured. They moved
* the gain by less than 0.003 dB against 4 ps at -20 and -15 dBm on the extracted core.
* The analysis compares the last two 20 ns windows to show that the tone has settled.
tran 4p $&tstop 0 8p
let amplitude = @va[sin][1]
print tstop amplitude > compression.run
linearize v(load)
wrdata compression.txt v(load)
.endc
.end
