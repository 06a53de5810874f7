elkloop output step block
.include @HEADER@
.include @NETLIST@
.option num_threads=1

* supply
vdd vdd 0 dc {vdd}

* mode input from a CMOS gate of 1 kohm, in the mode of the run; gain_low = 1 selects low gain
.param gain_low = @GAIN_LOW@
vmode mode_drive 0 dc {gain_low * vdd}
rmode mode_drive mode 1k

* Ports at stage_out and out, each held by a source. Cblk blocks the DC of
* stage_out, so both ports sit at 0 V.
xstep stage out mode vdd 0 lna_step
vstage stage 0 dc 0 ac 1
vout out 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* drive stage_out with out held
ac lin 81 0.5g 2.5g
wrdata step_in.txt i(vstage) i(vout)

* drive out with stage_out held
alter vstage acmag = 0
alter vout acmag = 1
ac lin 81 0.5g 2.5g
wrdata step_out.txt i(vstage) i(vout)
.endc
.end
