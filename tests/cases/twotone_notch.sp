Two-tone cubic behind a notch at 2f1 - f2
.option num_threads=1
.option reltol=1e-6 abstol=1e-15 vntol=1e-10 chgtol=1e-18

* two tones from 50 ohm into 50 ohm
.param tone = 6.3246e-3
.csparam tstop = 40n
va src1 0 dc 0 sin(0 {tone} 1.45g)
vb src src1 dc 0 sin(0 {tone} 1.55g)
rsrc src in 50
rin in 0 50

* cubic with a -5 dBm intercept, a3 = -4 a1 / (3 * 2 * 50 * 10^(-3.5))
bamp amp 0 v = 10 * v(in) - 421.637021 * v(in) * v(in) * v(in)

* 50 ohm source into 50 ohm, notched at 1.35 GHz by 10 nH, 1.389865 pF and 10 ohm
rout amp load 50
lnotch load n1 10n
cnotch n1 n2 1.389865p
rnotch n2 0 10
rload load 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* -40 dBm per tone
tran 1p $&tstop 0 1p
let tone1 = @va[sin][1]
let tone2 = @vb[sin][1]
print tstop tone1 tone2 > twotone_m40.run
linearize v(load)
wrdata twotone_m40.txt v(load)

* -35 dBm per tone
alterparam tone = 1.1247e-2
reset
tran 1p $&tstop 0 1p
let tone1 = @va[sin][1]
let tone2 = @vb[sin][1]
print tstop tone1 tone2 > twotone_m35.run
linearize v(load)
wrdata twotone_m35.txt v(load)
.endc
.end
