* elkloop core: the six leaves with no wire loads

.subckt lna_core in gx d1 s2 x g2 pk pd sense out fbv fbn iref gain_low vdd vss
xin in gx g1 d1 s1 pd vss lna_input
xs2 d1 x g2 s2 sense out pk vdd vss lna_stage2
xstep out gain_low vss lna_step
xfb fbv s1 vss lna_feedback
xn2 fbn g3 in gain_low vdd vss lna_n2
xbias iref g1 g3 gain_low vdd vss lna_bias
.ends
