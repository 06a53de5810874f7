elkloop noise figure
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

* noiseless 50 ohm source and load, so that F is referred to 290 K
vsrc src 0 dc 0 ac 1
rsrc src in 50 noisy=0
xdut in out iref vdd 0 lna
cout out load 100p
rload load 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(load) vsrc lin 201 0.5g 2.5g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
