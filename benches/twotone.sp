elkloop two-tone intermodulation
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

* two tones from 50 ohm, amplitude is the open-circuit voltage of one tone
* tstop is a .csparam so that the control block runs and records the same stop time.
.param tone = 6.3246e-3
.csparam tstop = 60n
va src1 0 dc 0 sin(0 {tone} 1.45g)
vb src src1 dc 0 sin(0 {tone} 1.55g)
rsrc src in 50
xdut in out iref vdd 0 lna
cout out load 100p
rload load 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* -40 dBm per tone
* Steps of at most 4 ps over 60 ns keep IM3 more than 30 dB above the numerical floor
* on the extracted core. 1 ps steps over 100 ns took five minutes a run and moved IIP3
* by 0.01 dB, and so did 80 ns against 60 ns. The FFT takes the last 20 ns.
tran 2p $&tstop 0 4p
let tone1 = @va[sin][1]
let tone2 = @vb[sin][1]
print tstop tone1 tone2 > twotone_m40.run
linearize v(load)
wrdata twotone_m40.txt v(load)

* -35 dBm per tone
alterparam tone = 1.1247e-2
reset
tran 2p $&tstop 0 4p
let tone1 = @va[sin][1]
let tone2 = @vb[sin][1]
print tstop tone1 tone2 > twotone_m35.run
linearize v(load)
wrdata twotone_m35.txt v(load)
.endc
.end
