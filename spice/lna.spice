* elkloop LNA

* Both loops open at fbv and fbn for the loop and block benches
.subckt lna_open in out fbv fbn iref vdd vss

* input stage, gate inductor and the pin's shunt inductor
xin in gx g1 d1 s1 pd vss lna_input
xlb in gx ind_q10 l=1n
xlpd pd vss ind_q10 l=150n

* second stage with its interstage network and shunt peaking
xs2 d1 x g2 s2 out pk vdd vss lna_stage2
xld d1 s2 ind_q10 l=60n
xlg x g2 ind_q10 l=25n
xlpk vdd pk ind_q10 l=2n

* feedback, N2 and bias
xfb fbv s1 vss lna_feedback
xn2 fbn g3 in vdd vss lna_n2
xbias iref g1 g3 vss lna_bias

* wire loads between blocks
cw_in in vss 10f
cw_g1 g1 vss 10f
cw_d1 d1 vss 10f
cw_g2 g2 vss 10f
cw_out out vss 10f
cw_g3 g3 vss 5f
.ends lna_open

* Both loops closed
.subckt lna in out iref vdd vss
xcore in out out out iref vdd vss lna_open
.ends lna
