v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {elkloop output gain step} -200 -170 0 0 0.5 0.5 {}
C {iopin.sym} -150 -40 0 0 {name=p1 sim_pinnumber=1 lab=stage_out}
C {opin.sym} -150 0 0 0 {name=p2 sim_pinnumber=2 lab=out}
C {ipin.sym} -150 40 0 0 {name=p3 sim_pinnumber=3 lab=gain_low}
C {iopin.sym} -150 80 0 0 {name=p4 sim_pinnumber=4 lab=vdd}
C {iopin.sym} -150 120 0 0 {name=p5 sim_pinnumber=5 lab=vss}
T {makes the series switch its gate drive, so the pin drives two small gates and Msh} 340 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mpi
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 220 -50 220 -30 {lab=vdd}
C {lab_pin.sym} 220 -50 1 0 {name=l1 lab=vdd}
N 160 0 180 0 {lab=gain_low}
C {lab_pin.sym} 160 0 0 0 {name=l2 lab=gain_low}
N 220 30 220 50 {lab=gain_high}
C {lab_pin.sym} 220 50 3 0 {name=l3 lab=gain_high}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {pull-down half of the inverter} 340 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=Mni
L=0.15
W=1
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
N 220 200 220 220 {lab=gain_high}
C {lab_pin.sym} 220 200 1 0 {name=l5 lab=gain_high}
N 160 250 180 250 {lab=gain_low}
C {lab_pin.sym} 160 250 0 0 {name=l6 lab=gain_low}
N 220 280 220 300 {lab=vss}
C {lab_pin.sym} 220 300 3 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l8 lab=vss}
T {47 pF puts the switches at ground so that nfets serve; its bottom plate on blocked costs gain at 2.5 GHz, so it is no larger} 340 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=Cblk[25:0]
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
N 200 450 200 470 {lab=stage_out}
C {lab_pin.sym} 200 450 1 0 {name=l9 lab=stage_out}
N 200 530 200 550 {lab=blocked}
C {lab_pin.sym} 200 550 3 0 {name=l10 lab=blocked}
T {series switch shorts Rser in high gain, about 7 ohm at ss and 125 C; Rso is smaller by as much. A wider one costs gain at 2.5 GHz} 340 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 750 0 0 {name=Mse
L=0.15
W=110
nf=11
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
N 220 700 220 720 {lab=out}
C {lab_pin.sym} 220 700 1 0 {name=l11 lab=out}
N 160 750 180 750 {lab=series_gate}
C {lab_pin.sym} 160 750 0 0 {name=l12 lab=series_gate}
N 220 780 220 800 {lab=blocked}
C {lab_pin.sym} 220 800 3 0 {name=l13 lab=blocked}
C {lab_pin.sym} 220 750 0 1 {name=l14 lab=vss}
T {40 kohm into the gates spreads their charge over about 20 ns, so the pin sees no glitch above 1 mV, and lets the gates follow the signal} 340 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=Rgse
W=0.69
L=80
model=res_high_po
spiceprefix=X
mult=1}
N 200 950 200 970 {lab=gain_high}
C {lab_pin.sym} 200 950 1 0 {name=l15 lab=gain_high}
N 200 1030 200 1050 {lab=series_gate}
C {lab_pin.sym} 200 1050 3 0 {name=l16 lab=series_gate}
N 160 1000 180 1000 {lab=vss}
C {lab_pin.sym} 160 1000 0 0 {name=l17 lab=vss}
T {two legs, 53 ohm in series in low gain} 340 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1250 0 0 {name=Rser[1:0]
W=5.73
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
N 200 1200 200 1220 {lab=blocked}
C {lab_pin.sym} 200 1200 1 0 {name=l18 lab=blocked}
N 200 1280 200 1300 {lab=out}
C {lab_pin.sym} 200 1300 3 0 {name=l19 lab=out}
N 160 1250 180 1250 {lab=vss}
C {lab_pin.sym} 160 1250 0 0 {name=l20 lab=vss}
T {twelve legs, 9 ohm, and Msh make the shunt arm of the low-gain pad} 340 1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1500 0 0 {name=Rsh[11:0]
W=5.73
L=0.6
model=res_high_po
spiceprefix=X
mult=1}
N 200 1450 200 1470 {lab=out}
C {lab_pin.sym} 200 1450 1 0 {name=l21 lab=out}
N 200 1530 200 1550 {lab=shunt}
C {lab_pin.sym} 200 1550 3 0 {name=l22 lab=shunt}
N 160 1500 180 1500 {lab=vss}
C {lab_pin.sym} 160 1500 0 0 {name=l23 lab=vss}
T {shunt switch, about 4 ohm} 340 1720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1750 0 0 {name=Msh
L=0.15
W=100
nf=10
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
N 220 1700 220 1720 {lab=shunt}
C {lab_pin.sym} 220 1700 1 0 {name=l24 lab=shunt}
N 160 1750 180 1750 {lab=shunt_gate}
C {lab_pin.sym} 160 1750 0 0 {name=l25 lab=shunt_gate}
N 220 1780 220 1800 {lab=vss}
C {lab_pin.sym} 220 1800 3 0 {name=l26 lab=vss}
C {lab_pin.sym} 220 1750 0 1 {name=l27 lab=vss}
T {gate resistor of the shunt switch} 340 1970 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 2000 0 0 {name=Rgsh
W=0.69
L=80
model=res_high_po
spiceprefix=X
mult=1}
N 200 1950 200 1970 {lab=gain_low}
C {lab_pin.sym} 200 1950 1 0 {name=l28 lab=gain_low}
N 200 2030 200 2050 {lab=shunt_gate}
C {lab_pin.sym} 200 2050 3 0 {name=l29 lab=shunt_gate}
N 160 2000 180 2000 {lab=vss}
C {lab_pin.sym} 160 2000 0 0 {name=l30 lab=vss}
T {holds the pin and both switches at ground in high gain} 340 2220 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 2250 0 0 {name=Rdc
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 200 2200 200 2220 {lab=out}
C {lab_pin.sym} 200 2200 1 0 {name=l31 lab=out}
N 200 2280 200 2300 {lab=vss}
C {lab_pin.sym} 200 2300 3 0 {name=l32 lab=vss}
N 160 2250 180 2250 {lab=vss}
C {lab_pin.sym} 160 2250 0 0 {name=l33 lab=vss}
