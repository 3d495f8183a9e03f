v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {towgain_bias} -120 -440 0 0 0.5 0.5 {}
T {bias mirror from the 10 uA reference and the low-voltage cascode bias generators} -120 -400 0 0 0.25 0.25 {}
T {reference} -40 -360 0 0 0.2 0.2 {}
T {vbp: cascoded diode} 340 -360 0 0 0.2 0.2 {}
T {vcp: source replica under a narrow diode} 690 -360 0 0 0.2 0.2 {}
T {vcn: narrow diode over a mirror replica} 1040 -360 0 0 0.2 0.2 {}
N -240 -300 2000 -300 {lab=vdd}
N -240 280 2000 280 {lab=vss}
N -240 -160 -80 -160 {lab=ibias}
N -80 -160 0 -160 {lab=ibias}
N -80 -160 -80 -130 {lab=ibias}
N -80 -70 -80 -40 {lab=ref}
N -80 -40 0 -40 {lab=ref}
N 0 -160 0 -130 {lab=ibias}
N 0 -70 0 180 {lab=ref}
N 0 -20 100 -20 {lab=ref}
N 100 40 100 60 {}
N 100 120 180 120 {}
N 180 40 180 60 {}
N 180 -20 260 -20 {}
N 260 40 260 210 {lab=vbn}
N 40 210 360 210 {lab=vbn}
N 320 150 320 210 {lab=vbn}
N 0 240 0 280 {lab=vss}
N 400 -300 400 -260 {lab=vdd}
N 400 -200 400 -160 {lab=pb}
N 400 -100 400 180 {lab=vbp}
N 400 240 400 280 {lab=vss}
N 360 -230 320 -230 {lab=vbp}
N 320 -230 320 -60 {lab=vbp}
N 320 -60 400 -60 {lab=vbp}
N 400 -20 480 -20 {lab=vbp}
N 750 -300 750 -260 {lab=vdd}
N 750 -200 750 -160 {lab=pr}
N 750 -100 750 180 {lab=vcp}
N 750 240 750 280 {lab=vss}
N 710 -130 680 -130 {lab=vcp}
N 680 -130 680 -60 {lab=vcp}
N 680 -60 750 -60 {lab=vcp}
N 750 -20 830 -20 {lab=vcp}
N 1100 -300 1100 -260 {lab=vdd}
N 1100 -200 1100 100 {lab=vcn}
N 1100 160 1100 180 {lab=nr}
N 1100 240 1100 280 {lab=vss}
N 1060 130 1030 130 {lab=vcn}
N 1030 130 1030 60 {lab=vcn}
N 1030 60 1100 60 {lab=vcn}
N 1100 -20 1180 -20 {lab=vcn}
N 1300 -300 1300 -260 {lab=vdd}
N 1300 -200 1300 180 {lab=pdb}
N 1300 240 1300 280 {lab=vss}
N 1260 -230 1220 -230 {lab=pd}
N 1220 -230 1220 210 {lab=pd}
N 1220 210 1260 210 {lab=pd}
N 1180 0 1220 0 {lab=pd}
N 1300 0 1380 0 {lab=pdb}
N 1500 -300 1500 -260 {lab=vdd}
N 1500 -200 1500 -150 {lab=vbp}
N 1640 -300 1640 -260 {lab=vdd}
N 1640 -200 1640 -150 {lab=vcp}
N 1500 130 1500 180 {lab=vbn}
N 1500 240 1500 280 {lab=vss}
N 1640 130 1640 180 {lab=vcn}
N 1640 240 1640 280 {lab=vss}
C {iopin.sym} -240 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 280 0 1 {name=p2 lab=vss}
C {iopin.sym} -240 -160 0 1 {name=p3 lab=ibias}
C {iopin.sym} 320 150 3 0 {name=p4 lab=vbn}
C {iopin.sym} 480 -20 0 0 {name=p5 lab=vbp}
C {iopin.sym} 1180 -20 0 0 {name=p6 lab=vcn}
C {iopin.sym} 830 -20 0 0 {name=p7 lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} 20 210 0 1 {name=M1 L=2 W=5 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l1 lab=vss}
T {M1 5/2, two fingers: 10 uA reference
at 2 uA/um, the finger of every vbn mirror} -110 300 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/res_high_po.sym} 100 10 0 0 {name=R1a W=0.69 L=7.32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 10 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 90 0 0 {name=R1b W=0.69 L=7.32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 90 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 180 90 0 0 {name=R1c W=0.69 L=7.32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 90 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 180 10 0 0 {name=R1d W=0.69 L=7.32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 10 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 10 0 0 {name=R1e W=0.69 L=7.32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 10 0 0 {name=l41 lab=vss}
T {R1a to R1e 0.69/7.32, 19.87 kOhm
in series: with the vbn gates a
low-pass of a few MHz on the ibias
pin, folded in five to fit the cell} 80 -105 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 380 -230 0 0 {name=M4 L=2 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l3 lab=vdd}
T {M4 6/2: 5 uA against 40 uA
in the 50u sources, at their VSD} 420 -260 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -130 0 0 {name=M3 L=0.5 W=6.25 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 360 -130 0 0 {name=l5 lab=vcp}
C {lab_wire.sym} 400 -180 0 0 {name=l6 lab=pb}
T {M3: cascode at the density of
the fc cascodes, so pb sits at sp} 420 -160 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 380 210 0 0 {name=M2 L=2 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 210 0 1 {name=l7 lab=vss}
T {M2: one vbn finger,
5 uA into the vbp diode} 420 240 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 730 -230 0 0 {name=M6 L=2 W=12.5 nf=2 mult=1 ad=1.8125 as=3.625 pd=13.08 ps=26.16 nrd=0.0232 nrs=0.0232 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 -230 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 710 -230 0 0 {name=l9 lab=vbp}
C {lab_wire.sym} 750 -180 0 0 {name=l10 lab=pr}
T {M6 12.5/2, two fingers: source replica at
twice the density, in triode near 70 mV} 770 -260 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 730 -130 0 0 {name=M7 L=0.7 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 750 -130 0 1 {name=l11 lab=vdd}
T {M7 1/0.7: narrow diode, its extra
overdrive puts the sources at 0.3 V VSD} 770 -160 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 730 210 0 0 {name=M5 L=2 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 210 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 710 210 0 0 {name=l13 lab=vbn}
T {M5: one vbn finger,
5 uA through the vcp stack} 770 240 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -230 0 0 {name=M8 L=2 W=6.25 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1060 -230 0 0 {name=l15 lab=vbp}
T {M8: 5 uA source at the
density of the fc sources} 1120 -260 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1080 130 0 0 {name=M9 L=2 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 130 0 1 {name=l16 lab=vss}
T {M9 0.6/2: narrow diode, sets sn
near 0.27 V, gm/ID 11 in the mirror} 1120 100 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1080 210 0 0 {name=M10 L=2 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0828571 nrs=0.0828571 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 210 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1060 210 0 0 {name=l18 lab=vbn}
C {lab_wire.sym} 1100 170 0 0 {name=l19 lab=nr}
T {M10 3.5/2: mirror replica
in triode near 90 mV} 1120 220 0 0 0.15 0.15 {layer=13}
T {power-down: pdb inverter and clamps} 1180 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -100 0 1 {name=M11 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -100 0 1 {name=l20 lab=pdb}
C {lab_pin.sym} 0 -100 0 0 {name=l21 lab=vss}
C {lab_wire.sym} 0 100 0 0 {name=l22 lab=ref}
T {M11 4/0.5: series switch, open in power-down
so the ibias pin takes no current} 60 -140 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=M18 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -100 0 0 {name=l42 lab=pd}
C {lab_pin.sym} -80 -100 0 1 {name=l43 lab=vdd}
T {M18 4/0.5: conducts from a low
supply, so the ibias pin is held
during the ramp} -235 -30 0 0 0.15 0.15 {layer=13}
C {iopin.sym} 1180 0 0 1 {name=p8 lab=pd}
C {iopin.sym} 1380 0 0 0 {name=p9 lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -230 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 210 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 210 0 1 {name=l24 lab=vss}
T {M12 2/0.5, M13 1/0.5: pdb inverter,
no static current in either state} 1320 -80 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -230 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 0 {name=l25 lab=pdb}
C {lab_pin.sym} 1500 -230 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1500 -150 0 1 {name=l27 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -230 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l28 lab=pdb}
C {lab_pin.sym} 1640 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1640 -150 0 1 {name=l30 lab=vcp}
T {M14, M15 1/0.5: vbp and vcp to vdd in power-down,
every PMOS source and cascode off} 1480 -130 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 1480 210 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 210 0 0 {name=l31 lab=pd}
C {lab_pin.sym} 1500 210 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1500 130 0 1 {name=l33 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 1620 210 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 210 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 1640 210 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1640 130 0 1 {name=l36 lab=vcn}
T {M16, M17 1/0.5: vbn and vcn to vss in power-down,
every NMOS sink and cascode off} 1480 40 0 0 0.15 0.15 {layer=13}
N 1800 -300 1800 -260 {lab=vdd}
N 1800 -200 1800 -160 {lab=po}
N 1800 -100 1800 180 {lab=vbo}
N 1800 240 1800 280 {lab=vss}
N 1840 210 1860 210 {lab=vbo}
N 1860 210 1860 140 {lab=vbo}
N 1860 140 1800 140 {lab=vbo}
N 1800 60 1920 60 {lab=vbo}
N 1920 60 1920 180 {lab=vbo}
N 1920 240 1920 280 {lab=vss}
N 1920 60 1980 60 {lab=vbo}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -230 0 0 {name=M19 L=2 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 -230 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 1800 -230 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -130 0 0 {name=M20 L=0.5 W=6.25 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 -130 0 0 {name=l53 lab=vcp}
C {lab_pin.sym} 1800 -130 0 1 {name=l54 lab=vdd}
C {lab_wire.sym} 1800 -180 0 0 {name=l55 lab=po}
C {sky130_fd_pr/nfet_01v8.sym} 1820 210 0 1 {name=M21 L=2 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 210 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 210 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 210 0 0 {name=l57 lab=pd}
C {lab_pin.sym} 1920 210 0 1 {name=l58 lab=vss}
C {iopin.sym} 1980 60 0 0 {name=p10 lab=vbo}
T {vbo: vbn once vbp has settled} 1700 -360 0 0 0.2 0.2 {}
T {M19 6/2, M20 6.25/0.5: a copy of the vbp stack, so the
tail of towgain_fc and the hold-down sink of towgain_out
conduct only once the PMOS sources do} 1820 -280 0 0 0.15 0.15 {layer=13}
T {M21 2.5/2: diode at the density of M1,
so vbo sits at vbn once vbp has settled} 1660 250 0 1 0.15 0.15 {layer=13}
T {M22 1/0.5: vbo to vss in power-down} 1940 240 0 0 0.15 0.15 {layer=13}
T {low-power mode: second diode} -420 -360 0 0 0.2 0.2 {}
N -160 40 0 40 {lab=ref}
N -160 40 -160 70 {lab=ref}
N -160 130 -160 180 {lab=ref2}
N -160 240 -160 280 {lab=vss}
N -120 100 -60 100 {lab=lp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 100 0 1 {name=M24 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -160 100 0 0 {name=l44 lab=vss}
C {iopin.sym} -60 100 0 0 {name=p11 lab=lp}
C {lab_wire.sym} -160 160 0 0 {name=l45 lab=ref2}
C {sky130_fd_pr/nfet_01v8.sym} -140 210 0 1 {name=M23 L=2 W=5 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 210 0 1 {name=l46 lab=vbn}
C {lab_pin.sym} -160 210 0 0 {name=l47 lab=vss}
T {M23 5/2, two fingers: equal to M1;
with lp the reference splits over two
diodes, so vbn sets 5 uA a finger and
every copy runs at half its current} -420 230 0 0 0.15 0.15 {layer=13}
T {M24 lvt 4/0.5: mode switch in the
drain, a few mV at 5 uA, so M23
stays saturated at slow_cold} -420 20 0 0 0.15 0.15 {layer=13}
