elkloop mode change with a tone present
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/reference.spice
.option num_threads=1

* supply, and the PTAT reference through its output stage, 200 uA at 27 C
vdd vdd 0 dc {vdd}
vref vref 0 dc {vdd}
bref ptat 0 i = 200u * (temper + 273.15) / 300.15
xref iref ptat vdd vref ref_mirror

* mode input from a CMOS gate of 1 kohm, 100 ps edges: low gain at t_low, high gain again at t_high
* The times are .csparams so that the control block records the same values.
.param t_low = 150n t_high = 1.35u
.csparam t_low = {t_low}
.csparam t_high = {t_high}
.csparam tstop = 2.55u
vmode mode_drive 0 dc 0 pwl(0 0 {t_low} 0 {t_low + 100p} {vdd} {t_high} {vdd} {t_high + 100p} 0)
rmode mode_drive mode 1k

* -40 dBm tone at 1.5 GHz from 50 ohm, load coupled through 100 pF
vtone src 0 dc 0 sin(0 6.3246e-3 1.5g)
rsrc src in 50
xdut in out iref mode vdd 0 lna
cout out load 100p
rload load 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Steps of at most 20 ps give 33 points a period of the tone.
tran 20p $&tstop 0 20p
print tstop t_low t_high > modechange.run
wrdata modechange.txt i(vdd) v(load)
.endc
.end
