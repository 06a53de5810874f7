v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elkloop input stage} -200 -170 0 0 0.5 0.5 {}
C {iopin.sym} -150 -40 0 0 {name=p1 sim_pinnumber=1 lab=in}
C {ipin.sym} -150 0 0 0 {name=p2 sim_pinnumber=2 lab=gx}
C {iopin.sym} -150 40 0 0 {name=p3 sim_pinnumber=3 lab=g1}
C {opin.sym} -150 80 0 0 {name=p4 sim_pinnumber=4 lab=d1}
C {iopin.sym} -150 120 0 0 {name=p5 sim_pinnumber=5 lab=s1}
C {iopin.sym} -150 160 0 0 {name=p6 sim_pinnumber=6 lab=pd}
C {iopin.sym} -150 200 0 0 {name=p7 sim_pinnumber=7 lab=vss}
T {64 fingers of 6 um: gm near 70 mS at 6.3 mA, half the flicker noise of 32 fingers. L of 0.18 um halves gds at ff and 125 C against 0.15 um and holds the mirror against VDD} 340 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
L=0.18
W=384
nf=64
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
N 220 -50 220 -30 {lab=d1}
C {lab_pin.sym} 220 -50 1 0 {name=l1 lab=d1}
N 160 0 180 0 {lab=g1}
C {lab_pin.sym} 160 0 0 0 {name=l2 lab=g1}
N 220 30 220 50 {lab=s1}
C {lab_pin.sym} 220 50 3 0 {name=l3 lab=s1}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {16 pF isolates the gate; 20 ohm at 0.5 GHz keeps Cin out of the noise and the match at the low band edge. The bottom plate faces gx, away from M1's gate} 340 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 250 0 0 {name=Cin[8:0]
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 200 200 200 220 {lab=g1}
C {lab_pin.sym} 200 200 1 0 {name=l5 lab=g1}
N 200 280 200 300 {lab=gx}
C {lab_pin.sym} 200 300 3 0 {name=l6 lab=gx}
T {about 39 ohm in series with the 43 nH Lpd holds the pin at ground and loads it below the band, where N2 would make Re(Yin) negative} 340 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=Rpd[3:0]
W=5.73
L=1.45
model=res_high_po
spiceprefix=X
mult=1}
N 200 450 200 470 {lab=in}
C {lab_pin.sym} 200 450 1 0 {name=l7 lab=in}
N 200 530 200 550 {lab=pd}
C {lab_pin.sym} 200 550 3 0 {name=l8 lab=pd}
N 160 500 180 500 {lab=vss}
C {lab_pin.sym} 160 500 0 0 {name=l9 lab=vss}
