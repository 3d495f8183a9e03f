v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {towgain_fc} -640 -600 0 0 0.5 0.5 {}
T {gain-boosted folded-cascode first stage: M6 and M8 are regulated through gp and gn} -640 -560 0 0 0.25 0.25 {}
N -640 -440 400 -440 {lab=vdd}
N -640 120 400 120 {lab=vss}
N -400 -440 -400 -400 {lab=vdd}
N 400 -440 400 -400 {lab=vdd}
N -400 -340 -400 -260 {lab=sp_l}
N 400 -340 400 -260 {lab=sp_r}
N -400 -200 -400 -140 {lab=dl}
N 400 -200 400 -140 {lab=out1}
N -400 -80 -400 0 {lab=sn_l}
N 400 -80 400 0 {lab=sn_r}
N -400 60 -400 120 {lab=vss}
N 400 60 400 120 {lab=vss}
N -160 -180 -160 -300 {lab=sp_l}
N -160 -300 -400 -300 {lab=sp_l}
N 160 -180 160 -300 {lab=sp_r}
N 160 -300 400 -300 {lab=sp_r}
N -400 -300 -520 -300 {lab=sp_l}
N 400 -300 520 -300 {lab=sp_r}
N -400 -40 -520 -40 {lab=sn_l}
N 400 -40 520 -40 {lab=sn_r}
N 400 -170 520 -170 {lab=out1}
N -160 -120 -160 -90 {lab=tail}
N 160 -120 160 -90 {lab=tail}
N -160 -90 160 -90 {lab=tail}
N 0 -90 0 -60 {lab=tail}
N 0 0 0 120 {lab=vss}
N -260 -150 -200 -150 {lab=inn}
N 260 -150 200 -150 {lab=inp}
N 300 -230 360 -230 {lab=gp}
N 300 -110 360 -110 {lab=gn}
N -360 30 360 30 {lab=dl}
N -400 -170 -320 -170 {lab=dl}
N -320 -170 -320 30 {lab=dl}
C {iopin.sym} -640 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} -640 120 0 1 {name=p2 lab=vss}
C {iopin.sym} 260 -150 0 0 {name=p3 lab=inp}
C {iopin.sym} -260 -150 0 1 {name=p4 lab=inn}
C {iopin.sym} 520 -170 0 0 {name=p5 lab=out1}
C {iopin.sym} -640 -520 0 1 {name=p6 lab=vbn}
C {iopin.sym} -560 -520 0 1 {name=p7 lab=vbp}
C {iopin.sym} -480 -520 0 1 {name=p8 lab=vcp}
C {iopin.sym} -400 -520 0 1 {name=p9 lab=vcn}
C {iopin.sym} 300 -230 0 1 {name=p10 lab=gp}
C {iopin.sym} 300 -110 0 1 {name=p11 lab=gn}
C {iopin.sym} -520 -300 0 1 {name=p12 lab=sp_l}
C {iopin.sym} 520 -300 0 0 {name=p13 lab=sp_r}
C {iopin.sym} -520 -40 0 1 {name=p14 lab=sn_l}
C {iopin.sym} 520 -40 0 0 {name=p15 lab=sn_r}
C {sky130_fd_pr/pfet_01v8.sym} -380 -370 0 1 {name=M3 L=2 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 -370 0 1 {name=l1 lab=vbp}
C {lab_pin.sym} -400 -370 0 0 {name=l2 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 -370 0 0 {name=M4 L=2 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -370 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 400 -370 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -380 -230 0 1 {name=M5 L=0.5 W=55 nf=11 mult=1 ad=8.7 as=8.7 pd=63.48 ps=63.48 nrd=0.00527273 nrs=0.00527273 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -360 -230 0 1 {name=l5 lab=vcp}
C {lab_pin.sym} -400 -230 0 0 {name=l6 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -230 0 0 {name=M6 L=0.5 W=55 nf=11 mult=1 ad=8.7 as=8.7 pd=63.48 ps=63.48 nrd=0.00527273 nrs=0.00527273 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -380 -110 0 1 {name=M7 L=0.5 W=11 nf=2 mult=1 ad=1.595 as=3.19 pd=11.58 ps=23.16 nrd=0.0263636 nrs=0.0263636 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 -110 0 1 {name=l8 lab=vcn}
C {lab_pin.sym} -400 -110 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -110 0 0 {name=M8 L=0.5 W=11 nf=2 mult=1 ad=1.595 as=3.19 pd=11.58 ps=23.16 nrd=0.0263636 nrs=0.0263636 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -110 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -380 30 0 1 {name=M9 L=5 W=44 nf=8 mult=1 ad=6.38 as=7.975 pd=46.32 ps=57.9 nrd=0.00659091 nrs=0.00659091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 30 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 30 0 0 {name=M10 L=5 W=44 nf=8 mult=1 ad=6.38 as=7.975 pd=46.32 ps=57.9 nrd=0.00659091 nrs=0.00659091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 30 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -180 -150 0 0 {name=M1 L=1 W=240 nf=24 mult=1 ad=34.8 as=37.7 pd=246.96 ps=267.54 nrd=0.00120833 nrs=0.00120833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 -150 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -150 0 1 {name=M2 L=1 W=240 nf=24 mult=1 ad=34.8 as=37.7 pd=246.96 ps=267.54 nrd=0.00120833 nrs=0.00120833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -150 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 -30 0 0 {name=M0 L=2 W=34.2 nf=9 mult=1 ad=5.51 as=5.51 pd=40.9 ps=40.9 nrd=0.00847953 nrs=0.00847953 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -30 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 0 -30 0 1 {name=l16 lab=vss}
C {lab_wire.sym} -360 -170 0 0 {name=l17 lab=dl}
C {lab_wire.sym} 80 -90 0 0 {name=l18 lab=tail}
T {M3 100/2, ten fingers: 80 uA, 1.1 times the 72 uA tail,
200 um2 for offset and flicker noise, gm/ID 8} -420 -400 0 1 0.15 0.15 {layer=13}
T {M4: matched to M3, VSD 0.3 V} 420 -400 0 0 0.15 0.15 {layer=13}
T {M5 55/0.5 low Vt: headroom, 44 uA at
0.8 uA/um as the bias replica} -420 -260 0 1 0.15 0.15 {layer=13}
T {M6: boosted by towgain_boost_p through gp} 420 -260 0 0 0.15 0.15 {layer=13}
T {M7 11/0.5, two fingers: cascode gm/ID 14,
4 uA/um as before the re-split} -420 -140 0 1 0.15 0.15 {layer=13}
T {M8: boosted by towgain_boost_n through gn} 420 -140 0 0 0.15 0.15 {layer=13}
T {M9 44/5, eight fingers: 220 um2 for flicker noise,
L = 5 for a lower gm at VDS 0.27 V} -420 40 0 1 0.15 0.15 {layer=13}
T {M10: matched to M9} 420 40 0 0 0.15 0.15 {layer=13}
T {M1 240/1, 24 fingers: 240 um2 a side for flicker noise,
no more because its gate loads the sum node; gm/ID 22} -250 -230 0 0 0.15 0.15 {layer=13}
T {M2: output side, driven by inp,
so out1 falls when inp rises} 40 -230 0 0 0.15 0.15 {layer=13}
T {M0 34.2/2, nine fingers: tail 72 uA from vbo, so it waits for vbp;
vdsat 0.14 V to 0.2 V under a tail node of 0.27 V or more} 40 -40 0 0 0.15 0.15 {layer=13}
