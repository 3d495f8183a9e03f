# ----------------------------------------------------------------------------
# towgain_fc.tcl    gain-boosted folded-cascode first stage
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

drc off
load towgain_fc -force

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Source and drain strips that carry a signal get no metal1 from the
# generator (viasrc 0, viadrn 0). Each takes one contact where it meets its
# bus, which keeps the fold and mirror nodes light.

# PMOS sources ABBAABBAAB.. between dummies
device source_dummy_left   pfet_01v8      1.500 44.300  w 10  l 2   nf 1  topc 0 botc 1 viagate 100
device source_row          pfet_01v8      4.350 44.300  w 10  l 2   nf 20 topc 0 botc 1 viadrn 0 viasrc -20 viagate 100
device source_dummy_right  pfet_01v8     50.710 44.300  w 10  l 2   nf 1  topc 0 botc 1 viagate 100

# PMOS cascodes in a tab of the n-well, NMOS cascodes beside them
device M5                  pfet_01v8_lvt 31.270 37.950  w 5   l 0.5 nf 11 topc 0 botc 1 viadrn 0 viasrc 0 viagate 100
device M6                  pfet_01v8_lvt 40.520 37.950  w 5   l 0.5 nf 11 topc 0 botc 1 viadrn 0 viasrc 0 viagate 100
device M7                  nfet_01v8     50.200 38.000  w 5.5 l 0.5 nf 2  topc 1 botc 0 viadrn 0 viasrc 0 viagate 100
device M8                  nfet_01v8     52.600 38.000  w 5.5 l 0.5 nf 2  topc 1 botc 0 viadrn 0 viasrc 0 viagate 100

# mirror, ABBAABBA over BAABBAAB between dummies, gates facing the middle
device mirror_dummy_ul     nfet_01v8      0.300 31.050  w 5.5 l 5   nf 1  topc 0 botc 1 viagate 100
device mirror_upper        nfet_01v8      6.150 31.050  w 5.5 l 5   nf 8  topc 0 botc 1 viadrn 0 viasrc -20 viagate 100
device mirror_dummy_ur     nfet_01v8     49.030 31.050  w 5.5 l 5   nf 1  topc 0 botc 1 viagate 100
device mirror_dummy_ll     nfet_01v8      0.300 24.750  w 5.5 l 5   nf 1  topc 1 botc 0 viagate 100
device mirror_lower        nfet_01v8      6.150 24.750  w 5.5 l 5   nf 8  topc 1 botc 0 viadrn 0 viasrc +20 viagate 100
device mirror_dummy_lr     nfet_01v8     49.030 24.750  w 5.5 l 5   nf 1  topc 1 botc 0 viagate 100

# input pair, ABBA.. over BAAB.., gates facing the middle
device pair_dummy_ul       nfet_01v8      1.065 13.300  w 10  l 1   nf 1  topc 0 botc 1 viagate 100
device pair_upper          nfet_01v8      2.915 13.300  w 10  l 1   nf 24 topc 0 botc 1 viadrn 0 viasrc 0 viagate 100
device pair_dummy_ur       nfet_01v8     34.435 13.300  w 10  l 1   nf 1  topc 0 botc 1 viagate 100
device pair_dummy_ll       nfet_01v8      1.065  0.750  w 10  l 1   nf 1  topc 1 botc 0 viagate 100
device pair_lower          nfet_01v8      2.915  0.750  w 10  l 1   nf 24 topc 1 botc 0 viadrn 0 viasrc 0 viagate 100
device pair_dummy_lr       nfet_01v8     34.435  0.750  w 10  l 1   nf 1  topc 1 botc 0 viagate 100

# tail in two parts beside the pair, gates facing each other
device tail_upper          nfet_01v8     37.150 13.300  w 3.8 l 2   nf 4  topc 0 botc 1 viadrn -30 viasrc 0 viagate 100
device tail_lower          nfet_01v8     37.150  6.950  w 3.8 l 2   nf 5  topc 1 botc 0 viadrn +30 viasrc 0 viagate 100

# ----------------------------------------------------------------------------
# Wells, taps and rails
# ----------------------------------------------------------------------------

select top cell
rect nwell    0.000 44.000 55.000 55.950
rect nwell    0.000 37.950 49.860 44.000

# vdd strap over the n-tap row, vss strap over the p-tap row
rect metal1   0.000 55.000 55.000 55.800
tap  nsd nsc  0.300 55.200 54.700 55.610
rect metal1   0.000  0.000 55.000  0.600
tap  psd psc  0.300  0.125 54.700  0.535

# vss rails up the sides, p-tap rows under and over the mirror
rect metal1   0.000  0.000  0.600 37.770
rect metal1  54.400  0.000 55.000 37.770
tap  psd psc  0.300 24.100 54.700 24.510
tap  psd psc  0.300 37.360 54.700 37.770
tap  psd psc 54.450  0.125 54.860 24.510

# guard ring of the pair, closed by the bottom strap and the mirror's tap row
tap  psd psc  0.300  0.125  0.710 24.510
tap  psd psc 36.370  0.125 36.780 24.510

# n-taps beside the PMOS cascodes and at the right end of the sources, the
# first up to vdd past the left source dummy
tap  nsd nsc  1.000 40.000 30.900 40.410
rect metal1   1.600 40.000  2.050 45.350
tap  nsd nsc 53.740 44.800 54.150 55.610

# source strips and dummy strips onto the rails
foreach x {1.825 4.115 51.035 53.325} {strip $x 54.550 55.150}
for {set k 1} {$k < 20} {incr k 2} {strip [expr {4.675 + 2.29 * $k}] 54.550 55.150}
for {set k 1} {$k < 8} {incr k 2} {
    strip [expr {6.295 + 5.29 * $k}] 24.300 25.200
    strip [expr {6.295 + 5.29 * $k}] 36.800 37.600
}
foreach x {37.295 41.875 46.455} {
    strip $x  0.400  7.500
    strip $x 17.200 24.300
}

# dummy gates onto their strips
rect metal1   1.710 44.365  4.230 44.950
rect metal1  50.920 44.365 53.440 44.950
rect metal1   0.330 30.200  5.850 31.700
rect metal1  49.060 30.200 54.580 31.700
rect metal1   0.500 13.350  2.615 13.900
rect metal1  34.465 13.350 36.600 13.900
rect metal1   0.500 10.700  2.615 11.270
rect metal1  34.465 10.700 36.600 11.270

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

# vbp out to the left edge
rect metal1   4.840 44.365 50.310 44.595
via1          5.300 44.480
rect metal2   0.000 44.320  5.460 44.640

# vcp out to the left edge, gp out to the right edge, gn and vcn
rect metal1   0.000 38.015 40.120 38.245
rect metal1  41.010 38.015 55.000 38.245
rect metal1  52.910 43.790 55.000 44.020
rect metal1  50.510 43.790 51.760 44.020

# dl across both mirror rows
rect metal1   6.460 30.540 48.450 31.330

# vbn across both tail parts, out to the right edge
rect metal1  37.460 11.040 49.500 13.580
via1         49.200 12.300
rect metal2  49.040 12.150 55.000 12.450

# pair pads joined in groups of one net, the end groups single fingers
set groups {3.225 4.185}
for {set k 1} {$k < 12} {incr k} {
    lappend groups [expr {3.225 + 1.29 * (2 * $k - 1)}] [expr {4.185 + 1.29 * 2 * $k}]
}
lappend groups 32.895 33.855
foreach {x1 x2} $groups {
    rect metal1 $x1 13.350 $x2 13.580
    rect metal1 $x1 11.040 $x2 11.270
}

# inn above inp between the rows, both out to the left edge
rect metal2   0.000 12.530 33.535 12.870
rect metal2   0.000 11.730 33.535 12.070

# Group k of the upper row is inn for even k and inp for odd k, and the lower
# row the other way round. Where the upper stub runs down to inp it stands
# left of the lower one.
set line {inn 12.700 inp 11.900}
set k 0
foreach {x1 x2} $groups {
    set middle [expr {($x1 + $x2) / 2.0}]
    if {$k % 2 == 0} {
        set upper inn; set lower inp; set xu $middle; set xl $middle
    } else {
        set upper inp; set lower inn
        set xu [expr {$middle - 0.45}]; set xl [expr {$middle + 0.45}]
    }
    set yu [dict get $line $upper]
    set yl [dict get $line $lower]
    rect metal1 [expr {$xu - 0.15}] $yu [expr {$xu + 0.15}] 13.580
    via1 $xu $yu
    rect metal1 [expr {$xl - 0.15}] 11.040 [expr {$xl + 0.15}] $yl
    via1 $xl $yl
    incr k
}

# ----------------------------------------------------------------------------
# Pair drains and tail
# ----------------------------------------------------------------------------

# buses over each row, the tail buses on to the tail parts
array set bus {
    upper,sp_l  21.50   upper,sp_r  22.50   upper,tail  15.00
    lower,sp_l   2.30   lower,sp_r   3.30   lower,tail   9.30
}
foreach row {upper lower} {
    foreach net {sp_l sp_r} {
        set y $bus($row,$net)
        rect metal2 2.900 [expr {$y - 0.10}] 34.180 [expr {$y + 0.10}]
    }
}
rect metal2   4.190 14.900 44.325 15.100
rect metal2   4.190  9.200 48.905  9.400

# contact from a strip onto its bus
proc strap {row net x} {
    mcon $x $::bus($row,$net) 0.23 0.29
    via1 $x $::bus($row,$net)
}

# drain straps of the pair, one finger strip a line
strap upper sp_l  3.06
strap upper sp_r  5.64
strap upper sp_l  8.22
strap upper sp_r 10.80
strap upper sp_l 13.38
strap upper sp_r 15.96
strap upper sp_l 18.54
strap upper sp_r 21.12
strap upper sp_l 23.70
strap upper sp_r 26.28
strap upper sp_l 28.86
strap upper sp_r 31.44
strap upper sp_l 34.02
strap lower sp_r  3.06
strap lower sp_l  5.64
strap lower sp_r  8.22
strap lower sp_l 10.80
strap lower sp_r 13.38
strap lower sp_l 15.96
strap lower sp_r 18.54
strap lower sp_l 21.12
strap lower sp_r 23.70
strap lower sp_l 26.28
strap lower sp_r 28.86
strap lower sp_l 31.44
strap lower sp_r 34.02

# shared sources, then the tail strips of both parts
for {set k 1} {$k < 24} {incr k 2} {
    strap upper tail [expr {3.06 + 1.29 * $k}]
    strap lower tail [expr {3.06 + 1.29 * $k}]
}
foreach x {39.585 44.165}        {strap upper tail $x}
foreach x {39.585 44.165 48.745} {strap lower tail $x}

# link between the two tail buses
rect metal3  43.965  9.300 44.365 15.000
via2         44.165  9.300
via2         44.165 15.000

# ----------------------------------------------------------------------------
# Fold nodes and PMOS side
# ----------------------------------------------------------------------------

# sp_l on metal2 over the sources, sp_r on metal4 over the cascodes
rect metal2   4.515 45.440 50.635 45.760
rect metal4   9.000 42.950 49.785 43.250
foreach x { 4.675 13.835 22.995 32.155 41.315 50.475} {
    mcon $x 45.600 0.23 0.29
    via1 $x 45.600
}
foreach x { 9.255 18.415 27.575 36.735 45.895} {
    mcon $x 44.920 0.23 0.29
    via1 $x 44.920
    via2 $x 44.920
    rect metal3 [expr {$x - 0.15}] 43.100 [expr {$x + 0.15}] 44.920
    via3 $x 43.100
}

# cascode sources onto the buses, M5 up two risers clear of the sp_r stacks
for {set k 1} {$k < 12} {incr k 2} {
    set x [expr {31.595 + 0.79 * $k}]
    mcon $x 43.100 0.23 0.29
    via1 $x 43.100
    set x [expr {40.845 + 0.79 * $k}]
    mcon $x 43.100 0.23 0.29
    via1 $x 43.100
    via2 $x 43.100
    via3 $x 43.100
}
rect metal2  32.385 43.000 40.285 43.200
rect metal2  32.225 43.000 32.545 45.600
rect metal2  38.545 43.000 38.865 45.600

# sp trunks on metal4 from the lower row of the pair, sp_l down to metal3
# under the sp_r bus
rect metal4  17.250  2.300 17.550 42.400
rect metal3  17.200 42.400 17.600 45.600
rect metal4  19.050  3.300 19.350 43.100
foreach y { 2.300 21.500} {via2 17.400 $y; via3 17.400 $y}
foreach y { 3.300 22.500} {via2 19.200 $y; via3 19.200 $y}
via3         17.400 42.400
via2         17.400 45.600

# ----------------------------------------------------------------------------
# Cascode drains and mirror nodes
# ----------------------------------------------------------------------------

# dl from M5 and M7, out1 from M6 and M8 out to the right edge
rect metal2  31.435 40.840 51.295 41.160
rect metal2  40.685 41.840 55.000 42.160
for {set k 0} {$k < 12} {incr k 2} {
    foreach {x y} [list [expr {31.595 + 0.79 * $k}] 41.000 [expr {40.845 + 0.79 * $k}] 42.000] {
        mcon $x $y 0.23 0.29
        via1 $x $y
    }
}
foreach {x y} {51.135 41.000 53.535 42.000} {
    mcon $x $y 0.23 0.29
    via1 $x $y
}

# dl down to the mirror gates
rect metal3  31.395 30.935 31.795 41.000
via2         31.595 41.000
via1         31.595 30.935
via2         31.595 30.935

# sn buses over each mirror row
array set mirror {
    lower,sn_l  27.30   lower,sn_r  28.30
    upper,sn_r  33.30   upper,sn_l  34.30
}
array set reach {sn_l 50.505 sn_r 52.905}
foreach name [array names mirror] {
    set net [lindex [split $name ,] 1]
    rect metal2 6.135 [expr {$mirror($name) - 0.10}] $reach($net) [expr {$mirror($name) + 0.10}]
}
foreach {row net x} {
    lower sn_l  6.295   lower sn_r 16.875   lower sn_l 27.455   lower sn_r 38.035   lower sn_l 48.615
    upper sn_r  6.295   upper sn_l 16.875   upper sn_r 27.455   upper sn_l 38.035   upper sn_r 48.615
} {
    mcon $x $mirror($row,$net) 0.23 0.29
    via1 $x $mirror($row,$net)
}

# NMOS cascode sources, then the sn trunks down both rows
foreach {x1 x2} {50.345 51.925 52.745 54.325} {
    foreach x [list $x1 $x2] {
        mcon $x 38.700 0.23 0.29
        via1 $x 38.700
    }
    rect metal2 [expr {$x1 - 0.16}] 38.540 [expr {$x2 + 0.16}] 38.860
}
rect metal3  50.145 27.300 50.545 38.700
rect metal3  52.545 28.300 52.945 38.700
foreach y {27.300 34.300 38.700} {via2 50.345 $y}
foreach y {28.300 33.300 38.700} {via2 52.745 $y}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vdd   metal1   0.000 55.000  1.000 55.800
pin vss   metal1   0.000  0.000  1.000  0.600
pin inp   metal2   0.000 11.730  0.500 12.070
pin inn   metal2   0.000 12.530  0.500 12.870
pin out1  metal2  54.500 41.840 55.000 42.160
pin vbn   metal2  54.500 12.150 55.000 12.450
pin vbp   metal2   0.000 44.320  0.500 44.640
pin vcp   metal1   0.000 38.015  0.500 38.245
pin vcn   metal1  50.510 43.790 51.000 44.020
pin gp    metal1  54.500 38.015 55.000 38.245
pin gn    metal1  54.500 43.790 55.000 44.020
pin sp_l  metal4  17.200 38.500 17.600 39.500
pin sp_r  metal4  19.000 38.500 19.400 39.500
pin sn_l  metal3  50.145 35.500 50.545 36.500
pin sn_r  metal3  52.545 35.500 52.945 36.500

save towgain_fc
gds write towgain_fc
quit -noprompt
