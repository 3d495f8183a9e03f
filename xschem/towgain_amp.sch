v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {towgain_amp} -760 -520 0 0 0.5 0.5 {}
T {gain-boosted two-stage amplifier: bias, first stage with its two auxiliary amplifiers, second stage} -760 -480 0 0 0.25 0.25 {}
T {C1 to C14 are the loads of the wires between blocks, each at least the wiring that the macro's
extraction gives its net outside the leaves (records/wire_loads.txt). The LVS netlist leaves them out.} -760 -450 0 0 0.2 0.2 {}
N -760 0 -600 0 {lab=ibias}
N -300 -60 -140 -60 {lab=inp}
N -300 -20 -140 -20 {lab=inn}
N -20 -220 -20 -120 {lab=sp_l}
N 20 -220 20 -120 {lab=sp_r}
N 60 -220 60 -120 {lab=gp}
N -20 120 -20 220 {lab=sn_l}
N 20 120 20 220 {lab=sn_r}
N 60 120 60 220 {lab=gn}
N -20 -190 -100 -190 {lab=sp_l}
N 20 -200 160 -200 {lab=sp_r}
N 60 -170 120 -170 {lab=gp}
N -20 190 -100 190 {lab=sn_l}
N 20 200 160 200 {lab=sn_r}
N 60 170 120 170 {lab=gn}
N 140 0 220 0 {lab=out1}
N 220 0 220 -20 {lab=out1}
N 220 -20 300 -20 {lab=out1}
N 220 0 220 30 {lab=out1}
N 500 0 580 0 {lab=out}
N 580 0 640 0 {lab=out}
N 580 0 580 30 {lab=out}
N -760 40 -600 40 {lab=pd}
N -760 80 -620 80 {lab=lp}
N -620 80 -620 60 {lab=lp}
N -620 60 -600 60 {lab=lp}
C {iopin.sym} -760 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -760 -360 0 1 {name=p2 lab=vss}
C {iopin.sym} -760 0 0 1 {name=p3 lab=ibias}
C {iopin.sym} -300 -60 0 1 {name=p4 lab=inp}
C {iopin.sym} -300 -20 0 1 {name=p5 lab=inn}
C {iopin.sym} 640 0 0 0 {name=p6 lab=out}
C {towgain_bias.sym} -500 0 0 0 {name=xbias}
C {lab_pin.sym} -500 -100 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -500 100 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -400 -40 0 1 {name=l3 lab=vbn}
C {lab_pin.sym} -400 -60 0 1 {name=l56 lab=vbo}
C {lab_pin.sym} -400 -20 0 1 {name=l4 lab=vbp}
C {lab_pin.sym} -400 20 0 1 {name=l5 lab=vcn}
C {lab_pin.sym} -400 40 0 1 {name=l6 lab=vcp}
C {towgain_fc.sym} 0 0 0 0 {name=xfc}
C {lab_pin.sym} -80 -120 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -80 120 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -140 20 0 0 {name=l9 lab=vbo}
C {lab_pin.sym} -140 40 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} -140 60 0 0 {name=l11 lab=vcp}
C {lab_pin.sym} -140 80 0 0 {name=l12 lab=vcn}
C {towgain_boost_p.sym} 0 -300 0 0 {name=xbp}
C {lab_pin.sym} -60 -380 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -60 -220 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -120 -330 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} -120 -310 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} -120 -290 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} -120 -270 0 0 {name=l18 lab=vcp}
C {towgain_boost_n.sym} 0 300 0 0 {name=xbn}
C {lab_pin.sym} -60 220 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -60 380 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -120 270 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} -120 290 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} -120 310 0 0 {name=l23 lab=vcn}
C {lab_pin.sym} -120 330 0 0 {name=l24 lab=vcp}
C {towgain_out.sym} 400 0 0 0 {name=xout}
C {lab_pin.sym} 400 -80 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 400 100 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 440 100 0 1 {name=l61 lab=inp}
C {lab_pin.sym} 300 40 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 300 60 0 0 {name=l59 lab=vbo}
C {capa.sym} 220 60 0 0 {name=C1 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} 220 90 0 0 {name=l28 lab=vss}
T {C1: out1 to M6 and Cc, 150 um of metal 2} 240 50 0 0 0.15 0.15 {layer=13}
C {capa.sym} 120 -140 0 0 {name=C2 m=1 value=8f lvs_ignore=open}
C {lab_pin.sym} 120 -110 0 0 {name=l29 lab=vss}
C {capa.sym} 120 140 2 0 {name=C3 m=1 value=8f lvs_ignore=open}
C {lab_pin.sym} 120 110 0 0 {name=l30 lab=vss}
T {C2, C3: gp and gn, 40 um from each auxiliary amplifier to the cascode gates} 200 -260 0 0 0.15 0.15 {layer=13}
C {capa.sym} -100 -160 0 0 {name=C4 m=1 value=6f lvs_ignore=open}
C {lab_pin.sym} -100 -130 0 0 {name=l31 lab=vss}
C {capa.sym} 160 -170 0 0 {name=C5 m=1 value=6f lvs_ignore=open}
C {lab_pin.sym} 160 -140 0 0 {name=l32 lab=vss}
C {capa.sym} -100 160 2 0 {name=C6 m=1 value=6f lvs_ignore=open}
C {lab_pin.sym} -100 130 0 0 {name=l33 lab=vss}
C {capa.sym} 160 170 2 0 {name=C7 m=1 value=6f lvs_ignore=open}
C {lab_pin.sym} 160 140 0 0 {name=l34 lab=vss}
T {C4 to C7: cascode sources to the auxiliary input gates} 200 -240 0 0 0.15 0.15 {layer=13}
C {capa.sym} -640 240 0 0 {name=C8 m=1 value=40f lvs_ignore=open}
C {lab_pin.sym} -640 210 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} -640 270 0 0 {name=l36 lab=vss}
C {capa.sym} -560 240 0 0 {name=C9 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} -560 210 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} -560 270 0 0 {name=l38 lab=vss}
C {capa.sym} -480 240 0 0 {name=C10 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} -480 210 0 0 {name=l39 lab=vcn}
C {lab_pin.sym} -480 270 0 0 {name=l40 lab=vss}
C {capa.sym} -400 240 0 0 {name=C11 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} -400 210 0 0 {name=l41 lab=vcp}
C {lab_pin.sym} -400 270 0 0 {name=l42 lab=vss}
C {capa.sym} -320 240 0 0 {name=C13 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} -320 210 0 0 {name=l57 lab=vbo}
C {lab_pin.sym} -320 270 0 0 {name=l58 lab=vss}
T {C8 to C13: bias rails to every block,
vbn 200 um, the others 150 um} -660 300 0 0 0.15 0.15 {layer=13}
C {capa.sym} 580 60 0 0 {name=C12 m=1 value=50f lvs_ignore=open}
C {lab_pin.sym} 580 90 0 0 {name=l43 lab=vss}
T {C12: out to the pin and the network, wide metal for the output current} 600 50 0 0 0.15 0.15 {layer=13}
C {lab_wire.sym} -20 -150 0 0 {name=l44 lab=sp_l}
C {lab_wire.sym} 20 -150 0 0 {name=l45 lab=sp_r}
C {lab_wire.sym} 60 -140 0 0 {name=l46 lab=gp}
C {lab_wire.sym} -20 150 0 0 {name=l47 lab=sn_l}
C {lab_wire.sym} 20 150 0 0 {name=l48 lab=sn_r}
C {lab_wire.sym} 60 140 0 0 {name=l49 lab=gn}
C {lab_wire.sym} 180 0 0 0 {name=l50 lab=out1}
C {iopin.sym} -760 40 0 1 {name=p7 lab=pd}
C {iopin.sym} -760 80 0 1 {name=p8 lab=lp}
C {lab_pin.sym} 300 -40 0 0 {name=l60 lab=lp}
C {lab_pin.sym} -400 60 0 1 {name=l51 lab=pdb}
C {lab_pin.sym} 120 -330 0 1 {name=l52 lab=pdb}
C {lab_pin.sym} 120 270 0 1 {name=l53 lab=pd}
C {lab_pin.sym} 300 20 0 0 {name=l54 lab=pdb}
C {lab_pin.sym} 300 0 0 0 {name=l55 lab=pd}
T {pd to the bias cell, boost_n and towgain_out, pdb from the bias cell to boost_p and towgain_out,
lp to the bias cell and towgain_out, inp to towgain_out's cm for the wake-up precharge.
Both are static in either state, so they carry no wire load.} -760 130 0 0 0.2 0.2 {}
C {capa.sym} -220 -90 2 0 {name=C14 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} -220 -120 0 0 {name=l62 lab=vss}
T {C14: inp to towgain_out's cm across the macro} -300 -160 0 0 0.15 0.15 {layer=13}
