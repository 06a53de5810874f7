6 dB pad noise
.option num_threads=1
* 16.85 C is the 290 K reference temperature.
.temp 16.85

* noiseless source and load
vsrc src 0 dc 0 ac 1
rs src in 50 noisy=0
rl out 0 50 noisy=0

* pad
r1 in a 16.61
r2 a 0 66.93
r3 a out 16.61

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* 290 K
noise v(out) vsrc lin 201 0.5e9 2.5e9
setplot noise1
wrdata t290/noise.txt inoise_spectrum

* 398 K
* Every noise run makes a spectrum plot and an integrated plot, so the second spectrum is noise3.
option temp=124.85
noise v(out) vsrc lin 201 0.5e9 2.5e9
setplot noise3
wrdata t398/noise.txt inoise_spectrum
.endc
.end
