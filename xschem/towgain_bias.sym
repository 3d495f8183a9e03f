v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 -100 50 100 50 {}
L 4 -100 -50 -100 50 {}
L 4 100 -50 100 50 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vdd dir=inout}
L 4 -120 -30 -100 -30 {}
T {vdd} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vss dir=inout}
L 4 -120 -10 -100 -10 {}
T {vss} -95 -16 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=ibias dir=inout}
L 4 -120 10 -100 10 {}
T {ibias} -95 4 0 0 0.15 0.15 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vbn dir=inout}
L 4 120 -30 100 -30 {}
T {vbn} 95 -36 0 1 0.15 0.15 {}
B 5 117.5 -12.5 122.5 -7.5 {name=vbp dir=inout}
L 4 120 -10 100 -10 {}
T {vbp} 95 -16 0 1 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=vcn dir=inout}
L 4 120 10 100 10 {}
T {vcn} 95 4 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=vcp dir=inout}
L 4 120 30 100 30 {}
T {vcp} 95 24 0 1 0.15 0.15 {}
T {@symname} -60 55 0 0 0.2 0.2 {}
T {@name} -60 -75 0 0 0.2 0.2 {}
