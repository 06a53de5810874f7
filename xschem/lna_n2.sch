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
T {96 um at about 0.8 mA, in moderate inversion at every corner, gm near 12 mS against 6.8 mS for 1/Rx} 340 220 0 0 0.25 0.25 {}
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
T {about 147 ohm in three legs sets the Gm of N2 and with it the input resistance, 17 um wide for M3's current} 340 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=Rx[2:0]
W=5.73
L=6.5
model=res_high_po
spiceprefix=X
mult=1}
N 200 450 200 470 {lab=s3}
C {lab_pin.sym} 200 450 1 0 {name=l7 lab=s3}
N 200 530 200 550 {lab=vss}
C {lab_pin.sym} 200 550 3 0 {name=l8 lab=vss}
N 160 500 180 500 {lab=vss}
C {lab_pin.sym} 160 500 0 0 {name=l9 lab=vss}
T {about 0.17 pF lifts Gm at the top of the band for the match at ff_hot. It is a MIM, so its boost grows at the high capacitor corner, where it costs mu and S11 at ff_cold} 340 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 750 0 0 {name=Ccomp
model=cap_mim_m3_1
W=9
L=9
MF=1
spiceprefix=X}
N 200 700 200 720 {lab=s3}
C {lab_pin.sym} 200 700 1 0 {name=l10 lab=s3}
N 200 780 200 800 {lab=vss}
C {lab_pin.sym} 200 800 3 0 {name=l11 lab=vss}
T {two legs, about 70 ohm, lag N2's transconductance at the top of the band, which holds the input conductance positive at ff_cold. Without it mu fell to 0.60 there} 340 1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1500 0 0 {name=Rg3[1:0]
W=5.73
L=1.2
model=res_high_po
spiceprefix=X
mult=1}
N 200 1450 200 1470 {lab=gc3}
C {lab_pin.sym} 200 1450 1 0 {name=l17 lab=gc3}
N 200 1530 200 1550 {lab=g3}
C {lab_pin.sym} 200 1550 3 0 {name=l18 lab=g3}
N 160 1500 180 1500 {lab=vss}
C {lab_pin.sym} 160 1500 0 0 {name=l19 lab=vss}
T {three chains of three legs, 1 kohm and 17 um wide for M3's current; d3 sits near 0.6 V} 340 970 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1000 0 0 {name=Rd3[0]
W=5.73
L=16.4
model=res_high_po
spiceprefix=X
mult=1}
N 1800 950 1800 970 {lab=vdd}
C {lab_pin.sym} 1800 950 1 0 {name=lr200 lab=vdd}
N 1800 1030 1800 1050 {lab=d3a0}
C {lab_pin.sym} 1800 1050 3 0 {name=lr201 lab=d3a0}
N 1760 1000 1780 1000 {lab=vss}
C {lab_pin.sym} 1760 1000 0 0 {name=lr202 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1960 1000 0 0 {name=Rd3[1]
W=5.73
L=16.4
model=res_high_po
spiceprefix=X
mult=1}
N 1960 950 1960 970 {lab=d3a0}
C {lab_pin.sym} 1960 950 1 0 {name=lr203 lab=d3a0}
N 1960 1030 1960 1050 {lab=d3b0}
C {lab_pin.sym} 1960 1050 3 0 {name=lr204 lab=d3b0}
N 1920 1000 1940 1000 {lab=vss}
C {lab_pin.sym} 1920 1000 0 0 {name=lr205 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2120 1000 0 0 {name=Rd3[2]
W=5.73
L=16.4
model=res_high_po
spiceprefix=X
mult=1}
N 2120 950 2120 970 {lab=d3b0}
C {lab_pin.sym} 2120 950 1 0 {name=lr206 lab=d3b0}
N 2120 1030 2120 1050 {lab=d3}
C {lab_pin.sym} 2120 1050 3 0 {name=lr207 lab=d3}
N 2080 1000 2100 1000 {lab=vss}
C {lab_pin.sym} 2080 1000 0 0 {name=lr208 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2280 1000 0 0 {name=Rd3[3]
W=5.73
L=16.4
model=res_high_po
spiceprefix=X
mult=1}
N 2280 950 2280 970 {lab=vdd}
C {lab_pin.sym} 2280 950 1 0 {name=lr209 lab=vdd}
N 2280 1030 2280 1050 {lab=d3a1}
C {lab_pin.sym} 2280 1050 3 0 {name=lr210 lab=d3a1}
N 2240 1000 2260 1000 {lab=vss}
C {lab_pin.sym} 2240 1000 0 0 {name=lr211 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2440 1000 0 0 {name=Rd3[4]
W=5.73
L=16.4
model=res_high_po
spiceprefix=X
mult=1}
N 2440 950 2440 970 {lab=d3a1}
C {lab_pin.sym} 2440 950 1 0 {name=lr212 lab=d3a1}
N 2440 1030 2440 1050 {lab=d3b1}
C {lab_pin.sym} 2440 1050 3 0 {name=lr213 lab=d3b1}
N 2400 1000 2420 1000 {lab=vss}
C {lab_pin.sym} 2400 1000 0 0 {name=lr214 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 1000 0 0 {name=Rd3[5]
W=5.73
L=16.4
model=res_high_po
spiceprefix=X
mult=1}
N 2600 950 2600 970 {lab=d3b1}
C {lab_pin.sym} 2600 950 1 0 {name=lr215 lab=d3b1}
N 2600 1030 2600 1050 {lab=d3}
C {lab_pin.sym} 2600 1050 3 0 {name=lr216 lab=d3}
N 2560 1000 2580 1000 {lab=vss}
C {lab_pin.sym} 2560 1000 0 0 {name=lr217 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2760 1000 0 0 {name=Rd3[6]
W=5.73
L=16.4
model=res_high_po
spiceprefix=X
mult=1}
N 2760 950 2760 970 {lab=vdd}
C {lab_pin.sym} 2760 950 1 0 {name=lr218 lab=vdd}
N 2760 1030 2760 1050 {lab=d3a2}
C {lab_pin.sym} 2760 1050 3 0 {name=lr219 lab=d3a2}
N 2720 1000 2740 1000 {lab=vss}
C {lab_pin.sym} 2720 1000 0 0 {name=lr220 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2920 1000 0 0 {name=Rd3[7]
W=5.73
L=16.4
model=res_high_po
spiceprefix=X
mult=1}
N 2920 950 2920 970 {lab=d3a2}
C {lab_pin.sym} 2920 950 1 0 {name=lr221 lab=d3a2}
N 2920 1030 2920 1050 {lab=d3b2}
C {lab_pin.sym} 2920 1050 3 0 {name=lr222 lab=d3b2}
N 2880 1000 2900 1000 {lab=vss}
C {lab_pin.sym} 2880 1000 0 0 {name=lr223 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3080 1000 0 0 {name=Rd3[8]
W=5.73
L=16.4
model=res_high_po
spiceprefix=X
mult=1}
N 3080 950 3080 970 {lab=d3b2}
C {lab_pin.sym} 3080 950 1 0 {name=lr224 lab=d3b2}
N 3080 1030 3080 1050 {lab=d3}
C {lab_pin.sym} 3080 1050 3 0 {name=lr225 lab=d3}
N 3040 1000 3060 1000 {lab=vss}
C {lab_pin.sym} 3040 1000 0 0 {name=lr226 lab=vss}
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
