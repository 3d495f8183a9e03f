v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {towgain_g4} -100 -240 0 0 0.5 0.5 {}
T {inverting stage of gain 4: the amplifier with its res_high_po network} -100 -200 0 0 0.25 0.25 {}
N -100 -20 100 -20 {lab=vcm}
N -100 40 100 40 {lab=ibias}
N -100 200 100 200 {lab=in}
N 160 140 160 100 {lab=sum}
N 160 100 60 100 {lab=sum}
N 60 100 60 0 {lab=sum}
N 60 0 100 0 {lab=sum}
N 20 100 60 100 {lab=sum}
N 300 -10 360 -10 {lab=out}
N 360 -10 440 -10 {lab=out}
N 300 200 360 200 {lab=out}
N 360 200 360 -10 {lab=out}
C {iopin.sym} -100 -140 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 -100 0 1 {name=p2 lab=vss}
C {iopin.sym} -100 40 0 1 {name=p3 lab=ibias}
C {iopin.sym} -100 -20 0 1 {name=p4 lab=vcm}
C {iopin.sym} -100 200 0 1 {name=p5 lab=in}
C {iopin.sym} 440 -10 0 0 {name=p6 lab=out}
C {towgain_amp.sym} 200 0 0 0 {name=xamp}
C {lab_pin.sym} 200 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 200 80 0 0 {name=l2 lab=vss}
C {towgain_fbnet.sym} 200 200 0 0 {name=xnet}
C {lab_pin.sym} 200 260 0 0 {name=l3 lab=vss}
C {lab_wire.sym} 100 100 0 0 {name=l4 lab=sum}
C {iopin.sym} -100 80 0 1 {name=p7 lab=pd}
C {iopin.sym} -100 120 0 1 {name=p8 lab=lp}
C {lab_pin.sym} 100 -40 0 0 {name=l7 lab=lp}
C {lab_pin.sym} 100 20 0 0 {name=l5 lab=pd}
C {capa.sym} 20 130 0 0 {name=C1 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 20 160 0 0 {name=l6 lab=vss}
T {C1: sum, from the network's head to the pair's inn, at least
the macro's extracted wiring (records/wire_loads.txt)} -100 230 0 0 0.15 0.15 {layer=13}
