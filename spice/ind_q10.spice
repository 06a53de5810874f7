* Lumped inductor, Q of 10
* The inductance is l at 1.5 GHz. A single series resistor gives Q proportional
* to frequency, so two R-L rungs add loss that grows with frequency. A passive
* R-L network adds at most four times its loss per octave, so the DC resistance
* is about half the loss at 0.5 GHz. Q stays within 10 +/- 0.1 from 0.5 to 2.5 GHz.
.subckt ind_q10 a b l=10n
.param ltot = {l/0.92868}
.param rdc = {1.58269e8*ltot}

* series part
Rdc a n1 {rdc}
L0 n1 n2 {0.40600*ltot}

* loss rungs
L1 n2 n3 {0.11003*ltot}
R1 n2 n3 {7.81654e8*ltot}
L2 n3 b {0.48397*ltot}
R2 n3 b {9.35326e10*ltot}
.ends ind_q10
