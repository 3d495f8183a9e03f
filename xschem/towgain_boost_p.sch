v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {towgain_boost_p} -640 -600 0 0 0.5 0.5 {}
T {NMOS-input folded-cascode auxiliary amplifier of the PMOS cascode: out falls when reg rises} -640 -560 0 0 0.25 0.25 {}
N -640 -440 640 -440 {lab=vdd}
N -640 120 400 120 {lab=vss}
N -400 -440 -400 -400 {lab=vdd}
N 400 -440 400 -400 {lab=vdd}
N -400 -340 -400 -260 {lab=fl}
N 400 -340 400 -260 {lab=fr}
N -400 -200 -400 -140 {lab=dl}
N 400 -200 400 -140 {lab=out}
N -400 -80 -400 0 {lab=nl}
N 400 -80 400 0 {lab=nr}
N -400 60 -400 120 {lab=vss}
N 400 60 400 120 {lab=vss}
N -160 -180 -160 -300 {lab=fl}
N -160 -300 -400 -300 {lab=fl}
N 160 -180 160 -300 {lab=fr}
N 160 -300 400 -300 {lab=fr}
N -160 -120 -160 -90 {lab=tail}
N 160 -120 160 -90 {lab=tail}
N -160 -90 160 -90 {lab=tail}
N 0 -90 0 -60 {lab=tail}
N 0 0 0 120 {lab=vss}
N -260 -150 -200 -150 {lab=ref}
N 260 -150 200 -150 {lab=reg}
N -360 30 360 30 {lab=dl}
N -400 -170 -320 -170 {lab=dl}
N -320 -170 -320 30 {lab=dl}
N 400 -170 640 -170 {lab=out}
N 520 -170 520 -230 {lab=out}
N 520 -290 520 -440 {lab=vdd}
N 600 -440 600 -400 {lab=vdd}
N 600 -340 600 -170 {lab=out}
C {iopin.sym} -640 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} -640 120 0 1 {name=p2 lab=vss}
C {iopin.sym} -260 -150 0 1 {name=p3 lab=ref}
C {iopin.sym} 260 -150 0 0 {name=p4 lab=reg}
C {iopin.sym} 640 -170 0 0 {name=p5 lab=out}
C {iopin.sym} -640 -520 0 1 {name=p6 lab=vbn}
C {iopin.sym} -560 -520 0 1 {name=p7 lab=vbp}
C {iopin.sym} -480 -520 0 1 {name=p8 lab=vcn}
C {iopin.sym} -400 -520 0 1 {name=p9 lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} -380 -370 0 1 {name=M3 L=2 W=12.5 nf=1 mult=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0.0232 nrs=0.0232 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 -370 0 1 {name=l1 lab=vbp}
C {lab_pin.sym} -400 -370 0 0 {name=l2 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 -370 0 0 {name=M4 L=2 W=12.5 nf=1 mult=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0.0232 nrs=0.0232 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -370 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 400 -370 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -380 -230 0 1 {name=M5 L=0.5 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414286 nrs=0.0414286 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -360 -230 0 1 {name=l5 lab=vcp}
C {lab_pin.sym} -400 -230 0 0 {name=l6 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -230 0 0 {name=M6 L=0.5 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414286 nrs=0.0414286 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -230 0 0 {name=l7 lab=vcp}
C {lab_pin.sym} 400 -230 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -380 -110 0 1 {name=M7 L=0.5 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 -110 0 1 {name=l9 lab=vcn}
C {lab_pin.sym} -400 -110 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -110 0 0 {name=M8 L=0.5 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -110 0 0 {name=l11 lab=vcn}
C {lab_pin.sym} 400 -110 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -380 30 0 1 {name=M9 L=0.5 W=1 nf=2 mult=1 ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 30 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 30 0 0 {name=M10 L=0.5 W=1 nf=2 mult=1 ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 30 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -180 -150 0 0 {name=M1 L=0.5 W=5 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 -150 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -150 0 1 {name=M2 L=0.5 W=5 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -150 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 -30 0 0 {name=M0 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -30 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 0 -30 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -260 2 0 {name=C1 model=cap_mim_m3_1 W=5.40 L=5.40 MF=1 spiceprefix=X}
C {lab_wire.sym} -360 -170 0 0 {name=l19 lab=dl}
C {lab_wire.sym} 80 -90 0 0 {name=l20 lab=tail}
C {lab_wire.sym} -280 -300 0 0 {name=l21 lab=fl}
C {lab_wire.sym} 280 -300 0 0 {name=l22 lab=fr}
C {lab_wire.sym} -400 -40 0 0 {name=l23 lab=nl}
C {lab_wire.sym} 400 -40 0 0 {name=l24 lab=nr}
T {M3 12.5/2: 10 uA near
the density of the fc sources} -420 -400 0 1 0.15 0.15 {layer=13}
T {M4: matched to M3} 420 -400 0 0 0.15 0.15 {layer=13}
T {M5 7/0.5 low Vt: near the
density of the fc cascodes} -420 -260 0 1 0.15 0.15 {layer=13}
T {M6: matched to M5} 420 -260 0 0 0.15 0.15 {layer=13}
T {M7 1.5/0.5: near the
density of the fc cascodes} -420 -140 0 1 0.15 0.15 {layer=13}
T {M8: matched to M7} 420 -140 0 0 0.15 0.15 {layer=13}
T {M9 1/0.5, two fingers for ABBA: mirror pole
near 1 GHz, far above the 100 MHz crossing} -420 40 0 1 0.15 0.15 {layer=13}
T {M10: matched to M9} 420 40 0 0 0.15 0.15 {layer=13}
T {M1 5/0.5, two fingers for ABBA:
gm/ID 20 at 4 uA for 5 GBW} -250 -230 0 0 0.15 0.15 {layer=13}
T {M2: reg on the output side,
so out falls when reg rises} 40 -230 0 0 0.15 0.15 {layer=13}
T {M0 4/2: tail 8 uA from vbn} 40 -40 0 0 0.15 0.15 {layer=13}
T {C1 6.70 um MIM, 94 fF to vdd: crossing near 5 GBW, gp follows vdd.
The 7 um square less the 7.8 fF extracted on out and about 0.4 fF of the M11 drain} 540 -280 0 0 0.15 0.15 {layer=13}
C {iopin.sym} -320 -520 0 1 {name=p10 lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} 580 -370 0 0 {name=M11 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -370 0 0 {name=l25 lab=pdb}
C {lab_pin.sym} 600 -370 0 1 {name=l26 lab=vdd}
T {M11 0.5/0.5: parks gp at vdd in power-down, so the
PMOS cascode of towgain_fc is off. Small for the gp budget} 620 -420 0 0 0.15 0.15 {layer=13}
