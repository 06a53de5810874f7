elkloop N1 block two tones
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/ind_q10.spice
.include @ROOT@/spice/lna.spice
.include @ROOT@/spice/reference.spice
.option num_threads=1
.option reltol=1e-5 abstol=1e-15 vntol=1e-10 chgtol=1e-18

* supply, and the PTAT reference through its output stage
vdd vdd 0 dc {vdd}
vref vref 0 dc {vdd}
bref ptat 0 i = {iref_27c} * (temper + 273.15) / 300.15
xref iref ptat vdd vref ref_mirror

* loads as in the N1 block; the held input carries two tones of amplitude tone each
.param tone = @TONE@
.csparam tstop = 80n
xdut in out sense fbv sense iref vdd 0 lna_open
xreplica sense replica 0 lna_feedback
va in1 0 dc 0 sin(0 {tone} 1.45g)
vb in in1 dc 0 sin(0 {tone} 1.55g)
vfbv fbv 0 dc 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Steps of at most 4 ps, as in the LNA's two-tone testbench. The FFT takes the last 20 ns.
tran 2p $&tstop 0 4p
let tone1 = @va[sin][1]
print tstop tone1 > @RECORD@.run
linearize v(sense)
wrdata @RECORD@.txt v(sense)
.endc
.end
