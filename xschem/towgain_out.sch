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
N 220 -200 1780 -200 {lab=vdd}
N -120 300 1780 300 {lab=vss}
N 220 -200 220 -150 {lab=vdd}
N 220 150 220 210 {lab=sk}
N 220 270 220 300 {lab=vss}
N -120 -120 180 -120 {lab=in}
N 0 -100 0 -80 {lab=rs}
N 0 -20 0 80 {lab=mid}
N 0 80 0 130 {lab=mid}
N 0 130 70 130 {lab=mid}
N 0 -10 70 -10 {lab=mid}
N 130 -10 220 -10 {lab=out}
N 0 80 70 80 {lab=mid}
N 130 80 220 80 {lab=out}
N 0 30 70 30 {lab=mid}
N 220 -90 220 90 {lab=out}
N 220 0 400 0 {lab=out}
N 130 30 220 30 {lab=out}
N -120 240 180 240 {lab=vbn}
N 100 -140 100 -120 {lab=in}
C {iopin.sym} -120 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 300 0 1 {name=p2 lab=vss}
C {iopin.sym} -120 -120 0 1 {name=p3 lab=in}
C {iopin.sym} 400 0 0 0 {name=p4 lab=out}
C {iopin.sym} -120 240 0 1 {name=p5 lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=M6 L=0.25 W=300 nf=30 mult=1 ad=43.5 as=46.4 pd=308.7 ps=329.28 nrd=0.000966667 nrs=0.000966667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -120 0 1 {name=l1 lab=vdd}
T {M6 regular Vt 300/0.25: gm near 2.5 mS at 155 uA, out1 0.55 V to 1.25 V between the cascodes} 240 -160 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=M7 L=2 W=58.5 nf=9 mult=1 ad=9.425 as=9.425 pd=67.9 ps=67.9 nrd=0.00495726 nrs=0.00495726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l2 lab=vss}
T {M7 58.5/2: 145 uA sink from vbn, 15 V/us into 10 pF;
M9 1.3/2 on vbo: 3 uA that holds out down before M7 is released} 240 150 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/res_high_po.sym} 0 -50 0 0 {name=R1 W=1.41 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 -50 0 0 {name=l3 lab=vss}
C {lab_wire.sym} 40 30 0 0 {name=l4 lab=mid}
T {R1 1.41/3.6: Rz with both switches, the zero
near the second pole for 60 deg at fast_hot} 20 -70 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 30 3 0 {name=C1 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 80 3 0 {name=C2 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -10 3 0 {name=C3 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 130 3 0 {name=C4 model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 130 130 0 1 {name=l43 lab=out}
T {C1 to C4: Cc 7.2 pF as four 29.8 um units (the kit draws MIM up to 30 um),
scaled with gm1 so GBW stays near 15 MHz} 20 100 0 0 0.15 0.15 {layer=13}
C {iopin.sym} -120 160 0 1 {name=p6 lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} 80 -170 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -170 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} 100 -170 0 1 {name=l6 lab=vdd}
T {M8 1/0.5: holds out1 at vdd in power-down, so M6 is off;
L=0.5 keeps its leakage off out1 when active} -100 -260 0 0 0.15 0.15 {layer=13}
N 560 -200 560 -150 {lab=vdd}
N 680 -10 680 90 {lab=en}
N 680 150 680 300 {lab=vss}
N 680 -200 680 -150 {lab=vdd}
N 680 -90 680 -10 {lab=en}
N 680 -10 760 -10 {lab=en}
N 800 -200 800 -150 {lab=vdd}
N 800 -90 800 -60 {lab=enb}
N 800 -60 800 -30 {lab=enb}
N 800 30 800 300 {lab=vss}
N 760 -120 760 -10 {lab=en}
N 760 -10 760 0 {lab=en}
N 800 -60 860 -60 {lab=enb}
N 340 90 340 300 {lab=vss}
N 340 30 340 -10 {lab=out}
N 340 -10 220 -10 {lab=out}
C {iopin.sym} -120 200 0 1 {name=p7 lab=pd}
C {iopin.sym} -120 120 0 1 {name=p8 lab=vbo}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l7 lab=en}
C {lab_pin.sym} 220 240 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 220 180 0 1 {name=l9 lab=sk}
C {sky130_fd_pr/nfet_01v8.sym} 320 60 0 0 {name=M9 L=2 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223077 nrs=0.223077 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 60 0 0 {name=l22 lab=vbo}
C {lab_pin.sym} 340 60 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 -120 0 0 {name=M27 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -120 0 0 {name=l10 lab=vbo}
C {lab_pin.sym} 560 -120 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 120 0 0 {name=M29 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 120 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 -120 0 0 {name=M28 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -120 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 -120 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -120 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 860 -60 0 1 {name=l20 lab=enb}
C {lab_pin.sym} 0 -100 0 1 {name=l30 lab=rs}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -260 -60 0 0 {name=M19 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -240 -90 0 1 {name=l31 lab=in}
C {lab_pin.sym} -240 -30 0 1 {name=l32 lab=rz}
C {lab_pin.sym} -280 -60 0 0 {name=l33 lab=en}
C {lab_pin.sym} -240 -60 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -260 60 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 30 0 1 {name=l39 lab=mid}
C {lab_pin.sym} -240 90 0 1 {name=l40 lab=out}
C {lab_pin.sym} -280 60 0 0 {name=l41 lab=pd}
C {lab_pin.sym} -240 60 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -60 0 0 {name=M20 L=0.5 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -140 -90 0 1 {name=l35 lab=in}
C {lab_pin.sym} -140 -30 0 1 {name=l36 lab=rz}
C {lab_pin.sym} -180 -60 0 0 {name=l37 lab=enb}
C {lab_pin.sym} -140 -60 0 1 {name=l38 lab=vdd}
T {M10 4/0.5: releases M7 once en is set} 240 130 0 0 0.15 0.15 {layer=13}
T {M19 lvt 20/0.5, M20 lvt 40/0.5: Rz switch, open until M6 conducts,
so out1 leaves vdd without dragging out through Cc; 100 Ohm counted in Rz} -380 -160 0 0 0.15 0.15 {layer=13}
T {M21 1/0.15: discharges Cc to out in power-down,
but not at 1.62 V and 85 C (too little gate drive)} -380 110 0 0 0.15 0.15 {layer=13}
T {release of M7 and of the Miller path: en once vbo is up, so once the first stage is biased} 440 -320 0 0 0.2 0.2 {}
T {low-power mode: Rz segment and its short} -880 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -800 -60 0 0 {name=R2 W=1.41 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -800 -90 0 0 {name=l44 lab=rz}
C {lab_pin.sym} -800 -30 0 0 {name=l45 lab=rs}
C {lab_pin.sym} -820 -60 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -680 -60 0 0 {name=M22 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -660 -90 0 1 {name=l47 lab=rz}
C {lab_pin.sym} -660 -30 0 1 {name=l48 lab=rs}
C {lab_pin.sym} -700 -60 0 0 {name=l49 lab=lpb}
C {lab_pin.sym} -660 -60 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -580 -60 0 0 {name=M23 L=0.5 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -560 -90 0 1 {name=l51 lab=rz}
C {lab_pin.sym} -560 -30 0 1 {name=l52 lab=rs}
C {lab_pin.sym} -600 -60 0 0 {name=l53 lab=lp}
C {lab_pin.sym} -560 -60 0 1 {name=l54 lab=vdd}
T {R2 1.41/3.5: 1.06 kOhm in Rz with lp, about 0.75 of it,
for the zero of the half-current gm6 (0.55 Rz left
lp_phase_margin 1.2 deg over its limit at fast_hot)} -880 -270 0 0 0.15 0.15 {layer=13}
T {M22 lvt 20/0.5, M23 lvt 40/0.5: short R2 at full
power, as the Rz switch, their 100 Ohm counted in Rz} -880 -200 0 0 0.15 0.15 {layer=13}
N -640 100 -640 130 {lab=vdd}
N -640 190 -640 210 {lab=lpb}
N -640 270 -640 300 {lab=vss}
N -680 160 -700 160 {lab=lp}
N -700 160 -700 240 {lab=lp}
N -700 240 -680 240 {lab=lp}
N -760 200 -700 200 {lab=lp}
N -640 200 -580 200 {lab=lpb}
C {sky130_fd_pr/pfet_01v8.sym} -660 160 0 0 {name=M24 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -640 160 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} -640 100 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -660 240 0 0 {name=M25 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -640 240 0 1 {name=l57 lab=vss}
C {lab_pin.sym} -640 300 0 0 {name=l58 lab=vss}
C {iopin.sym} -760 200 0 1 {name=p9 lab=lp}
C {lab_pin.sym} -580 200 0 1 {name=l59 lab=lpb}
T {M24, M25 1/0.5: lpb inverter} -600 250 0 0 0.15 0.15 {layer=13}
N 560 -90 560 90 {lab=x}
N 560 150 560 300 {lab=vss}
N 560 0 620 0 {lab=x}
N 620 -120 620 120 {lab=x}
N 620 -120 640 -120 {lab=x}
N 620 120 640 120 {lab=x}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 120 0 0 {name=M26 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l60 lab=vbo}
C {lab_pin.sym} 560 120 0 1 {name=l61 lab=vss}
C {lab_wire.sym} 600 0 0 0 {name=l62 lab=x}
C {lab_wire.sym} 720 -10 0 0 {name=l21 lab=en}
T {M26 lvt 4/0.5, M27 0.42/8: x falls once vbo passes
0.39 V to 0.53 V, under its 0.6 V to 0.78 V in either mode} 420 -280 0 1 0.15 0.15 {layer=13}
T {M28, M29 1/0.5: en from x;
M15, M16 1/0.5: enb} 600 180 0 0 0.15 0.15 {layer=13}
T {precharge of Cc until en: out at cm, Cc's plate at a replica of out1's working level} 980 -320 0 0 0.2 0.2 {}
N 1060 -140 1060 -110 {lab=n2}
N 1060 -50 1060 170 {lab=pre}
N 1060 100 1160 100 {lab=pre}
N 1160 100 1160 170 {lab=pre}
N 1060 230 1060 300 {lab=vss}
N 1160 230 1160 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -170 0 0 {name=M33 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l63 lab=pd}
C {lab_pin.sym} 1060 -170 0 1 {name=l64 lab=vdd}
C {lab_wire.sym} 1060 -125 0 1 {name=l65 lab=n2}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -80 0 0 {name=M34 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 0 {name=l66 lab=en}
C {lab_pin.sym} 1060 -80 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M35 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l68 lab=pd}
C {lab_pin.sym} 1060 200 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=M36 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 200 0 0 {name=l70 lab=en}
C {lab_pin.sym} 1160 200 0 1 {name=l71 lab=vss}
C {lab_wire.sym} 1100 100 0 0 {name=l72 lab=pre}
T {M33 to M36 1/0.5: pre, high from pd
falling until en, a NOR of pd and en} 1080 -20 0 0 0.15 0.15 {layer=13}
N 1260 -200 1260 -150 {lab=vdd}
N 1260 -90 1260 90 {lab=preb}
N 1260 150 1260 300 {lab=vss}
N 1220 -120 1200 -120 {lab=pre}
N 1200 -120 1200 120 {lab=pre}
N 1200 120 1220 120 {lab=pre}
N 1160 100 1200 100 {lab=pre}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -120 0 0 {name=M37 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -120 0 1 {name=l73 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 120 0 0 {name=M38 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 120 0 1 {name=l74 lab=vss}
C {lab_wire.sym} 1260 0 0 1 {name=l75 lab=preb}
T {M37, M38 1/0.5: preb} 1280 180 0 0 0.15 0.15 {layer=13}
N 1360 -200 1360 -170 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -140 0 0 {name=M30 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -140 0 0 {name=l76 lab=preb}
C {lab_pin.sym} 1360 -140 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1360 -110 0 1 {name=l78 lab=in}
T {M30 1/0.5: out1 at vdd, M6 off, until en} 1300 -260 0 0 0.15 0.15 {layer=13}
N 1480 -200 1480 -150 {lab=vdd}
N 1480 -90 1480 60 {lab=rep}
N 1440 -120 1420 -120 {lab=rep}
N 1420 -120 1420 -50 {lab=rep}
N 1420 -50 1480 -50 {lab=rep}
N 1480 120 1480 180 {lab=rs2}
N 1480 240 1480 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -120 0 0 {name=M31 L=0.25 W=40 nf=4 mult=1 ad=5.8 as=7.25 pd=41.16 ps=51.45 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -120 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 90 0 0 {name=M43 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 90 0 0 {name=l80 lab=pre}
C {lab_pin.sym} 1480 90 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 210 0 0 {name=M32 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 210 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 1480 210 0 1 {name=l83 lab=vss}
C {lab_wire.sym} 1480 0 0 1 {name=l84 lab=rep}
C {lab_wire.sym} 1480 150 0 1 {name=l85 lab=rs2}
T {M31 40/0.25: M6 at its current density, so rep sits
at out1's working level in either mode;
M32 8/2: 20 uA from vbn at the density of M7;
M43 4/0.5: the replica runs only while pre is high} 1500 -280 0 0 0.15 0.15 {layer=13}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -60 0 0 {name=M39 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -90 0 1 {name=l86 lab=mid}
C {lab_pin.sym} 1620 -30 0 1 {name=l87 lab=rep}
C {lab_pin.sym} 1580 -60 0 0 {name=l88 lab=pre}
C {lab_pin.sym} 1620 -60 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -60 0 0 {name=M40 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -90 0 1 {name=l90 lab=mid}
C {lab_pin.sym} 1720 -30 0 1 {name=l91 lab=rep}
C {lab_pin.sym} 1680 -60 0 0 {name=l92 lab=preb}
C {lab_pin.sym} 1720 -60 0 1 {name=l93 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 120 0 0 {name=M41 L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=l94 lab=out}
C {lab_pin.sym} 1620 150 0 1 {name=l95 lab=cm}
C {lab_pin.sym} 1580 120 0 0 {name=l96 lab=pre}
C {lab_pin.sym} 1620 120 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 120 0 0 {name=M42 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 90 0 1 {name=l98 lab=out}
C {lab_pin.sym} 1720 150 0 1 {name=l99 lab=cm}
C {lab_pin.sym} 1680 120 0 0 {name=l100 lab=preb}
C {lab_pin.sym} 1720 120 0 1 {name=l101 lab=vdd}
T {M39 lvt 4/0.5, M40 lvt 8/0.5: Cc's plate to rep while pre is high;
M41 lvt 10/0.5, M42 lvt 20/0.5: out to cm meanwhile, so Cc
takes its charge from cm, not from the load} 1560 200 0 0 0.15 0.15 {layer=13}
C {iopin.sym} -120 80 0 1 {name=p10 lab=cm}
