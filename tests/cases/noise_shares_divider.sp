* run at 290 K, a resistive divider of known noise shares
* A noiseless 50 ohm source drives s1, which R1 (two 400 ohm legs) shunts to ground.
* Lb's loss (20 ohm) and Rso (30 ohm) join s1 to a noiseless 50 ohm load. F - 1 is
* 0.25 from R1 and 1.5625 from the series 50 ohm, shared 0.625 by Lb and 0.9375 by Rso.
* X3 is 1 Gohm from out to ground, on nets that no element uses, with a negligible share.
.include cells.spice
.option num_threads=1
.temp 16.85

* leaves
.subckt sky130_fd_pr__res_high_po_test a b body r=100
rbody a b {r}
.ends sky130_fd_pr__res_high_po_test

.subckt ind_loss a b
rdc a b 20
.ends ind_loss

* hierarchy of the LNA testbench
.subckt lna_passives s1 sense vss
xlb s1 sense ind_loss
.ends lna_passives

.subckt lna_open s1 out vss
xcore s1 sense out vss lna_core
xpassives s1 sense vss lna_passives
.ends lna_open

.subckt lna in out vss
xcore in out vss lna_open
.ends lna

* noiseless source and load
vsrc src 0 dc 0 ac 1
rsrc src in 50 noisy=0
xdut in load 0 lna
rload load 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(load) vsrc lin 201 0.5g 2.5g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
