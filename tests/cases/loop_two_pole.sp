Two-pole loops with Tian probes
.option num_threads=1

* loop a, amplifier gain -100, first pole 100 MHz
ea n0a 0 0 fba 100
r1a n0a n1a 1k
c1a n1a 0 1.5915494p
ebufa n2a 0 n1a 0 1
r2a n2a xa 1k
c2a xa 0 0.15915494p

* probe a, driving side xa, sensing side ya
vprobea xa ya dc 0 ac 1
iprobea 0 xa dc 0 ac 0

* divider a, 1/2
raa ya fba 1k
rba fba 0 1k

* loop b, amplifier gain -20, first pole 300 MHz
eb n0b 0 0 fbb 20
r1b n0b n1b 1k
c1b n1b 0 0.53051648p
ebufb n2b 0 n1b 0 1
r2b n2b xb 1k
c2b xb 0 0.15915494p

* probe b
vprobeb xb yb dc 0 ac 0
iprobeb 0 xb dc 0 ac 0

* divider b
rab yb fbb 1k
rbb fbb 0 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* voltage and current injection, loop a
ac dec 50 10e6 10e9
alter vprobea acmag = 0
alter iprobea acmag = 1
ac dec 50 10e6 10e9

* voltage and current injection, loop b
alter iprobea acmag = 0
alter vprobeb acmag = 1
ac dec 50 10e6 10e9
alter vprobeb acmag = 0
alter iprobeb acmag = 1
ac dec 50 10e6 10e9

* The four runs are the plots ac1 to ac4, in run order.
let v1 = ac1.v(xa)
let i1 = ac1.i(vprobea)
let v2 = ac2.v(xa)
let i2 = ac2.i(vprobea)
wrdata loop_vv.txt v1 i1 v2 i2

let v1 = ac3.v(xb)
let i1 = ac3.i(vprobeb)
let v2 = ac4.v(xb)
let i2 = ac4.i(vprobeb)
wrdata loop_n2.txt v1 i1 v2 i2
.endc
.end
