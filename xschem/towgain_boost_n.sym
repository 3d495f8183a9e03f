v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=vdd dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=vss dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=ref dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=reg dir=inout}
B 5 57.5 -82.5 62.5 -77.5 {name=out dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vbn dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vbp dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=vcn dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=vcp dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=pd dir=inout}
L 4 -60 -80 -60 -60 {}
L 4 -60 60 -60 80 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 60 -80 60 -60 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 100 -30 120 -30 {}
T {vdd} -70 -55 0 0 0.12 0.12 {}
T {vss} -70 45 0 0 0.12 0.12 {}
T {ref} -30 -55 0 0 0.12 0.12 {}
T {reg} 10 -55 0 0 0.12 0.12 {}
T {out} 50 -55 0 0 0.12 0.12 {}
T {vbn} -95 -36 0 0 0.12 0.12 {}
T {vbp} -95 -16 0 0 0.12 0.12 {}
T {vcn} -95 4 0 0 0.12 0.12 {}
T {vcp} -95 24 0 0 0.12 0.12 {}
T {pd} 95 -36 0 1 0.12 0.12 {}
T {@symname} -50 -20 0 0 0.2 0.2 {}
T {@name} 105 65 0 0 0.2 0.2 {}
