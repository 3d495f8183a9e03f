v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=inout}
B 5 -42.5 -62.5 -37.5 -57.5 {name=sum dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 -100 0 -80 0 {}
L 4 -40 -60 -40 -40 {}
L 4 80 0 100 0 {}
L 4 0 40 0 60 {}
T {in} -75 -6 0 0 0.12 0.12 {}
T {sum} -50 -35 0 0 0.12 0.12 {}
T {out} 75 -6 0 1 0.12 0.12 {}
T {vss} -10 25 0 0 0.12 0.12 {}
T {@symname} -50 10 0 0 0.2 0.2 {}
T {@name} 85 -65 0 0 0.2 0.2 {}
