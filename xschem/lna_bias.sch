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
T {two 6 um fingers against 64 in M1 at the same L, placed at the centre of M1's row} 340 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M5
L=0.18
W=12
nf=2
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
N 220 -50 220 -30 {lab=d5}
C {lab_pin.sym} 220 -50 1 0 {name=l1 lab=d5}
N 160 0 180 0 {lab=vb}
C {lab_pin.sym} 160 0 0 0 {name=l2 lab=vb}
N 220 30 220 50 {lab=s5}
C {lab_pin.sym} 220 50 3 0 {name=l3 lab=s5}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {two legs in series, about 210 ohm against R1's 4.6 ohm, so the stack runs near 36 times the reference} 340 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 250 0 0 {name=Rbx[0]
W=5.73
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
N 200 200 200 220 {lab=s5}
C {lab_pin.sym} 200 200 1 0 {name=l5 lab=s5}
N 200 280 200 300 {lab=s5a}
C {lab_pin.sym} 200 300 3 0 {name=l6 lab=s5a}
N 160 250 180 250 {lab=vss}
C {lab_pin.sym} 160 250 0 0 {name=l7 lab=vss}
T {second leg of 32 times R1} 340 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=Rbx[1]
W=5.73
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
N 200 450 200 470 {lab=s5a}
C {lab_pin.sym} 200 450 1 0 {name=l8 lab=s5a}
N 200 530 200 550 {lab=vss}
C {lab_pin.sym} 200 550 3 0 {name=l9 lab=vss}
N 160 500 180 500 {lab=vss}
C {lab_pin.sym} 160 500 0 0 {name=l10 lab=vss}
T {10 kohm feeds g1 from vb and adds no noise in band} 340 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 750 0 0 {name=Rb1
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 200 700 200 720 {lab=vb}
C {lab_pin.sym} 200 700 1 0 {name=l11 lab=vb}
N 200 780 200 800 {lab=g1}
C {lab_pin.sym} 200 800 3 0 {name=l12 lab=g1}
N 160 750 180 750 {lab=vss}
C {lab_pin.sym} 160 750 0 0 {name=l13 lab=vss}
T {10 kohm feeds g3 from vb} 340 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=Rb3
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 200 950 200 970 {lab=vb}
C {lab_pin.sym} 200 950 1 0 {name=l14 lab=vb}
N 200 1030 200 1050 {lab=g3}
C {lab_pin.sym} 200 1050 3 0 {name=l15 lab=g3}
N 160 1000 180 1000 {lab=vss}
C {lab_pin.sym} 160 1000 0 0 {name=l16 lab=vss}
T {about 0.8 pF at the reference node is the dominant pole of the bias loop, near 90 degrees of margin} 340 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1250 0 0 {name=Cvb
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X}
N 200 1200 200 1220 {lab=iref}
C {lab_pin.sym} 200 1200 1 0 {name=l17 lab=iref}
N 200 1280 200 1300 {lab=vss}
C {lab_pin.sym} 200 1300 3 0 {name=l18 lab=vss}
T {replica of M2 at a 32nd of its width, gate at VDD, so M5's drain follows VDD as M1's does and the ratio holds against the supply} 340 1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=M6
L=0.15
W=7.5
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
N 220 1450 220 1470 {lab=iref}
C {lab_pin.sym} 220 1450 1 0 {name=l19 lab=iref}
N 160 1500 180 1500 {lab=vdd}
C {lab_pin.sym} 160 1500 0 0 {name=l20 lab=vdd}
N 220 1530 220 1550 {lab=d5}
C {lab_pin.sym} 220 1550 3 0 {name=l21 lab=d5}
C {lab_pin.sym} 220 1500 0 1 {name=l22 lab=vss}
T {follower from the reference node sets vb, which biases M5, M1 and M3} 340 1720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1750 0 0 {name=M7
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
N 220 1700 220 1720 {lab=vdd}
C {lab_pin.sym} 220 1700 1 0 {name=l23 lab=vdd}
N 160 1750 180 1750 {lab=iref}
C {lab_pin.sym} 160 1750 0 0 {name=l24 lab=iref}
N 220 1780 220 1800 {lab=vb}
C {lab_pin.sym} 220 1800 3 0 {name=l25 lab=vb}
C {lab_pin.sym} 220 1750 0 1 {name=l26 lab=vss}
T {about 8 kohm, 0.1 mA through the follower} 340 1970 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 2000 0 0 {name=R7
W=0.69
L=15
model=res_high_po
spiceprefix=X
mult=1}
N 200 1950 200 1970 {lab=vb}
C {lab_pin.sym} 200 1950 1 0 {name=l27 lab=vb}
N 200 2030 200 2050 {lab=vss}
C {lab_pin.sym} 200 2050 3 0 {name=l28 lab=vss}
N 160 2000 180 2000 {lab=vss}
C {lab_pin.sym} 160 2000 0 0 {name=l29 lab=vss}
