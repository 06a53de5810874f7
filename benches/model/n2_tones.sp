elkloop N2 block two tones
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

* Sense and N2's input carry two tones of amplitude tone each, with the input and fbv held.
* They reach sense through 10 nF, which keeps its operating point and is 0.16 ohm at the beat.
.param tone = @TONE@
.csparam tstop = 80n
xdut in out sense fbv sense iref vdd 0 lna_open
xreplica sense replica 0 lna_feedback
vin in 0 dc 0
vfbv fbv 0 dc 0
va drive1 0 dc 0 sin(0 {tone} 1.45g)
vb drive drive1 dc 0 sin(0 {tone} 1.55g)
chold drive sense 10n

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Steps of at most 4 ps, as in the N1 block. The FFT takes the last 20 ns.
tran 2p $&tstop 0 4p
let tone1 = @va[sin][1]
print tstop tone1 > @RECORD@.run
linearize v(sense) i(vin)
wrdata @RECORD@.txt v(sense) i(vin)
.endc
.end
