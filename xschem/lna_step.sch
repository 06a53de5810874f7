v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elkloop output gain step} -200 -170 0 0 0.5 0.5 {}
C {iopin.sym} -150 -40 0 0 {name=p1 sim_pinnumber=1 lab=out}
C {ipin.sym} -150 0 0 0 {name=p2 sim_pinnumber=2 lab=gain_low}
C {iopin.sym} -150 40 0 0 {name=p3 sim_pinnumber=3 lab=vss}
T {40 pF keeps the switch at ground and the pad flat down to 0.5 GHz. Its top plate faces out, so the bottom plate hangs behind it in high gain} 340 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Csh[21:0]
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 200 -50 200 -30 {lab=out}
C {lab_pin.sym} 200 -50 1 0 {name=l1 lab=out}
N 200 30 200 50 {lab=arm}
C {lab_pin.sym} 200 50 3 0 {name=l2 lab=arm}
T {holds the arm at ground in high gain} 340 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 250 0 0 {name=Rdc
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 200 200 200 220 {lab=arm}
C {lab_pin.sym} 200 200 1 0 {name=l3 lab=arm}
N 200 280 200 300 {lab=vss}
C {lab_pin.sym} 200 300 3 0 {name=l4 lab=vss}
N 160 250 180 250 {lab=vss}
C {lab_pin.sym} 160 250 0 0 {name=l5 lab=vss}
T {24 legs, 4.4 ohm, with Msh the shunt arm of the low-gain pad behind Rso} 340 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=Rsh[23:0]
W=5.73
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
N 200 450 200 470 {lab=arm}
C {lab_pin.sym} 200 450 1 0 {name=l6 lab=arm}
N 200 530 200 550 {lab=shunt}
C {lab_pin.sym} 200 550 3 0 {name=l7 lab=shunt}
N 160 500 180 500 {lab=vss}
C {lab_pin.sym} 160 500 0 0 {name=l8 lab=vss}
T {shunt switch, about 1.5 ohm; its off capacitance sits behind Csh and Rso in high gain} 340 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 750 0 0 {name=Msh
L=0.15
W=300
nf=30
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
N 220 700 220 720 {lab=shunt}
C {lab_pin.sym} 220 700 1 0 {name=l9 lab=shunt}
N 160 750 180 750 {lab=shunt_gate}
C {lab_pin.sym} 160 750 0 0 {name=l10 lab=shunt_gate}
N 220 780 220 800 {lab=vss}
C {lab_pin.sym} 220 800 3 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 750 0 1 {name=l12 lab=vss}
T {40 kohm into the gate spreads its charge over about 20 ns, so the load sees no glitch above 1 mV} 340 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=Rgsh
W=0.69
L=80
model=res_high_po
spiceprefix=X
mult=1}
N 200 950 200 970 {lab=gain_low}
C {lab_pin.sym} 200 950 1 0 {name=l13 lab=gain_low}
N 200 1030 200 1050 {lab=shunt_gate}
C {lab_pin.sym} 200 1050 3 0 {name=l14 lab=shunt_gate}
N 160 1000 180 1000 {lab=vss}
C {lab_pin.sym} 160 1000 0 0 {name=l15 lab=vss}
