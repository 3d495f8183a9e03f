v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=vdd dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inp dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inn dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=out1 dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=vbn dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=vbp dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=vcp dir=inout}
B 5 -142.5 77.5 -137.5 82.5 {name=vcn dir=inout}
B 5 57.5 -122.5 62.5 -117.5 {name=gp dir=inout}
B 5 57.5 117.5 62.5 122.5 {name=gn dir=inout}
B 5 -22.5 -122.5 -17.5 -117.5 {name=sp_l dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=sp_r dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=sn_l dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=sn_r dir=inout}
L 4 -80 -120 -80 -100 {}
L 4 -80 100 -80 120 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 120 0 140 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 60 -120 60 -100 {}
L 4 60 100 60 120 {}
L 4 -20 -120 -20 -100 {}
L 4 20 -120 20 -100 {}
L 4 -20 100 -20 120 {}
L 4 20 100 20 120 {}
T {vdd} -90 -95 0 0 0.12 0.12 {}
T {vss} -90 85 0 0 0.12 0.12 {}
T {inp} -115 -66 0 0 0.12 0.12 {}
T {inn} -115 -26 0 0 0.12 0.12 {}
T {out1} 115 -6 0 1 0.12 0.12 {}
T {vbn} -115 14 0 0 0.12 0.12 {}
T {vbp} -115 34 0 0 0.12 0.12 {}
T {vcp} -115 54 0 0 0.12 0.12 {}
T {vcn} -115 74 0 0 0.12 0.12 {}
T {gp} 52 -95 0 0 0.12 0.12 {}
T {gn} 52 85 0 0 0.12 0.12 {}
T {sp_l} -32 -95 0 0 0.12 0.12 {}
T {sp_r} 8 -95 0 0 0.12 0.12 {}
T {sn_l} -32 85 0 0 0.12 0.12 {}
T {sn_r} 8 85 0 0 0.12 0.12 {}
T {@symname} -60 -20 0 0 0.2 0.2 {}
T {@name} 125 -125 0 0 0.2 0.2 {}
