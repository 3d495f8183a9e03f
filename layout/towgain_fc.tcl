# ----------------------------------------------------------------------------
# towgain_fc.tcl    gain-boosted folded-cascode first stage
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

drc off
load towgain_fc -force

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Metal1 covers only the part of each source or drain strip that reaches its
# buses (viasrc, viadrn), which keeps the fold and mirror nodes light.

# PMOS sources ABBAABBAAB between dummies, cascodes
device source_dummy_left   pfet_01v8      1.820 44.600  w 10  l 2   nf 1  topc 0 botc 1 viagate 100
device source_row          pfet_01v8      4.670 44.600  w 10  l 2   nf 10 topc 0 botc 1 viadrn +25 viagate 100
device source_dummy_right  pfet_01v8     28.130 44.600  w 10  l 2   nf 1  topc 0 botc 1 viagate 100
device M5                  pfet_01v8_lvt 31.820 44.600  w 5   l 0.5 nf 6  topc 0 botc 1 viasrc +50 viadrn -30 viagate 100
device M6                  pfet_01v8_lvt 38.320 44.600  w 5   l 0.5 nf 6  topc 0 botc 1 viasrc +50 viadrn -30 viagate 100

# NMOS cascodes
device M7                  nfet_01v8     34.000 37.800  w 6   l 0.5 nf 1  topc 1 botc 0 viagate 100
device M8                  nfet_01v8     40.500 37.800  w 6   l 0.5 nf 1  topc 1 botc 0 viagate 100

# mirror ABBAABBA between dummies
device mirror_dummy_left   nfet_01v8      1.845 30.280  w 6   l 4   nf 1  topc 1 botc 0 viagate 100
device mirror_row          nfet_01v8      6.695 30.280  w 6   l 4   nf 8  topc 1 botc 0 viadrn 40 viagate 100
device mirror_dummy_right  nfet_01v8     41.575 30.280  w 6   l 4   nf 1  topc 1 botc 0 viagate 100

# input pair, ABBAABBAABBA over BAABBAABBAAB, gates facing the middle
device pair_dummy_ul       nfet_01v8      7.265 18.800  w 10  l 2   nf 1  topc 0 botc 1 viagate 100
device pair_upper          nfet_01v8     10.115 18.800  w 10  l 2   nf 12 topc 0 botc 1 viadrn 25 viasrc 60 viagate 100
device pair_dummy_ur       nfet_01v8     38.155 18.800  w 10  l 2   nf 1  topc 0 botc 1 viagate 100
device pair_dummy_ll       nfet_01v8      7.265  6.250  w 10  l 2   nf 1  topc 1 botc 0 viagate 100
device pair_lower          nfet_01v8     10.115  6.250  w 10  l 2   nf 12 topc 1 botc 0 viadrn 25 viasrc 60 viagate 100
device pair_dummy_lr       nfet_01v8     38.155  6.250  w 10  l 2   nf 1  topc 1 botc 0 viagate 100

# tail
device M0                  nfet_01v8     19.275  1.000  w 3.8 l 2   nf 4  topc 1 botc 0 viagate 100

# ----------------------------------------------------------------------------
# Wells, taps and rails
# ----------------------------------------------------------------------------

select top cell
rect nwell    0.000 44.600 48.000 56.600

# vdd strap over the n-tap row, vss strap over the p-tap row
rect metal1   0.000 55.400 48.000 56.400
tap  nsd nsc  0.500 55.695 47.500 56.105
rect metal1   0.000  0.000 48.000  0.800
tap  psd psc  0.500  0.195 47.500  0.605

# vss rails up the sides, p-tap rows under the mirror and the NMOS cascodes
rect metal1   0.000  0.000  0.800 37.610
rect metal1  47.200  0.000 48.000 37.610
tap  psd psc  0.500 29.600 47.500 30.010
tap  psd psc  0.500 37.200 47.500 37.610

# guard ring of the pair, closed at the top by the mirror's tap row
tap  psd psc  6.500  5.600 41.500  6.010
tap  psd psc  6.500  5.600  6.910 30.010
tap  psd psc 41.090  5.600 41.500 30.010

# source and dummy strips onto the rails
foreach x { 2.145  4.435 28.455 30.745}        {strip $x 55.000 55.500}
foreach x { 7.285 11.865 16.445 21.025 25.605} {strip $x 55.000 55.500}
foreach x { 1.990  6.280 41.720 46.010}        {strip $x 29.900 30.500}
foreach x {11.130 19.710 28.290 36.870}        {strip $x 29.900 30.500}
foreach x { 7.410  9.700 38.300 40.590}        {strip $x 29.100 29.700}
foreach x { 7.410  9.700 38.300 40.590}        {strip $x  5.900  6.500}
foreach x {19.420 24.000 28.580}               {strip $x  0.700  1.200}

# dummy gates onto their outer strips
rect metal1   2.030 44.665  2.700 45.300
rect metal1  30.200 44.665 30.860 45.300
rect metal1   1.875 36.200  2.500 36.800
rect metal1  45.500 36.200 46.125 36.800
rect metal1   7.295 18.850  7.900 19.400
rect metal1  40.100 18.850 40.705 19.400
rect metal1   7.295 16.200  7.900 16.770
rect metal1  40.100 16.200 40.705 16.770

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

# vbp, vcp, and gp out to the edge
rect metal1   5.160 44.565 27.730 44.895
rect metal1  32.310 44.665 36.720 44.895
rect metal1  38.810 44.665 48.000 44.895

# gn out to the edge, vcn
rect metal1  40.810 44.090 48.000 44.320
rect metal1  34.310 44.090 34.770 44.320

# dl over the mirror, vbn over the tail
rect metal1   7.005 36.570 40.995 36.900
rect metal1  19.585  5.090 28.415  5.420

# pair pads joined in groups of one net
foreach {x1 x2} {12.715 16.965  17.295 21.545  21.875 26.125  26.455 30.705  31.035 35.285} {
    rect metal1 $x1 18.850 $x2 19.080
    rect metal1 $x1 16.540 $x2 16.770
}

# inn above inp between the rows
rect metal2   0.000 18.000 37.300 18.400
rect metal2  10.700 17.200 48.000 17.600

# pair gate stubs: row, x, net
foreach {row x net} {
    upper 10.955 inn    lower 11.855 inp
    upper 14.390 inp    lower 15.290 inn
    upper 18.970 inn    lower 19.870 inp
    upper 23.550 inp    lower 24.450 inn
    upper 28.130 inn    lower 29.030 inp
    upper 32.710 inp    lower 33.610 inn
    upper 36.145 inn    lower 37.045 inp
} {
    set y [expr {$net eq "inn" ? 18.2 : 17.4}]
    if {$row eq "upper"} {
        rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] 19.080
    } else {
        rect metal1 [expr {$x - 0.15}] 16.540 [expr {$x + 0.15}] $y
    }
    via1 $x $y
}

# bias gates out to the left edge
via1          5.600 44.730
rect metal2   0.000 44.600  5.780 44.860
via1         20.000  5.255
rect metal2   0.000  5.125 20.180  5.385

# ----------------------------------------------------------------------------
# Pair drains and tail
# ----------------------------------------------------------------------------

# buses over each row
array set bus {
    upper,sp_l  25.02   upper,sp_r  23.47   upper,tail  21.82
    lower,sp_l  12.15   lower,sp_r  10.60   lower,tail  13.80
}
foreach name [array names bus] {
    rect metal2 10.000 [expr {$bus($name) - 0.2}] 38.000 [expr {$bus($name) + 0.2}]
}

proc strap {row net x} {
    via1 $x $::bus($row,$net)
}

# drain straps of the pair, one finger strip a line
strap upper sp_l 10.26
strap upper sp_r 14.84
strap upper sp_l 19.42
strap upper sp_r 24.00
strap upper sp_l 28.58
strap upper sp_r 33.16
strap upper sp_l 37.74
strap lower sp_r 10.26
strap lower sp_l 14.84
strap lower sp_r 19.42
strap lower sp_l 24.00
strap lower sp_r 28.58
strap lower sp_l 33.16
strap lower sp_r 37.74

# shared sources
foreach x {12.55 17.13 21.71 26.29 30.87 35.45} {
    strap upper tail $x
    strap lower tail $x
}

# tail drains, then the trunk up through both rows
rect metal2  21.500  2.750 26.500  3.250
via1         21.710  3.000
via1         26.290  3.000
rect metal3  23.800  2.750 24.200 22.070
via2         24.000  3.000
via2         24.000 13.800
via2         24.000 21.820

# ----------------------------------------------------------------------------
# Fold nodes and PMOS side
# ----------------------------------------------------------------------------

# sp buses over the sources and both cascodes, drain buses over each cascode
rect metal2   4.700 45.800 43.700 46.200
rect metal2   4.700 47.200 43.700 47.600
rect metal2  31.950 49.000 37.080 49.400
rect metal2  38.450 49.000 43.580 49.400

# sources M3 and M4
foreach x { 4.995 14.155 23.315} {via1 $x 46.0}
foreach x { 9.575 18.735 27.895} {via1 $x 47.4}

# cascodes M5 and M6
foreach x {32.935 34.515 36.095}        {via1 $x 46.0}
foreach x {32.145 33.725 35.305 36.885} {via1 $x 49.2}
foreach x {39.435 41.015 42.595}        {via1 $x 47.4}
foreach x {38.645 40.225 41.805 43.385} {via1 $x 49.2}

# sp trunks, the same length on both sides
rect metal3  21.800 10.400 22.200 47.650
rect metal3  25.800 10.400 26.200 47.650
via2         22.000 12.150
via2         22.000 25.020
via2         22.000 46.000
via2         26.000 10.600
via2         26.000 23.470
via2         26.000 47.400

# ----------------------------------------------------------------------------
# Cascode drains and mirror nodes
# ----------------------------------------------------------------------------

# sn buses over the mirror
rect metal2   6.500 32.400 42.600 32.800
rect metal2   6.500 34.000 42.600 34.400
foreach x { 6.84 24.00 41.16} {via1 $x 32.6}
foreach x {15.42 32.58}       {via1 $x 34.2}

# stubs from the NMOS cascodes
rect metal2  33.000 40.870 34.330 41.130
rect metal2  34.750 39.370 36.000 39.630
rect metal2  39.500 40.870 40.830 41.130
rect metal2  41.250 39.370 42.500 39.630
via1         34.145 41.000
via1         34.935 39.500
via1         40.645 41.000
via1         41.435 39.500

# dl from M5 and M7 down to the mirror gates
rect metal3  33.000 36.540 33.400 49.390
via2         33.200 49.200
via2         33.200 41.000
via2         33.200 36.735
via1         33.200 36.735

# out1 from M6 to M8
rect metal3  39.500 40.810 39.900 49.390
via2         39.700 49.200
via2         39.700 41.000

# sn trunks
rect metal3  35.600 32.400 36.000 39.690
rect metal3  42.100 32.400 42.500 39.690
via2         35.800 39.500
via2         35.800 32.600
via2         42.300 39.500
via2         42.300 34.200

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vdd   metal1   0.000 55.400  1.000 56.400
pin vss   metal1   0.000  0.000  1.000  0.800
pin inp   metal2  47.500 17.200 48.000 17.600
pin inn   metal2   0.000 18.000  0.500 18.400
pin out1  metal3  39.500 48.000 39.900 49.000
pin vbn   metal2   0.000  5.125  0.500  5.385
pin vbp   metal2   0.000 44.600  0.500 44.860
pin vcp   metal1  32.310 44.665 33.000 44.895
pin vcn   metal1  34.310 44.090 34.770 44.320
pin gp    metal1  47.500 44.665 48.000 44.895
pin gn    metal1  47.500 44.090 48.000 44.320
pin sp_l  metal3  21.800 40.000 22.200 41.000
pin sp_r  metal3  25.800 40.000 26.200 41.000
pin sn_l  metal3  35.600 37.000 36.000 38.000
pin sn_r  metal3  42.100 37.000 42.500 38.000

save towgain_fc
gds write towgain_fc
quit -noprompt
