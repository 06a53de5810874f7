Resistive load power-up
.option num_threads=1

* supply
* op uses the dc value of 1.8 V and tran the 100 ns ramp.
vdd vdd 0 dc 1.8 pwl(0 0 100n 1.8)

* 2 mA load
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
tran 1n 2u 0 1n
wrdata startup_tran.txt i(vdd) v(vdd) v(out)
.endc
.end
