v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elkloop N2 transconductor} -200 -170 0 0 0.5 0.5 {}
C {ipin.sym} -150 -40 0 0 {name=p1 sim_pinnumber=1 lab=fbn}
C {iopin.sym} -150 0 0 0 {name=p2 sim_pinnumber=2 lab=g3}
C {iopin.sym} -150 40 0 0 {name=p3 sim_pinnumber=3 lab=in}
C {iopin.sym} -150 80 0 0 {name=p4 sim_pinnumber=4 lab=vdd}
C {iopin.sym} -150 120 0 0 {name=p5 sim_pinnumber=5 lab=vss}
T {5.4 pF, corner near 3 MHz with Rb3} 340 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Cg3[2:0]
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 200 -50 200 -30 {lab=fbn}
C {lab_pin.sym} 200 -50 1 0 {name=l1 lab=fbn}
N 200 30 200 50 {lab=gc3}
C {lab_pin.sym} 200 50 3 0 {name=l2 lab=gc3}
T {96 um at about 0.75 mA, gm near 11 mS against 5.7 mS for 1/Rx, so Rx sets most of the Gm} 340 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M3
L=0.15
W=96
nf=16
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
N 220 200 220 220 {lab=d3}
C {lab_pin.sym} 220 200 1 0 {name=l3 lab=d3}
N 160 250 180 250 {lab=g3}
C {lab_pin.sym} 160 250 0 0 {name=l4 lab=g3}
N 220 280 220 300 {lab=s3}
C {lab_pin.sym} 220 300 3 0 {name=l5 lab=s3}
C {lab_pin.sym} 220 250 0 1 {name=l6 lab=vss}
T {about 175 ohm sets the Gm of N2 and with it the input resistance} 340 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=Rx
W=5.73
L=1.8
model=res_high_po
spiceprefix=X
mult=1}
N 200 450 200 470 {lab=s3}
C {lab_pin.sym} 200 450 1 0 {name=l7 lab=s3}
N 200 530 200 550 {lab=vss}
C {lab_pin.sym} 200 550 3 0 {name=l8 lab=vss}
N 160 500 180 500 {lab=vss}
C {lab_pin.sym} 160 500 0 0 {name=l9 lab=vss}
T {about 0.25 pF lifts Gm at the top of the band for the match at ff_hot. It is a MIM, so its boost grows at the high capacitor corner, and 0.4 pF took mu to 0.54 at ff_cold} 340 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 750 0 0 {name=Ccomp
model=cap_mim_m3_1
W=11
L=11
MF=1
spiceprefix=X}
N 200 700 200 720 {lab=s3}
C {lab_pin.sym} 200 700 1 0 {name=l10 lab=s3}
N 200 780 200 800 {lab=vss}
C {lab_pin.sym} 200 800 3 0 {name=l11 lab=vss}
T {two legs, about 100 ohm, roll off the N2 loop above the band against M3's gate capacitance. Without it the loop had 4.6 dB of gain margin near 2.9 GHz at ff_cold} 340 1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1500 0 0 {name=Rg3[1:0]
W=5.73
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
N 200 1450 200 1470 {lab=gc3}
C {lab_pin.sym} 200 1450 1 0 {name=l17 lab=gc3}
N 200 1530 200 1550 {lab=g3}
C {lab_pin.sym} 200 1550 3 0 {name=l18 lab=g3}
N 160 1500 180 1500 {lab=vss}
C {lab_pin.sym} 160 1500 0 0 {name=l19 lab=vss}
T {about 1.3 kohm keeps its noise current small, d3 sits near 0.8 V} 340 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=Rd3
W=1.41
L=3.5
model=res_high_po
spiceprefix=X
mult=1}
N 200 950 200 970 {lab=vdd}
C {lab_pin.sym} 200 950 1 0 {name=l12 lab=vdd}
N 200 1030 200 1050 {lab=d3}
C {lab_pin.sym} 200 1050 3 0 {name=l13 lab=d3}
N 160 1000 180 1000 {lab=vss}
C {lab_pin.sym} 160 1000 0 0 {name=l14 lab=vss}
T {16 pF couples d3 to the pin, 20 ohm at 0.5 GHz so S11 holds at the low edge. The bottom plate faces d3, away from the pin} 340 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1250 0 0 {name=Cc3[8:0]
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 200 1200 200 1220 {lab=in}
C {lab_pin.sym} 200 1200 1 0 {name=l15 lab=in}
N 200 1280 200 1300 {lab=d3}
C {lab_pin.sym} 200 1300 3 0 {name=l16 lab=d3}
