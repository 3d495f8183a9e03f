v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -340 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -340 60 0 0 {name=p3 lab=ibias}
C {iopin.sym} -340 90 0 0 {name=p4 lab=vbn}
C {iopin.sym} -340 120 0 0 {name=p5 lab=vbp}
C {iopin.sym} -340 150 0 0 {name=p6 lab=vcn}
C {iopin.sym} -340 180 0 0 {name=p7 lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=5 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {2 fingers of 2.5u: 10 uA reference at 2 uA/um, the finger of every vbn mirror} -20 50 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=R1 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {L=60: 20 kOhm, with the vbn gates a low-pass of a few MHz on the ibias pin} 400 50 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M2 L=2 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {one vbn finger: 5 uA into the vbp diode} 820 50 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=M3 L=0.5 W=6.25 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1240 0 0 0 {name=l13 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1280 -30 0 1 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {cascode at the density of the fc cascodes, so pb sits at sp} 1240 50 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M4 L=2 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l16 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 240 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 210 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {W=6 L=2: 5 uA against 40 uA in the 50u sources, at their VSD} -20 290 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 420 240 0 0 {name=M5 L=2 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 210 0 1 {name=l20 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 400 240 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 270 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 240 0 1 {name=l23 sig_type=std_logic lab=vss}
T {one vbn finger: 5 uA through the vcp stack} 400 290 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 840 240 0 0 {name=M6 L=2 W=12.5 nf=1 mult=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0.0232 nrs=0.0232 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l24 sig_type=std_logic lab=pr}
C {lab_pin.sym} 820 240 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 210 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 240 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {source replica at twice the density, in triode near 70 mV} 820 290 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 240 0 0 {name=M7 L=0.7 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l28 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1240 240 0 0 {name=l29 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1280 210 0 1 {name=l30 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1280 240 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {narrow cascode diode: its extra overdrive puts the sources at 0.3 V VSD} 1240 290 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M8 L=2 W=6.25 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l32 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -20 480 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 450 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {5 uA source at the density of the fc sources} -20 530 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 420 480 0 0 {name=M9 L=2 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 450 0 1 {name=l36 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 400 480 0 0 {name=l37 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 440 510 0 1 {name=l38 sig_type=std_logic lab=nr}
C {lab_pin.sym} 440 480 0 1 {name=l39 sig_type=std_logic lab=vss}
T {narrow cascode diode: sets sn near 0.27 V, gm/ID 11 in the mirror} 400 530 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=M10 L=2 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0828571 nrs=0.0828571 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l40 sig_type=std_logic lab=nr}
C {lab_pin.sym} 820 480 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 510 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 480 0 1 {name=l43 sig_type=std_logic lab=vss}
T {mirror replica in triode near 90 mV} 820 530 0 0 0.15 0.15 {layer=13}
T {towgain_bias} -380 -220 0 0 0.5 0.5 {}
T {bias mirror and cascode bias generators} -380 -180 0 0 0.3 0.3 {}
T {Generated by xschem/draw.py from its device table. Edit the table, not this sheet.} -380 -150 0 0 0.2 0.2 {layer=8}
