v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -340 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -340 60 0 0 {name=p3 lab=ref}
C {iopin.sym} -340 90 0 0 {name=p4 lab=reg}
C {iopin.sym} -340 120 0 0 {name=p5 lab=out}
C {iopin.sym} -340 150 0 0 {name=p6 lab=vbn}
C {iopin.sym} -340 180 0 0 {name=p7 lab=vbp}
C {iopin.sym} -340 210 0 0 {name=p8 lab=vcn}
C {iopin.sym} -340 240 0 0 {name=p9 lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0 L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {tail 8 uA from vbp} -20 50 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=M1 L=0.35 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=fl}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {low Vt for inputs at 0.27 V, weak inversion at 4 uA} 400 50 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=M2 L=0.35 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=fr}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=reg}
C {lab_pin.sym} 860 -30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {reg on the output side, so out falls when reg rises} 820 50 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M3 L=2 W=5 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=fl}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {two vbn fingers: 10 uA, VDS 0.25 V} 1240 50 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M4 L=2 W=5 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 sig_type=std_logic lab=fr}
C {lab_pin.sym} -20 240 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matched to M3} -20 290 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 420 240 0 0 {name=M5 L=0.5 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 210 0 1 {name=l21 sig_type=std_logic lab=dl}
C {lab_pin.sym} 400 240 0 0 {name=l22 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 440 270 0 1 {name=l23 sig_type=std_logic lab=fl}
C {lab_pin.sym} 440 240 0 1 {name=l24 sig_type=std_logic lab=vss}
T {near the density of the fc cascodes} 400 290 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 840 240 0 0 {name=M6 L=0.5 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 240 0 0 {name=l26 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 860 270 0 1 {name=l27 sig_type=std_logic lab=fr}
C {lab_pin.sym} 860 240 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matched to M5} 820 290 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 240 0 0 {name=M7 L=0.5 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414286 nrs=0.0414286 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l29 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1240 240 0 0 {name=l30 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1280 210 0 1 {name=l31 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1280 240 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {near the density of the fc cascodes} 1240 290 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=M8 L=0.5 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414286 nrs=0.0414286 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 480 0 0 {name=l34 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 450 0 1 {name=l35 sig_type=std_logic lab=pr}
C {lab_pin.sym} 20 480 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {matched to M7} -20 530 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 420 480 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 510 0 1 {name=l37 sig_type=std_logic lab=pl}
C {lab_pin.sym} 400 480 0 0 {name=l38 sig_type=std_logic lab=dl}
C {lab_pin.sym} 440 450 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 480 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {L=0.5: mirror pole far above the crossing, vdsat under the 0.3 V VSD} 400 530 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 840 480 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 510 0 1 {name=l41 sig_type=std_logic lab=pr}
C {lab_pin.sym} 820 480 0 0 {name=l42 sig_type=std_logic lab=dl}
C {lab_pin.sym} 860 450 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 480 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {matched to M9} 820 530 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 480 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 450 0 1 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 510 0 1 {name=l46 sig_type=std_logic lab=vss}
T {75 fF to vss: crossing near 6 GBW, gn follows vss} 1240 530 0 0 0.15 0.15 {layer=13}
T {towgain_boost_n} -380 -220 0 0 0.5 0.5 {}
T {PMOS-input auxiliary amplifier for the NMOS cascode} -380 -180 0 0 0.3 0.3 {}
T {Generated by xschem/draw.py from its device table. Edit the table, not this sheet.} -380 -150 0 0 0.2 0.2 {layer=8}
