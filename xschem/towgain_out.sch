v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {towgain_out} -120 -320 0 0 0.5 0.5 {}
T {PMOS common-source second stage with Miller compensation and nulling resistor} -120 -280 0 0 0.25 0.25 {}
N -120 -200 100 -200 {lab=vdd}
N 100 -200 220 -200 {lab=vdd}
N -120 200 220 200 {lab=vss}
N 220 -200 220 -150 {lab=vdd}
N 220 150 220 200 {lab=vss}
N -120 -120 180 -120 {lab=in}
N 0 -120 0 -80 {lab=in}
N 0 -20 0 80 {lab=mid}
N 0 80 70 80 {lab=mid}
N 130 80 220 80 {lab=out}
N 0 30 70 30 {lab=mid}
N 220 -90 220 90 {lab=out}
N 220 0 400 0 {lab=out}
N 130 30 220 30 {lab=out}
N -120 120 180 120 {lab=vbn}
N 100 -140 100 -120 {lab=in}
C {iopin.sym} -120 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 200 0 1 {name=p2 lab=vss}
C {iopin.sym} -120 -120 0 1 {name=p3 lab=in}
C {iopin.sym} 400 0 0 0 {name=p4 lab=out}
C {iopin.sym} -120 120 0 1 {name=p5 lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=M6 L=0.25 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -120 0 1 {name=l1 lab=vdd}
T {M6 regular Vt 200/0.25: VSG 0.78 V to 1.11 V keeps out1 between the cascodes, gm near 3 mS} 240 -160 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M7 L=2 W=84 nf=10 mult=1 ad=12.18 as=14.616 pd=86.9 ps=104.28 nrd=0.00345238 nrs=0.00345238 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l2 lab=vss}
T {M7 84/2: 200 uA sink from vbn, 20 V/us into 10 pF} 240 150 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/res_high_po.sym} 0 -50 0 0 {name=R1 W=1.41 L=6.085 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 -50 0 0 {name=l3 lab=vss}
C {lab_wire.sym} 40 30 0 0 {name=l4 lab=mid}
T {R1 1.41/6.085: Rz 1.7 kOhm, near (1 + CL/Cc) / gm6,
puts the zero near the second pole} 20 -70 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 30 3 0 {name=C1 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 80 3 0 {name=C2 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
T {C1, C2: Cc 3.3 pF as two 28.5 um units (the kit draws MIM up to 30 um),
GBW above 10 MHz at slow_hot with the high-cap corner} 20 100 0 0 0.15 0.15 {layer=13}
C {iopin.sym} -120 160 0 1 {name=p6 lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} 80 -170 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -170 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} 100 -170 0 1 {name=l6 lab=vdd}
T {M8 1/0.5: holds out1 at vdd in power-down, so M6 is off;
L=0.5 keeps its leakage off out1 when active} -100 -260 0 0 0.15 0.15 {layer=13}
