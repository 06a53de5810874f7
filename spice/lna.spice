* elkloop LNA

* Inductors and the loads of the nets that leave the core
.subckt lna_passives in gx d1 s2 x g2 pk pd sense out vdd vss board
* inductors, outside the core
* Lb resonates with M1's gate above the band; 4.25 nH gives the input its voltage gain at
* 2.5 GHz for the noise figure, and more takes S11 and mu at ff_cold.
xlb in gx ind_q10 l=4.25n
* Lpd with Rpd loads the pin below the band only, where N2 turns regenerative. At 36 nH
* its tail into the band also trims S11 at the hot and low-supply corners.
xlpd pd board ind_q10 l=36n
* Ld carries M1's current into M2's source and is about 400 ohm at 1.5 GHz. More of it
* costs S11 at the hot and low-supply corners, less costs mu at ff_cold.
xld d1 s2 ind_q10 l=43n
* Lg with C1 and Cgs2 resonates near the top of the band
xlg x g2 ind_q10 l=16n
* Lpk is plain shunt peaking for the top of the band; 2.2 nH lifts the gain at 2.5 GHz for
* the low-passive corners, and more takes S11 at ff_cold above -10 dB and mu towards 1
xlpk vdd pk ind_q10 l=2.2n

* Winding capacitance of the off-chip parts, from the minimum self-resonance of a 0402
* wire-wound series (0402HR), 1.93 GHz at 51 nH
cself_ld d1 s2 133f
cself_lpd pd board 133f

* Package ground: flip-chip bumps on a laminate, four ground bumps with their vias in
* parallel, about 50 pH from the chip's ground to the board's. The source, the load and
* the off-chip parts return to the board.
lgnd vss board 50p

* Route and inductor terminal loads of the nets that leave the core
* The pin and the off-chip nets d1, s2 and pd each carry a bond pad (60 um on met5,
* about 40 fF), its ESD diodes (about 60 fF) and 20 fF of route. Lg is an on-chip spiral
* of about 16 nH with near 200 fF of shunt capacitance, half at each end, plus 10 fF of
* route. Lb and Lpk are small spirals, 20 fF at each terminal with 10 fF of route.
cw_in in vss 120f
cw_gx gx vss 30f
cw_d1 d1 vss 120f
cw_s2 s2 vss 120f
cw_pd pd vss 120f
cw_x x vss 100f
cw_g2 g2 vss 100f
cw_pk pk vss 30f

* route from the core's edge to the output pad and the feedback taps
cw_out out vss 120f
cw_sense sense vss 10f
.ends lna_passives

* Both loops open at fbv and fbn for the loop and block testbenches
* vss is the board's ground; the core sits on the chip's, behind the package
.subckt lna_open in out sense fbv fbn iref vdd vss
xcore in gx d1 s2 x g2 pk pd sense out fbv fbn iref vdd chip lna_core
xpassives in gx d1 s2 x g2 pk pd sense out vdd chip vss lna_passives
.ends lna_open

* Both loops closed at sense
.subckt lna in out iref vdd vss
xcore in out sense sense sense iref vdd vss lna_open
.ends lna
