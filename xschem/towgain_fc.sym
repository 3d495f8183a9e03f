v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 -100 110 100 110 {}
L 4 -100 -110 -100 110 {}
L 4 100 -110 100 110 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=vdd dir=inout}
L 4 -120 -90 -100 -90 {}
T {vdd} -95 -96 0 0 0.15 0.15 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vss dir=inout}
L 4 -120 -70 -100 -70 {}
T {vss} -95 -76 0 0 0.15 0.15 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=inp dir=inout}
L 4 -120 -50 -100 -50 {}
T {inp} -95 -56 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=inn dir=inout}
L 4 -120 -30 -100 -30 {}
T {inn} -95 -36 0 0 0.15 0.15 {}
B 5 117.5 -92.5 122.5 -87.5 {name=out1 dir=inout}
L 4 120 -90 100 -90 {}
T {out1} 95 -96 0 1 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vbn dir=inout}
L 4 -120 -10 -100 -10 {}
T {vbn} -95 -16 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vbp dir=inout}
L 4 -120 10 -100 10 {}
T {vbp} -95 4 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vcp dir=inout}
L 4 -120 30 -100 30 {}
T {vcp} -95 24 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vcn dir=inout}
L 4 -120 50 -100 50 {}
T {vcn} -95 44 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=gp dir=inout}
L 4 -120 70 -100 70 {}
T {gp} -95 64 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=gn dir=inout}
L 4 -120 90 -100 90 {}
T {gn} -95 84 0 0 0.15 0.15 {}
B 5 117.5 -72.5 122.5 -67.5 {name=sp_l dir=inout}
L 4 120 -70 100 -70 {}
T {sp_l} 95 -76 0 1 0.15 0.15 {}
B 5 117.5 -52.5 122.5 -47.5 {name=sp_r dir=inout}
L 4 120 -50 100 -50 {}
T {sp_r} 95 -56 0 1 0.15 0.15 {}
B 5 117.5 -32.5 122.5 -27.5 {name=sn_l dir=inout}
L 4 120 -30 100 -30 {}
T {sn_l} 95 -36 0 1 0.15 0.15 {}
B 5 117.5 -12.5 122.5 -7.5 {name=sn_r dir=inout}
L 4 120 -10 100 -10 {}
T {sn_r} 95 -16 0 1 0.15 0.15 {}
T {@symname} -60 115 0 0 0.2 0.2 {}
T {@name} -60 -135 0 0 0.2 0.2 {}
