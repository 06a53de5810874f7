Resistive load power-up at the supply of supply.inc
.option num_threads=1
.include supply.inc
.csparam tstop = 2u

* supply
* op uses the dc value and tran the 100 ns ramp.
vdd vdd 0 dc {supply} pwl(0 0 100n {supply})

* 900 ohm load, 2 mA at 1.8 V
r1 vdd out 100
r2 out 0 800
c1 out 0 1p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* operating point
op
wrdata startup_op.txt i(vdd)

* ramp
tran 1n $&tstop 0 1n
print tstop > startup_tran.run
wrdata startup_tran.txt i(vdd) v(vdd) v(out)
.endc
.end
