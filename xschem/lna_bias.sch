v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elkloop bias} -200 -170 0 0 0.5 0.5 {}
C {ipin.sym} -150 -40 0 0 {name=p1 sim_pinnumber=1 lab=iref}
C {opin.sym} -150 0 0 0 {name=p2 sim_pinnumber=2 lab=g1}
C {opin.sym} -150 40 0 0 {name=p3 sim_pinnumber=3 lab=g3}
C {iopin.sym} -150 80 0 0 {name=p4 sim_pinnumber=4 lab=vdd}
C {iopin.sym} -150 120 0 0 {name=p5 sim_pinnumber=5 lab=vss}
T {diode for the reference current, four 6 um fingers among M1's 64 at the same L and current density} 340 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M5
L=0.18
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 -50 220 -30 {lab=iref}
C {lab_pin.sym} 220 -50 1 0 {name=l1 lab=iref}
N 160 0 180 0 {lab=iref}
C {lab_pin.sym} 160 0 0 0 {name=l2 lab=iref}
N 220 30 220 50 {lab=s5}
C {lab_pin.sym} 220 50 3 0 {name=l3 lab=s5}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {two legs in parallel, 111 ohm, 24 times R1 against 16 times in width. M5 runs as a diode at about 0.87 V, where M1 has about 1.05 V, so the stack runs near 18.2 times the reference} 340 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 250 0 0 {name=Rbx[0]
W=5.73
L=2.65
model=res_high_po
spiceprefix=X
mult=1}
N 200 200 200 220 {lab=s5}
C {lab_pin.sym} 200 200 1 0 {name=l5 lab=s5}
N 200 280 200 300 {lab=vss}
C {lab_pin.sym} 200 300 3 0 {name=l6 lab=vss}
N 160 250 180 250 {lab=vss}
C {lab_pin.sym} 160 250 0 0 {name=l7 lab=vss}
T {second leg} 340 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=Rbx[1]
W=5.73
L=2.65
model=res_high_po
spiceprefix=X
mult=1}
N 200 450 200 470 {lab=s5}
C {lab_pin.sym} 200 450 1 0 {name=l8 lab=s5}
N 200 530 200 550 {lab=vss}
C {lab_pin.sym} 200 550 3 0 {name=l9 lab=vss}
N 160 500 180 500 {lab=vss}
C {lab_pin.sym} 160 500 0 0 {name=l10 lab=vss}
T {about 6.4 kohm feeds g1. Its loss at the gate lowers the input's Q for S11 at the hot and low-supply corners, for about 0.03 dB of noise figure} 340 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 750 0 0 {name=Rb1
W=0.69
L=12.5
model=res_high_po
spiceprefix=X
mult=1}
N 200 700 200 720 {lab=iref}
C {lab_pin.sym} 200 700 1 0 {name=l11 lab=iref}
N 200 780 200 800 {lab=g1}
C {lab_pin.sym} 200 800 3 0 {name=l12 lab=g1}
N 160 750 180 750 {lab=vss}
C {lab_pin.sym} 160 750 0 0 {name=l13 lab=vss}
T {holds the reference node against the RF on g1} 340 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=Cvb
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X}
N 200 950 200 970 {lab=iref}
C {lab_pin.sym} 200 950 1 0 {name=l14 lab=iref}
N 200 1030 200 1050 {lab=vss}
C {lab_pin.sym} 200 1050 3 0 {name=l15 lab=vss}
T {replica of one M3 finger, a 16th of its width} 340 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1250 0 0 {name=M4
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 1200 220 1220 {lab=vb3}
C {lab_pin.sym} 220 1200 1 0 {name=l16 lab=vb3}
N 160 1250 180 1250 {lab=vb3}
C {lab_pin.sym} 160 1250 0 0 {name=l17 lab=vb3}
N 220 1280 220 1300 {lab=s4}
C {lab_pin.sym} 220 1300 3 0 {name=l18 lab=s4}
C {lab_pin.sym} 220 1250 0 1 {name=l19 lab=vss}
T {about 20 times Rx, so M3 runs at about 14 times the replica's current} 340 1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1500 0 0 {name=Rx4
W=1.41
L=11.3
model=res_high_po
spiceprefix=X
mult=1}
N 200 1450 200 1470 {lab=s4}
C {lab_pin.sym} 200 1450 1 0 {name=l20 lab=s4}
N 200 1530 200 1550 {lab=vss}
C {lab_pin.sym} 200 1550 3 0 {name=l21 lab=vss}
N 160 1500 180 1500 {lab=vss}
C {lab_pin.sym} 160 1500 0 0 {name=l22 lab=vss}
T {four legs in series, about 22 kohm from VDD, set the N2 current. It rises with the supply, which is high at the cold corners and low at the hot ones. Less N2 current holds mu at ff_cold above 1 on the stack current's tail, and more of that costs IIP3 at ff_cold} 340 1720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1750 0 0 {name=R4[0]
W=1.41
L=22.8
model=res_high_po
spiceprefix=X
mult=1}
N 200 1700 200 1720 {lab=vdd}
C {lab_pin.sym} 200 1700 1 0 {name=l23 lab=vdd}
N 200 1780 200 1800 {lab=r4a}
C {lab_pin.sym} 200 1800 3 0 {name=l24 lab=r4a}
N 160 1750 180 1750 {lab=vss}
C {lab_pin.sym} 160 1750 0 0 {name=l25 lab=vss}
T {second leg} 340 1970 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 2000 0 0 {name=R4[1]
W=1.41
L=22.8
model=res_high_po
spiceprefix=X
mult=1}
N 200 1950 200 1970 {lab=r4a}
C {lab_pin.sym} 200 1950 1 0 {name=l26 lab=r4a}
N 200 2030 200 2050 {lab=r4b}
C {lab_pin.sym} 200 2050 3 0 {name=l27 lab=r4b}
N 160 2000 180 2000 {lab=vss}
C {lab_pin.sym} 160 2000 0 0 {name=l28 lab=vss}
T {third leg} 340 2220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 2250 0 0 {name=R4[2]
W=1.41
L=22.8
model=res_high_po
spiceprefix=X
mult=1}
N 200 2200 200 2220 {lab=r4b}
C {lab_pin.sym} 200 2200 1 0 {name=l29 lab=r4b}
N 200 2280 200 2300 {lab=r4c}
C {lab_pin.sym} 200 2300 3 0 {name=l30 lab=r4c}
N 160 2250 180 2250 {lab=vss}
C {lab_pin.sym} 160 2250 0 0 {name=l31 lab=vss}
T {fourth leg} 340 2470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 2500 0 0 {name=R4[3]
W=1.41
L=22.8
model=res_high_po
spiceprefix=X
mult=1}
N 200 2450 200 2470 {lab=r4c}
C {lab_pin.sym} 200 2450 1 0 {name=l32 lab=r4c}
N 200 2530 200 2550 {lab=vb3}
C {lab_pin.sym} 200 2550 3 0 {name=l33 lab=vb3}
N 160 2500 180 2500 {lab=vss}
C {lab_pin.sym} 160 2500 0 0 {name=l34 lab=vss}
T {holds vb3 against the RF on g3} 340 2720 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2750 0 0 {name=Cvb3
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X}
N 200 2700 200 2720 {lab=vb3}
C {lab_pin.sym} 200 2700 1 0 {name=l35 lab=vb3}
N 200 2780 200 2800 {lab=vss}
C {lab_pin.sym} 200 2800 3 0 {name=l36 lab=vss}
T {10 kohm feeds g3} 340 2970 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 3000 0 0 {name=Rb3
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 200 2950 200 2970 {lab=vb3}
C {lab_pin.sym} 200 2950 1 0 {name=l37 lab=vb3}
N 200 3030 200 3050 {lab=g3}
C {lab_pin.sym} 200 3050 3 0 {name=l38 lab=g3}
N 160 3000 180 3000 {lab=vss}
C {lab_pin.sym} 160 3000 0 0 {name=l39 lab=vss}
