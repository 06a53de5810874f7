* elkloop bench reference

* PTAT reference current at 27 C (the datasheet's Bias reference gives its tolerance)
.param iref_27c = 400u

* Output stage of a PTAT reference: the reference's current into a pfet diode on the
* reference's own supply, mirrored 1:1 into the pin by a pfet on the LNA's supply.
* 160/1 um keeps |Vdsat| near 0.35 V at tt, and its mismatch small.
.subckt ref_mirror iref ptat vdd vref
xdiode ptat ptat vref vref sky130_fd_pr__pfet_01v8 l=1 w=160 nf=16 ad=29 as=29 pd=187.2 ps=187.2
xout iref ptat vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=160 nf=16 ad=29 as=29 pd=187.2 ps=187.2
.ends ref_mirror
