* elkloop core: the five leaves with no wire loads

.subckt lna_core in gx d1 s2 x g2 pk pd sense out fbv fbn iref vdd vss
xin in gx g1 d1 s1 pd vss lna_input
xs2 d1 x g2 s2 sense out pk vdd vss lna_stage2
xfb fbv s1 vss lna_feedback
xn2 fbn g3 in vdd vss lna_n2
xbias iref g1 g3 vdd vss lna_bias
.ends
