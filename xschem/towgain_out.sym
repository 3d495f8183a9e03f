v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 80 80 80 {}
L 4 -80 -60 -80 80 {}
L 4 80 -60 80 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=pdb dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=lp dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vbo dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=cm dir=inout}
L 4 0 -80 0 -60 {}
L 4 0 80 0 100 {}
L 4 40 80 40 100 {}
L 4 -100 -20 -80 -20 {}
L 4 80 0 100 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 20 -80 20 {}
L 4 -100 0 -80 0 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 60 -80 60 {}
T {vdd} -10 -55 0 0 0.12 0.12 {}
T {vss} -10 65 0 0 0.12 0.12 {}
T {cm} 30 65 0 0 0.12 0.12 {}
T {in} -75 -26 0 0 0.12 0.12 {}
T {out} 75 -6 0 1 0.12 0.12 {}
T {vbn} -75 34 0 0 0.12 0.12 {}
T {pdb} -75 14 0 0 0.12 0.12 {}
T {pd} -75 -6 0 0 0.12 0.12 {}
T {lp} -75 -46 0 0 0.12 0.12 {}
T {vbo} -75 54 0 0 0.12 0.12 {}
T {@symname} -50 0 0 0 0.2 0.2 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
