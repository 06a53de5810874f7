elkloop model two tones
.model elkloop_model elkloop_lna @PARAMETERS@

* two tones from 50 ohm, amplitude is the open-circuit voltage of one tone
.param tone = 6.3246e-3
.csparam tstop = 80n
va src1 0 dc 0 sin(0 {tone} @F1@)
vb src src1 dc 0 sin(0 {tone} @F2@)
rsrc src in 50
ndut in out 0 elkloop_model
cout out load 100p
rload load 0 50

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
option numdgt=12

* -40 dBm per tone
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
