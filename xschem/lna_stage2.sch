v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elkloop second stage} -200 -170 0 0 0.5 0.5 {}
C {ipin.sym} -150 -40 0 0 {name=p1 sim_pinnumber=1 lab=d1}
C {iopin.sym} -150 0 0 0 {name=p2 sim_pinnumber=2 lab=x}
C {iopin.sym} -150 40 0 0 {name=p3 sim_pinnumber=3 lab=g2}
C {iopin.sym} -150 80 0 0 {name=p4 sim_pinnumber=4 lab=s2}
C {opin.sym} -150 120 0 0 {name=p5 sim_pinnumber=5 lab=sense}
C {opin.sym} -150 160 0 0 {name=p6 sim_pinnumber=6 lab=out}
C {iopin.sym} -150 200 0 0 {name=p7 sim_pinnumber=7 lab=pk}
C {iopin.sym} -150 240 0 0 {name=p8 sim_pinnumber=8 lab=vdd}
C {iopin.sym} -150 280 0 0 {name=p9 sim_pinnumber=9 lab=vss}
T {380 um for gm at the top of the band, where the hot corners run nearly open-loop. The lower Vgs2 gives M1 more Vds} 340 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
L=0.15
W=380
nf=38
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
N 220 -50 220 -30 {lab=sense}
C {lab_pin.sym} 220 -50 1 0 {name=l1 lab=sense}
N 160 0 180 0 {lab=g2}
C {lab_pin.sym} 160 0 0 0 {name=l2 lab=g2}
N 220 30 220 50 {lab=s2}
C {lab_pin.sym} 220 50 3 0 {name=l3 lab=s2}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {1.06 pF in series with Lg and Cgs2 resonates near the top of the band} 340 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 250 0 0 {name=C1
model=cap_mim_m3_1
W=23
L=23
MF=1
spiceprefix=X}
N 200 200 200 220 {lab=d1}
C {lab_pin.sym} 200 200 1 0 {name=l5 lab=d1}
N 200 280 200 300 {lab=x}
C {lab_pin.sym} 200 300 3 0 {name=l6 lab=x}
T {120 pF grounds the M2 source down to 50 MHz, so the cascode path through Ld does not carry M1's current to the output below the band} 340 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=C2[65:0]
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 200 450 200 470 {lab=s2}
C {lab_pin.sym} 200 450 1 0 {name=l7 lab=s2}
N 200 530 200 550 {lab=vss}
C {lab_pin.sym} 200 550 3 0 {name=l8 lab=vss}
T {about 7.8 kohm holds g2 at VDD and barely loads the Lg resonance} 340 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 750 0 0 {name=Rg2
W=0.69
L=15.5
model=res_high_po
spiceprefix=X
mult=1}
N 200 700 200 720 {lab=vdd}
C {lab_pin.sym} 200 700 1 0 {name=l9 lab=vdd}
N 200 780 200 800 {lab=g2}
C {lab_pin.sym} 200 800 3 0 {name=l10 lab=g2}
N 160 750 180 750 {lab=vss}
C {lab_pin.sym} 160 750 0 0 {name=l11 lab=vss}
T {about 33 ohm in 18 legs, 103 um wide for the stack's 10 mA at the hot corners. The output is loaded mostly by R1 + R2 and the pin, so a low Rload costs little gain and gives M2 headroom} 340 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=Rload[17:0]
W=5.73
L=9
model=res_high_po
spiceprefix=X
mult=1}
N 200 950 200 970 {lab=pk}
C {lab_pin.sym} 200 950 1 0 {name=l12 lab=pk}
N 200 1030 200 1050 {lab=sense}
C {lab_pin.sym} 200 1050 3 0 {name=l13 lab=sense}
N 160 1000 180 1000 {lab=vss}
C {lab_pin.sym} 160 1000 0 0 {name=l14 lab=vss}
T {five legs, about 23 ohm across Lg, damp its resonances above the band, which made both loops oscillate and took mu below 1} 340 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1250 0 0 {name=Rlg[4:0]
W=5.73
L=0.74
model=res_high_po
spiceprefix=X
mult=1}
N 200 1200 200 1220 {lab=x}
C {lab_pin.sym} 200 1200 1 0 {name=l15 lab=x}
N 200 1280 200 1300 {lab=g2}
C {lab_pin.sym} 200 1300 3 0 {name=l16 lab=g2}
N 160 1250 180 1250 {lab=vss}
C {lab_pin.sym} 160 1250 0 0 {name=l17 lab=vss}
T {15 legs, about 7.1 ohm between the loops' sense node and the pin, lift the output impedance so that mu holds in the band. More costs gain at 2.5 GHz at the low-passive corners. Legs shorter than 0.51 um fail Magic's poly width rule} 340 1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1500 0 0 {name=Rso[14:0]
W=5.73
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
N 200 1450 200 1470 {lab=sense}
C {lab_pin.sym} 200 1450 1 0 {name=l18 lab=sense}
N 200 1530 200 1550 {lab=out}
C {lab_pin.sym} 200 1550 3 0 {name=l19 lab=out}
N 160 1500 180 1500 {lab=vss}
C {lab_pin.sym} 160 1500 0 0 {name=l20 lab=vss}
