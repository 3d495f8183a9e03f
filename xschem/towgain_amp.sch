v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -340 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -340 60 0 0 {name=p3 lab=ibias}
C {iopin.sym} -340 90 0 0 {name=p4 lab=inp}
C {iopin.sym} -340 120 0 0 {name=p5 lab=inn}
C {iopin.sym} -340 150 0 0 {name=p6 lab=out}
C {towgain_bias.sym} 140 0 0 0 {name=xbias}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -10 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 10 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 260 -30 0 1 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 -10 0 1 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 10 0 1 {name=l6 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 260 30 0 1 {name=l7 sig_type=std_logic lab=vcp}
C {towgain_fc.sym} 660 0 0 0 {name=xfc}
C {lab_pin.sym} 540 -90 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -70 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -50 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 780 -90 0 1 {name=l12 sig_type=std_logic lab=out1}
C {lab_pin.sym} 540 -10 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 10 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 30 0 0 {name=l15 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 540 50 0 0 {name=l16 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 540 70 0 0 {name=l17 sig_type=std_logic lab=gp}
C {lab_pin.sym} 540 90 0 0 {name=l18 sig_type=std_logic lab=gn}
C {lab_pin.sym} 780 -70 0 1 {name=l19 sig_type=std_logic lab=sp_l}
C {lab_pin.sym} 780 -50 0 1 {name=l20 sig_type=std_logic lab=sp_r}
C {lab_pin.sym} 780 -30 0 1 {name=l21 sig_type=std_logic lab=sn_l}
C {lab_pin.sym} 780 -10 0 1 {name=l22 sig_type=std_logic lab=sn_r}
C {towgain_boost_p.sym} 1180 0 0 0 {name=xbp}
C {lab_pin.sym} 1060 -70 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -50 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -30 0 0 {name=l25 sig_type=std_logic lab=sp_l}
C {lab_pin.sym} 1060 -10 0 0 {name=l26 sig_type=std_logic lab=sp_r}
C {lab_pin.sym} 1300 -70 0 1 {name=l27 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1060 10 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 30 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 50 0 0 {name=l30 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1060 70 0 0 {name=l31 sig_type=std_logic lab=vcp}
C {towgain_boost_n.sym} 1700 0 0 0 {name=xbn}
C {lab_pin.sym} 1580 -70 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -50 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -30 0 0 {name=l34 sig_type=std_logic lab=sn_l}
C {lab_pin.sym} 1580 -10 0 0 {name=l35 sig_type=std_logic lab=sn_r}
C {lab_pin.sym} 1820 -70 0 1 {name=l36 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1580 10 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 30 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 50 0 0 {name=l39 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1580 70 0 0 {name=l40 sig_type=std_logic lab=vcp}
C {towgain_out.sym} 140 360 0 0 {name=xout}
C {lab_pin.sym} 20 330 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 350 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 370 0 0 {name=l43 sig_type=std_logic lab=out1}
C {lab_pin.sym} 260 330 0 1 {name=l44 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 390 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {capa.sym} 520 360 0 0 {name=C1 m=1 value=30f}
C {lab_pin.sym} 520 330 0 1 {name=l46 sig_type=std_logic lab=out1}
C {lab_pin.sym} 520 390 0 1 {name=l47 sig_type=std_logic lab=vss}
T {out1 to M6 and Cc, 150 um of metal 2} 500 410 0 0 0.15 0.15 {layer=13}
C {capa.sym} 1040 360 0 0 {name=C2 m=1 value=8f}
C {lab_pin.sym} 1040 330 0 1 {name=l48 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1040 390 0 1 {name=l49 sig_type=std_logic lab=vss}
T {gp, 40 um from boost_p to the cascode gates} 1020 410 0 0 0.15 0.15 {layer=13}
C {capa.sym} 1560 360 0 0 {name=C3 m=1 value=8f}
C {lab_pin.sym} 1560 330 0 1 {name=l50 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1560 390 0 1 {name=l51 sig_type=std_logic lab=vss}
T {gn, 40 um from boost_n to the cascode gates} 1540 410 0 0 0.15 0.15 {layer=13}
C {capa.sym} 0 720 0 0 {name=C4 m=1 value=6f}
C {lab_pin.sym} 0 690 0 1 {name=l52 sig_type=std_logic lab=sp_l}
C {lab_pin.sym} 0 750 0 1 {name=l53 sig_type=std_logic lab=vss}
T {sp_l to the boost_p ref gate} -20 770 0 0 0.15 0.15 {layer=13}
C {capa.sym} 520 720 0 0 {name=C5 m=1 value=6f}
C {lab_pin.sym} 520 690 0 1 {name=l54 sig_type=std_logic lab=sp_r}
C {lab_pin.sym} 520 750 0 1 {name=l55 sig_type=std_logic lab=vss}
T {sp_r to the boost_p reg gate} 500 770 0 0 0.15 0.15 {layer=13}
C {capa.sym} 1040 720 0 0 {name=C6 m=1 value=6f}
C {lab_pin.sym} 1040 690 0 1 {name=l56 sig_type=std_logic lab=sn_l}
C {lab_pin.sym} 1040 750 0 1 {name=l57 sig_type=std_logic lab=vss}
T {sn_l to the boost_n ref gate} 1020 770 0 0 0.15 0.15 {layer=13}
C {capa.sym} 1560 720 0 0 {name=C7 m=1 value=6f}
C {lab_pin.sym} 1560 690 0 1 {name=l58 sig_type=std_logic lab=sn_r}
C {lab_pin.sym} 1560 750 0 1 {name=l59 sig_type=std_logic lab=vss}
T {sn_r to the boost_n reg gate} 1540 770 0 0 0.15 0.15 {layer=13}
C {capa.sym} 0 1080 0 0 {name=C8 m=1 value=40f}
C {lab_pin.sym} 0 1050 0 1 {name=l60 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 1110 0 1 {name=l61 sig_type=std_logic lab=vss}
T {vbn to every block, 200 um} -20 1130 0 0 0.15 0.15 {layer=13}
C {capa.sym} 520 1080 0 0 {name=C9 m=1 value=30f}
C {lab_pin.sym} 520 1050 0 1 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 1110 0 1 {name=l63 sig_type=std_logic lab=vss}
T {vbp to fc, boost_p and boost_n} 500 1130 0 0 0.15 0.15 {layer=13}
C {capa.sym} 1040 1080 0 0 {name=C10 m=1 value=30f}
C {lab_pin.sym} 1040 1050 0 1 {name=l64 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1040 1110 0 1 {name=l65 sig_type=std_logic lab=vss}
T {vcn to fc, boost_p and boost_n} 1020 1130 0 0 0.15 0.15 {layer=13}
C {capa.sym} 1560 1080 0 0 {name=C11 m=1 value=30f}
C {lab_pin.sym} 1560 1050 0 1 {name=l66 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1560 1110 0 1 {name=l67 sig_type=std_logic lab=vss}
T {vcp to fc, boost_p and boost_n} 1540 1130 0 0 0.15 0.15 {layer=13}
C {capa.sym} 0 1440 0 0 {name=C12 m=1 value=50f}
C {lab_pin.sym} 0 1410 0 1 {name=l68 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 1470 0 1 {name=l69 sig_type=std_logic lab=vss}
T {out to the pin, wide metal for 200 uA} -20 1490 0 0 0.15 0.15 {layer=13}
T {towgain_amp} -380 -220 0 0 0.5 0.5 {}
T {gain-boosted two-stage amplifier} -380 -180 0 0 0.3 0.3 {}
T {Generated by xschem/draw.py from its device table. Edit the table, not this sheet.} -380 -150 0 0 0.2 0.2 {layer=8}
