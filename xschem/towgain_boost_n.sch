v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {towgain_boost_n} -640 -600 0 0 0.5 0.5 {}
T {PMOS-input folded-cascode auxiliary amplifier of the NMOS cascode: out falls when reg rises} -640 -560 0 0 0.25 0.25 {}
N -640 -440 400 -440 {lab=vdd}
N -640 120 640 120 {lab=vss}
N -400 -440 -400 -400 {lab=vdd}
N 400 -440 400 -400 {lab=vdd}
N -400 -340 -400 -260 {lab=pl}
N 400 -340 400 -260 {lab=pr}
N -400 -200 -400 -140 {lab=dl}
N 400 -200 400 -140 {lab=out}
N -400 -80 -400 0 {lab=fl}
N 400 -80 400 0 {lab=fr}
N -400 60 -400 120 {lab=vss}
N 400 60 400 120 {lab=vss}
N -360 -370 360 -370 {lab=dl}
N -400 -170 -320 -170 {lab=dl}
N -320 -170 -320 -370 {lab=dl}
N 0 -440 0 -330 {lab=vdd}
N 0 -270 0 -250 {lab=tail}
N -160 -250 160 -250 {lab=tail}
N -160 -250 -160 -230 {lab=tail}
N 160 -250 160 -230 {lab=tail}
N -160 -170 -160 -40 {lab=fl}
N -160 -40 -400 -40 {lab=fl}
N 160 -170 160 -40 {lab=fr}
N 160 -40 400 -40 {lab=fr}
N -260 -200 -200 -200 {lab=ref}
N 260 -200 200 -200 {lab=reg}
N 400 -170 640 -170 {lab=out}
N 520 -170 520 -80 {lab=out}
N 520 -20 520 120 {lab=vss}
N 600 -170 600 -30 {lab=out}
N 600 30 600 120 {lab=vss}
C {iopin.sym} -640 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} -640 120 0 1 {name=p2 lab=vss}
C {iopin.sym} -260 -200 0 1 {name=p3 lab=ref}
C {iopin.sym} 260 -200 0 0 {name=p4 lab=reg}
C {iopin.sym} 640 -170 0 0 {name=p5 lab=out}
C {iopin.sym} -640 -520 0 1 {name=p6 lab=vbn}
C {iopin.sym} -560 -520 0 1 {name=p7 lab=vbp}
C {iopin.sym} -480 -520 0 1 {name=p8 lab=vcn}
C {iopin.sym} -400 -520 0 1 {name=p9 lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} -380 -370 0 1 {name=M9 L=0.5 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 -370 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 -370 0 0 {name=M10 L=0.5 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -370 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -380 -230 0 1 {name=M7 L=0.5 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414286 nrs=0.0414286 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -360 -230 0 1 {name=l3 lab=vcp}
C {lab_pin.sym} -400 -230 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -230 0 0 {name=M8 L=0.5 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414286 nrs=0.0414286 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -230 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 400 -230 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -380 -110 0 1 {name=M5 L=0.5 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 -110 0 1 {name=l7 lab=vcn}
C {lab_pin.sym} -400 -110 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -110 0 0 {name=M6 L=0.5 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -110 0 0 {name=l9 lab=vcn}
C {lab_pin.sym} 400 -110 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -380 30 0 1 {name=M3 L=2 W=5 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 30 0 1 {name=l11 lab=vbn}
C {lab_pin.sym} -400 30 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 30 0 0 {name=M4 L=2 W=5 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 30 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 400 30 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 -200 0 0 {name=M1 L=0.35 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -160 -200 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -200 0 1 {name=M2 L=0.35 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 -200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -20 -300 0 0 {name=M0 L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -300 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 0 -300 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -50 0 0 {name=C1 model=cap_mim_m3_1 W=5.14 L=5.14 MF=1 spiceprefix=X}
C {lab_wire.sym} -360 -170 0 0 {name=l19 lab=dl}
C {lab_wire.sym} 80 -250 0 0 {name=l20 lab=tail}
C {lab_wire.sym} -280 -40 0 0 {name=l21 lab=fl}
C {lab_wire.sym} 280 -40 0 0 {name=l22 lab=fr}
C {lab_wire.sym} -400 -300 0 0 {name=l23 lab=pl}
C {lab_wire.sym} 400 -300 0 0 {name=l24 lab=pr}
T {M9 4/0.5, two fingers for ABBA: mirror pole far above
the crossing, vdsat under the 0.3 V VSD} -420 -400 0 1 0.15 0.15 {layer=13}
T {M10: matched to M9} 420 -400 0 0 0.15 0.15 {layer=13}
T {M7 7/0.5 low Vt: near the
density of the fc cascodes} -420 -260 0 1 0.15 0.15 {layer=13}
T {M8: matched to M7} 420 -260 0 0 0.15 0.15 {layer=13}
T {M5 1.5/0.5: near the
density of the fc cascodes} -420 -140 0 1 0.15 0.15 {layer=13}
T {M6: matched to M5} 420 -140 0 0 0.15 0.15 {layer=13}
T {M3 5/2, two vbn fingers:
10 uA, VDS 0.25 V} -420 40 0 1 0.15 0.15 {layer=13}
T {M4: matched to M3} 420 40 0 0 0.15 0.15 {layer=13}
T {M1 20/0.35 low Vt, two fingers:
inputs at 0.27 V, weak inversion at 4 uA} -250 -150 0 0 0.15 0.15 {layer=13}
T {M2: reg on the output side,
so out falls when reg rises} 40 -150 0 0 0.15 0.15 {layer=13}
T {M0 10/2: tail 8 uA from vbp} 40 -330 0 0 0.15 0.15 {layer=13}
T {C1 5.70 um MIM, 68 fF to vss: crossing near 5 GBW, gn follows vss.
The 6 um square less the 6.7 fF extracted on out and about 0.4 fF of the M11 drain} 440 150 0 0 0.15 0.15 {layer=13}
C {iopin.sym} -320 -520 0 1 {name=p10 lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=M11 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 0 0 0 {name=l25 lab=pd}
C {lab_pin.sym} 600 0 0 1 {name=l26 lab=vss}
T {M11 0.5/0.5: parks gn at vss in power-down, so the
NMOS cascode of towgain_fc is off. Small for the gn budget} 620 40 0 0 0.15 0.15 {layer=13}
