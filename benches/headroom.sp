elkloop headroom of every transistor
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/lna_core.spice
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

* Replicas of M1 and M2 biased at their terminal voltages
* The extracted core renumbers its devices, so Vdsat is read from a replica of the same
* size whose terminals copy the node voltages. The copies draw no current from the core.
* Only nets of lna_core itself are probed, because signoff renames the nets inside its
* leaves only where the deck itself instantiates lna_core.
.param jn = 0.29
ed1 rd1 0 xdut.xcore.d1 0 1
eg1 rg1 0 xdut.xcore.xcore.g1 0 1
es1 rs1 0 xdut.xcore.xcore.s1 0 1
xr1 rd1 rg1 rs1 0 sky130_fd_pr__nfet_01v8 l=0.18 w=384 nf=64 ad={32*6*jn} as={33*6*jn} pd={64*(6+jn)} ps={66*(6+jn)}
ed2 rd2 0 xdut.sense 0 1
eg2 rg2 0 xdut.xcore.g2 0 1
es2 rs2 0 xdut.xcore.s2 0 1
xr2 rd2 rg2 rs2 0 sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=28 ad={14*10*jn} as={15*10*jn} pd={28*(10+jn)} ps={30*(10+jn)}

.control
op
let m1 = v(rd1) - v(rs1) - @m.xr1.msky130_fd_pr__nfet_01v8[vdsat]
let m2 = v(rd2) - v(rs2) - @m.xr2.msky130_fd_pr__nfet_01v8[vdsat]

* stack current from the drop on Lpk's DC resistance (ind_q10, 2 nH)
let stack = 1000 * v(vdd, xdut.xcore.pk) / (1.58269e8 * 2e-9 / 0.92868)
echo "m1_margin_v = $&m1"
echo "m2_margin_v = $&m2"
echo "stack_ma = $&stack"
.endc
.end
