elkloop model noise
.model elkloop_model elkloop_lna @PARAMETERS@

* noiseless 50 ohm source and load, so that F is referred to 290 K
vsrc src 0 dc 0 ac 1
rsrc src in 50 noisy=0
ndut in out 0 elkloop_model
cout out load 100p
rload load 0 50 noisy=0

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(load) vsrc lin 1 1g 1g
setplot noise1
wrdata model_noise.txt inoise_spectrum
.endc
.end
