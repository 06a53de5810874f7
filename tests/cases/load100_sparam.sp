100 ohm load S-parameters
.option num_threads=1

* ports
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50

* load
rload in 0 100
* The 1 Mohm coupling to port 2 keeps S21 finite.
rcouple in out 1e6

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* band and wide range
sp lin 201 0.5e9 2.5e9
wrdata sparam_band.txt s_1_1 s_2_1 s_1_2 s_2_2
sp dec 50 10e6 10e9
wrdata sparam_wide.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
