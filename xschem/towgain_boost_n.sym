v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 100 -90 100 90 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vdd dir=inout}
L 4 -120 -70 -100 -70 {}
T {vdd} -95 -76 0 0 0.15 0.15 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vss dir=inout}
L 4 -120 -50 -100 -50 {}
T {vss} -95 -56 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=ref dir=inout}
L 4 -120 -30 -100 -30 {}
T {ref} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=reg dir=inout}
L 4 -120 -10 -100 -10 {}
T {reg} -95 -16 0 0 0.15 0.15 {}
B 5 117.5 -72.5 122.5 -67.5 {name=out dir=inout}
L 4 120 -70 100 -70 {}
T {out} 95 -76 0 1 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vbn dir=inout}
L 4 -120 10 -100 10 {}
T {vbn} -95 4 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vbp dir=inout}
L 4 -120 30 -100 30 {}
T {vbp} -95 24 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vcn dir=inout}
L 4 -120 50 -100 50 {}
T {vcn} -95 44 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=vcp dir=inout}
L 4 -120 70 -100 70 {}
T {vcp} -95 64 0 0 0.15 0.15 {}
T {@symname} -60 95 0 0 0.2 0.2 {}
T {@name} -60 -115 0 0 0.2 0.2 {}
