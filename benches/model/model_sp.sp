elkloop model S-parameters
.model elkloop_model elkloop_lna @PARAMETERS@

* model, 50 ohm ports, load coupled through 100 pF
ndut in out 0 elkloop_model
cout out load 100p
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
option numdgt=12
sp lin 81 0.5g 2.5g
wrdata model_sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
