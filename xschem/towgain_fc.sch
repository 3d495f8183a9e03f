v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -340 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -340 60 0 0 {name=p3 lab=inp}
C {iopin.sym} -340 90 0 0 {name=p4 lab=inn}
C {iopin.sym} -340 120 0 0 {name=p5 lab=out1}
C {iopin.sym} -340 150 0 0 {name=p6 lab=vbn}
C {iopin.sym} -340 180 0 0 {name=p7 lab=vbp}
C {iopin.sym} -340 210 0 0 {name=p8 lab=vcp}
C {iopin.sym} -340 240 0 0 {name=p9 lab=vcn}
C {iopin.sym} -340 270 0 0 {name=p10 lab=gp}
C {iopin.sym} -340 300 0 0 {name=p11 lab=gn}
C {iopin.sym} -340 330 0 0 {name=p12 lab=sp_l}
C {iopin.sym} -340 360 0 0 {name=p13 lab=sp_r}
C {iopin.sym} -340 390 0 0 {name=p14 lab=sn_l}
C {iopin.sym} -340 420 0 0 {name=p15 lab=sn_r}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=2 W=15.2 nf=4 mult=1 ad=2.204 as=3.306 pd=16.36 ps=24.54 nrd=0.0190789 nrs=0.0190789 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {tail 32 uA, vdsat 0.14 V to 0.2 V under a tail node of 0.27 V or more} -20 50 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M1 L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=sp_l}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {40 um2 a side for offset, gm/ID 20 for GBW} 400 50 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M2 L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=sp_r}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {output side, driven by inp, so out1 falls when inp rises} 820 50 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M3 L=2 W=50 nf=5 mult=1 ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=sp_l}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {40 uA over the 32 uA tail, 100 um2 for offset, gm/ID 8} 1240 50 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M4 L=2 W=50 nf=5 mult=1 ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=sp_r}
C {lab_pin.sym} -20 240 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 210 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {matched to M3, VSD 0.3 V} -20 290 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 240 0 0 {name=M5 L=0.5 W=30 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l21 sig_type=std_logic lab=dl}
C {lab_pin.sym} 400 240 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 440 210 0 1 {name=l23 sig_type=std_logic lab=sp_l}
C {lab_pin.sym} 440 240 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {low Vt for headroom, 0.8 uA/um as the bias replica} 400 290 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 240 0 0 {name=M6 L=0.5 W=30 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l25 sig_type=std_logic lab=out1}
C {lab_pin.sym} 820 240 0 0 {name=l26 sig_type=std_logic lab=gp}
C {lab_pin.sym} 860 210 0 1 {name=l27 sig_type=std_logic lab=sp_r}
C {lab_pin.sym} 860 240 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {boosted by towgain_boost_p through gp} 820 290 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1260 240 0 0 {name=M7 L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 210 0 1 {name=l29 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1240 240 0 0 {name=l30 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1280 270 0 1 {name=l31 sig_type=std_logic lab=sn_l}
C {lab_pin.sym} 1280 240 0 1 {name=l32 sig_type=std_logic lab=vss}
T {cascode gm/ID 14, vdsat 0.11 V above sn} 1240 290 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M8 L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 sig_type=std_logic lab=out1}
C {lab_pin.sym} -20 480 0 0 {name=l34 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 510 0 1 {name=l35 sig_type=std_logic lab=sn_r}
C {lab_pin.sym} 20 480 0 1 {name=l36 sig_type=std_logic lab=vss}
T {boosted by towgain_boost_n through gn} -20 530 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 420 480 0 0 {name=M9 L=2 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 450 0 1 {name=l37 sig_type=std_logic lab=sn_l}
C {lab_pin.sym} 400 480 0 0 {name=l38 sig_type=std_logic lab=dl}
C {lab_pin.sym} 440 510 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 480 0 1 {name=l40 sig_type=std_logic lab=vss}
T {24 um2 for offset, gm/ID 11 at VDS 0.27 V} 400 530 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=M10 L=2 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l41 sig_type=std_logic lab=sn_r}
C {lab_pin.sym} 820 480 0 0 {name=l42 sig_type=std_logic lab=dl}
C {lab_pin.sym} 860 510 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 480 0 1 {name=l44 sig_type=std_logic lab=vss}
T {matched to M9} 820 530 0 0 0.15 0.15 {layer=13}
T {towgain_fc} -380 -220 0 0 0.5 0.5 {}
T {gain-boosted folded-cascode first stage} -380 -180 0 0 0.3 0.3 {}
T {Generated by xschem/draw.py from its device table. Edit the table, not this sheet.} -380 -150 0 0 0.2 0.2 {layer=8}
