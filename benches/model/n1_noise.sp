elkloop N1 block noise
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/ind_q10.spice
.include @ROOT@/spice/lna.spice
.include @ROOT@/spice/reference.spice
.option num_threads=1

* supply, and the PTAT reference through its output stage
vdd vdd 0 dc {vdd}
vref vref 0 dc {vdd}
bref ptat 0 i = {iref_27c} * (temper + 273.15) / 300.15
xref iref ptat vdd vref ref_mirror

* input held by a voltage source for vn, fed by a current source for in
xshort ins outs senses fbvs senses iref vdd 0 lna_open
xreps senses reps 0 lna_feedback
vin ins 0 dc 0 ac 1
vfbvs fbvs 0 dc 0
xopen ino outo senseo fbvo senseo irefo vdd 0 lna_open
xrepo senseo repo 0 lna_feedback
brefo ptato 0 i = {iref_27c} * (temper + 273.15) / 300.15
xrefo irefo ptato vdd vref ref_mirror
iin 0 ino dc 0 ac 1
vfbvo fbvo 0 dc 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(senses) vin lin 1 1g 1g
setplot noise1
wrdata n1_noise_short.txt inoise_spectrum
setplot const
noise v(senseo) iin lin 1 1g 1g
setplot noise2
wrdata n1_noise_open.txt inoise_spectrum
.endc
.end
