v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elkloop feedback network} -200 -170 0 0 0.5 0.5 {}
C {ipin.sym} -150 -40 0 0 {name=p1 sim_pinnumber=1 lab=fbv}
C {iopin.sym} -150 0 0 0 {name=p2 sim_pinnumber=2 lab=s1}
C {iopin.sym} -150 40 0 0 {name=p3 sim_pinnumber=3 lab=vss}
T {42 legs of 192 ohm, 4.6 ohm, so R1 holds under a tenth of the noise} 340 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1[41:0]
W=5.73
L=2.1
model=res_high_po
spiceprefix=X
mult=1}
N 200 -50 200 -30 {lab=s1}
C {lab_pin.sym} 200 -50 1 0 {name=l1 lab=s1}
N 200 30 200 50 {lab=vss}
C {lab_pin.sym} 200 50 3 0 {name=l2 lab=vss}
N 160 0 180 0 {lab=vss}
C {lab_pin.sym} 160 0 0 0 {name=l3 lab=vss}
T {six legs, 32 ohm, so 1 + R2/R1 is about 8} 340 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 250 0 0 {name=R2[5:0]
W=5.73
L=2.1
model=res_high_po
spiceprefix=X
mult=1}
N 200 200 200 220 {lab=fbv}
C {lab_pin.sym} 200 200 1 0 {name=l4 lab=fbv}
N 200 280 200 300 {lab=mid}
C {lab_pin.sym} 200 300 3 0 {name=l5 lab=mid}
N 160 250 180 250 {lab=vss}
C {lab_pin.sym} 160 250 0 0 {name=l6 lab=vss}
T {60 pF keeps the V-V loop closed down to 50 MHz, below the frequency where N2 and the cascode path through Ld fade} 340 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=Cf[32:0]
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 200 450 200 470 {lab=mid}
C {lab_pin.sym} 200 450 1 0 {name=l7 lab=mid}
N 200 530 200 550 {lab=s1}
C {lab_pin.sym} 200 550 3 0 {name=l8 lab=s1}
