v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {towgain_fbnet} -200 -200 0 0 0.5 0.5 {}
T {inverting gain-of-4 network: Rin one unit, Rf four units in series, all of one geometry} -200 -160 0 0 0.25 0.25 {}
N -200 -60 400 -60 {lab=vss}
N -100 -60 -100 -20 {lab=vss}
N 70 -60 70 -20 {lab=vss}
N 170 -60 170 -20 {lab=vss}
N 270 -60 270 -20 {lab=vss}
N 370 -60 370 -20 {lab=vss}
N -200 0 -130 0 {lab=in}
N -70 0 40 0 {lab=sum}
N -20 0 -20 80 {lab=sum}
N 100 0 140 0 {lab=f1}
N 200 0 240 0 {lab=f2}
N 300 0 340 0 {lab=f3}
N 400 0 480 0 {lab=out}
C {iopin.sym} -200 -60 0 1 {name=p4 lab=vss}
C {iopin.sym} -200 0 0 1 {name=p1 lab=in}
C {iopin.sym} -20 80 1 0 {name=p2 lab=sum}
C {iopin.sym} 480 0 0 0 {name=p3 lab=out}
C {sky130_fd_pr/res_high_po.sym} -100 0 3 1 {name=R1 W=1.41 L=107.63 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 70 0 3 1 {name=R2 W=1.41 L=107.63 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 170 0 3 1 {name=R3 W=1.41 L=107.63 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 270 0 3 1 {name=R4 W=1.41 L=107.63 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 370 0 3 1 {name=R5 W=1.41 L=107.63 model=res_high_po spiceprefix=X mult=1}
T {Rin: one unit, 1.41/107.63, 25 kOhm} -130 30 0 0 0.15 0.15 {layer=13}
T {Rf: units 1 to 4 of the same geometry, so the ratio holds over corners} 40 30 0 0 0.15 0.15 {layer=13}
C {lab_wire.sym} 120 0 0 0 {name=l1 lab=f1}
C {lab_wire.sym} 220 0 0 0 {name=l2 lab=f2}
C {lab_wire.sym} 320 0 0 0 {name=l3 lab=f3}
