elkloop headroom of every transistor
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/lna.spice
.option num_threads=1

* supply and PTAT reference
vdd vdd 0 dc {vdd}
bref vdd iref i = 200u * (temper + 273.15) / 300.15

* 50 ohm source, load through 100 pF
rsrc in 0 50
xdut in out iref vdd 0 lna
cout out load 100p
rload load 0 50

.control
op
let m1 = @m.xdut.xcore.xin.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xin.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2 = @m.xdut.xcore.xs2.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xs2.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let m3 = @m.xdut.xcore.xn2.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xn2.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let m5 = @m.xdut.xcore.xbias.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbias.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let stack = 1000 * @m.xdut.xcore.xin.xm1.msky130_fd_pr__nfet_01v8[id]
let n2 = 1000 * @m.xdut.xcore.xn2.xm3.msky130_fd_pr__nfet_01v8[id]
echo "m1_margin_v = $&m1"
echo "m2_margin_v = $&m2"
echo "m3_margin_v = $&m3"
echo "m5_margin_v = $&m5"
echo "stack_ma = $&stack"
echo "n2_ma = $&n2"
.endc
.end
