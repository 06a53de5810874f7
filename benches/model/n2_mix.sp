elkloop N2 block mixing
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

* A tone at 1.45 GHz with the beat (100 MHz) and the second harmonic of 1.55 GHz (3.1 GHz)
* at a fifth of its amplitude, on sense and N2's input, as in the N2 tone block. N2 mixes
* them into 1.35 and 1.65 GHz, where the LNA's IM3 products lie.
.param tone = @TONE@
.csparam tstop = 80n
xdut in out sense fbv sense iref vdd 0 lna_open
xreplica sense replica 0 lna_feedback
vin in 0 dc 0
vfbv fbv 0 dc 0
va drive1 0 dc 0 sin(0 {tone} 1.45g)
vb drive2 drive1 dc 0 sin(0 {tone / 5} 0.1g)
vc drive drive2 dc 0 sin(0 {tone / 5} 3.1g)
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
