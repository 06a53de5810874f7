elkloop noise with a chosen source impedance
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

* Source impedances, a noiseless resistor in series with an inductor or a capacitor.
* States 0 to 6 surround 50 ohm across the band for the fit; 7 and 8 are the 35 and
* 75 ohm sources that check it. An absent part is 1 fH or 1 F, and the impedance is
* measured on a copy of the network, so neither needs to vanish.
.param source = 0
.param state = {source}
.csparam source_state = {state}
.param rs = {state == 1 ? 25 : state == 2 ? 100 : state == 5 ? 25 : state == 6 ? 100
+ : state == 7 ? 35 : state == 8 ? 75 : 50}
.param ls = {state == 3 ? 4n : state == 5 ? 2.5n : 1e-15}
.param cs = {state == 4 ? 4p : state == 6 ? 3p : 1}

.subckt source_network emf port
rs emf a {rs} noisy=0
ls a b {ls}
cs b port {cs}
.ends source_network

* LNA from the chosen source, noiseless 50 ohm load
vsrc emf 0 dc 0 ac 1
xsource emf in source_network
xdut in out iref vdd 0 lna
cout out load 100p
rload load 0 50 noisy=0

* copy of the source network, driven by 1 A for its impedance
xcopy 0 zs source_network
itest 0 zs dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
print source_state > noiseparams.run
ac lin 41 0.5g 2.5g
wrdata source.txt v(zs)
noise v(load) vsrc lin 41 0.5g 2.5g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
