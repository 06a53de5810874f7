elkloop headroom of every transistor
.include $ROOT/spice/ind_q10.spice
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/lna.spice
.include $ROOT/spice/reference.spice
.option num_threads=1

* supply, and the PTAT reference through its output stage
vdd vdd 0 dc {vdd}
vref vref 0 dc {vdd}
bref ptat 0 i = {iref_27c} * (temper + 273.15) / 300.15
xref iref ptat vdd vref ref_mirror

* LNA from its core and passives, loops tied, 50 ohm source, load through 100 pF
* The deck instantiates lna_core itself, so that signoff maps the nets inside its leaves
* onto the extracted netlist.
rsrc in 0 50
xcore in gx d1 s2 x g2 pk pd sense out sense sense iref vdd chip lna_core
xpassives in gx d1 s2 x g2 pk pd sense out vdd chip 0 lna_passives
cout out load 100p
rload load 0 50

* Replicas biased at the terminal voltages of M1, M2, M3 and the reference's output pfet
* The extracted core renumbers its devices, so Vdsat is read from a replica of the same
* size whose terminals copy the node voltages. The copies draw no current from the core.
.param jn = 0.29
ed1 rd1 0 d1 0 1
eg1 rg1 0 xcore.g1 0 1
es1 rs1 0 xcore.s1 0 1
xr1 rd1 rg1 rs1 0 sky130_fd_pr__nfet_01v8 l=0.18 w=384 nf=64 ad={32*6*jn} as={33*6*jn} pd={64*(6+jn)} ps={66*(6+jn)}
ed2 rd2 0 sense 0 1
eg2 rg2 0 g2 0 1
es2 rs2 0 s2 0 1
xr2 rd2 rg2 rs2 0 sky130_fd_pr__nfet_01v8 l=0.15 w=380 nf=38 ad={19*10*jn} as={20*10*jn} pd={38*(10+jn)} ps={40*(10+jn)}
ed3 rd3 0 xcore.xn2.d3 0 1
eg3 rg3 0 xcore.g3 0 1
es3 rs3 0 xcore.xn2.s3 0 1
xr3 rd3 rg3 rs3 0 sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=16 ad={8*6*jn} as={9*6*jn} pd={16*(6+jn)} ps={18*(6+jn)}
edp rdp 0 iref 0 1
egp rgp 0 ptat 0 1
esp rsp 0 vdd 0 1
xrp rdp rgp rsp rsp sky130_fd_pr__pfet_01v8 l=1 w=160 nf=16 ad=29 as=29 pd=187.2 ps=187.2

* Replica legs of the resistors that carry DC, each driven with its resistor's voltage
eload aload 0 pk sense 1
xload aload 0 0 sky130_fd_pr__res_high_po w=5.73 l=9
er1 ar1 0 xcore.s1 0 1
xrr1 ar1 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.1
erd3 ard3 0 vdd xcore.xn2.d3 1
xrd3a ard3 nrd3a 0 sky130_fd_pr__res_high_po w=5.73 l=16.4
xrd3b nrd3a nrd3b 0 sky130_fd_pr__res_high_po w=5.73 l=16.4
xrd3c nrd3b 0 0 sky130_fd_pr__res_high_po w=5.73 l=16.4
erx arx 0 xcore.xn2.s3 0 1
xrx arx 0 0 sky130_fd_pr__res_high_po w=5.73 l=6.5
erbx arbx 0 xcore.xbias.s5 0 1
xrbx arbx 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.65
er4 ar4 0 vdd xcore.xbias.vb3 1
xr4a ar4 nr4a 0 sky130_fd_pr__res_high_po w=1.41 l=22.8
xr4b nr4a nr4b 0 sky130_fd_pr__res_high_po w=1.41 l=22.8
xr4c nr4b nr4c 0 sky130_fd_pr__res_high_po w=1.41 l=22.8
xr4d nr4c 0 0 sky130_fd_pr__res_high_po w=1.41 l=22.8
erx4 arx4 0 xcore.xbias.s4 0 1
xrx4 arx4 0 0 sky130_fd_pr__res_high_po w=1.41 l=11.3

.control
op
let m1 = v(rd1) - v(rs1) - @m.xr1.msky130_fd_pr__nfet_01v8[vdsat]
let m2 = v(rd2) - v(rs2) - @m.xr2.msky130_fd_pr__nfet_01v8[vdsat]
let m3 = v(rd3) - v(rs3) - @m.xr3.msky130_fd_pr__nfet_01v8[vdsat]
let room = v(rsp) - v(rdp) - abs(@m.xrp.msky130_fd_pr__pfet_01v8[vdsat])

* stack current through Lpk's DC resistance, read from the passives' own instance
let stack = 1000 * @r.xpassives.xlpk.rdc[i]

* DC current per um of width in each resistor, uA/um
let rload_d = 1e6 * abs(i(eload)) / 5.73
let r1_d = 1e6 * abs(i(er1)) / 5.73
let rd3_d = 1e6 * abs(i(erd3)) / 5.73
let rx_d = 1e6 * abs(i(erx)) / 5.73
let rbx_d = 1e6 * abs(i(erbx)) / 5.73
let r4_d = 1e6 * abs(i(er4)) / 1.41
let rx4_d = 1e6 * abs(i(erx4)) / 1.41
let highest = max(max(max(rload_d, r1_d), max(rd3_d, rx_d)), max(max(rbx_d, r4_d), rx4_d))
echo "m1_margin_v = $&m1"
echo "m2_margin_v = $&m2"
echo "m3_margin_v = $&m3"
echo "iref_room_v = $&room"
echo "stack_ma = $&stack"
echo "rload_ua_um = $&rload_d"
echo "r1_ua_um = $&r1_d"
echo "rd3_ua_um = $&rd3_d"
echo "rx_ua_um = $&rx_d"
echo "rbx_ua_um = $&rbx_d"
echo "r4_ua_um = $&r4_d"
echo "rx4_ua_um = $&rx4_d"
echo "res_density_ua_um = $&highest"
echo "v_iref = $&v(iref)"
.endc
.end
