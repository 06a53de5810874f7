elkloop power-up
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/reference.spice
.option num_threads=1

* supply ramps from zero in 100 ns, the reference follows it
* tstop is a .csparam so that the control block runs and records the same stop time.
.csparam tstop = 30u
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vref vref 0 dc {vdd} pwl(0 0 100n {vdd})
bref ptat 0 i = {iref_27c} * (temper + 273.15) / 300.15 * min(max(v(vref) / {vdd}, 0), 1)
xref iref ptat vdd vref ref_mirror

* quiet 50 ohm source, load coupled through 100 pF
rsrc in 0 50
xdut in out iref vdd 0 lna
cout out load 100p
rload load 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* operating point at full supply
op
wrdata startup_op.txt i(vdd)

* power-up over 30 us
tran 1n $&tstop 0 4n
print tstop > startup_tran.run
wrdata startup_tran.txt i(vdd) v(vdd) v(out)
.endc
.end
