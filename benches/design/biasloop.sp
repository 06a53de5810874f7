elkloop bias loop gain
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/reference.spice
.option num_threads=1

* Core and LNA with the follower's gate of the bias network brought out as vf
.subckt lna_core_bias in gx d1 s2 x g2 pk pd sense out iref vf vdd vss
xin in gx g1 d1 s1 pd vss lna_input
xs2 d1 x g2 s2 sense out pk vdd vss lna_stage2
xfb sense s1 vss lna_feedback
xn2 sense g3 in vdd vss lna_n2
xbias iref vf g1 g3 vdd vss lna_bias_open
.ends lna_core_bias

.subckt lna_bias_loop in out iref vf vdd vss
xcore in gx d1 s2 x g2 pk pd sense out iref vf vdd vss lna_core_bias
xpassives in gx d1 s2 x g2 pk pd sense out vdd vss lna_passives
.ends lna_bias_loop

* supply, and the PTAT reference through its output stage
vdd vdd 0 dc {vdd}
vref vref 0 dc {vdd}
bref ptat 0 i = 200u * (temper + 273.15) / 300.15
xref iref ptat vdd vref ref_mirror

* 50 ohm ports, loop broken between iref and the follower's gate
rsrc in 0 50
xdut in out iref vf vdd 0 lna_bias_loop
cout out load 100p
rload load 0 50
vprobe iref vf dc 0 ac 1
iprobe 0 iref dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* voltage and current injection
ac dec 50 10k 10g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 10k 10g

* Tian's loop gain and its 0 dB crossing
let x = 2 * (ac1.i(vprobe) * ac2.v(iref) - ac1.v(iref) * ac2.i(vprobe)) + ac1.v(iref) + ac2.i(vprobe)
let t = x / (1 - x)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac dc_gain_db find t_db at=10e3
meas ac crossing_hz when t_db=0
meas ac phase_deg find t_deg when t_db=0
let pm = 180 - abs(phase_deg)
echo "pm_deg = $&pm"
.endc
.end
