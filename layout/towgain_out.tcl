# ----------------------------------------------------------------------------
# towgain_out.tcl    second stage, Miller capacitor, nulling resistor and latch
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

drc off
load towgain_out -force

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# M6 and its copy M11 under vdd with the gates at the bottom; M8 beside the
# left end of the M6 gate strap
#      name  type            x       y       w     l     nf   contacts
device M11   pfet_01v8       1.200  36.700  w 20   l 0.25 nf 2  topc 0 botc 1
device M6    pfet_01v8       3.400  46.700  w 10   l 0.25 nf 30 topc 0 botc 1
device M8    pfet_01v8       4.200  44.200  w 1    l 0.5  nf 1  topc 1 botc 0

# Rz switch under the right end of M6, the two halves on one strip pitch so
# that in and rz run straight through both; the lp switch beside it in the
# same form, with rz and rs through both halves; R2 over R1 beside them, and
# the mid switch M21 under R1
device M20   pfet_01v8_lvt  16.000  35.500  w 10   l 0.5  nf 4  topc 0 botc 1
device M19   nfet_01v8_lvt  16.180  24.600  w 10   l 0.5  nf 2  topc 0 botc 1
device M23   pfet_01v8_lvt  12.280  35.500  w 10   l 0.5  nf 4  topc 1 botc 0
device M22   nfet_01v8_lvt  12.460  24.600  w 10   l 0.5  nf 2  topc 0 botc 1
device R2    res_high_po_1p41 20.300 26.100 l 3.5
device R1    res_high_po_1p41 20.300 17.440 l 4.1
device M21   nfet_01v8      20.400  15.250  w 1    l 0.15 nf 1  topc 0 botc 1

# latch: M14 over M13 on en, the inverter M15 over M16 on enb
device M14   pfet_01v8       6.820  35.600  w 0.42 l 1    nf 1  topc 0 botc 1
device M15   pfet_01v8      10.320  35.600  w 1    l 0.5  nf 1  topc 0 botc 1
device M13   nfet_01v8       7.500  32.300  w 1    l 0.5  nf 1  topc 1 botc 0
device M16   nfet_01v8      10.500  32.300  w 1    l 0.5  nf 1  topc 1 botc 0

# lpb inverter: M24 over the latch n-tap row, M25 under the latch p-tap row
device M24   pfet_01v8       9.820  38.100  w 1    l 0.5  nf 1  topc 1 botc 0
device M25   nfet_01v8      10.000  29.700  w 1    l 0.5  nf 1  topc 0 botc 1

# sink M7 over vss, M10 on its last drain strip, M9 beside M10
device M7    nfet_01v8       0.600   1.900  w 6.5  l 2    nf 9  topc 1 botc 0
device M10   nfet_01v8      20.420  10.000  w 4    l 0.5  nf 1  topc 1 botc 0
device M9    nfet_01v8      17.200  10.000  w 1.3  l 2    nf 1  topc 1 botc 0

# Cc as four units in two rows, bottom plates on out
device C1    cap_mim_m3_1   23.000   0.000  w 29.8 l 29.8
device C2    cap_mim_m3_1   54.660   0.000  w 29.8 l 29.8
device C3    cap_mim_m3_1   23.000  31.400  w 29.8 l 29.8
device C4    cap_mim_m3_1   54.660  31.400  w 29.8 l 29.8

# ----------------------------------------------------------------------------
# Wells, taps and rails
# ----------------------------------------------------------------------------

select top cell
rect nwell    0.000 35.500 20.600 61.600

# vdd rail over the n-tap row, vss rail over the p-tap row
rect metal1   0.000 60.100 20.600 61.600
tap  nsd nsc  0.500 60.645 20.000 61.055
rect metal1   0.000  0.000 22.000  1.500
tap  psd psc  0.500  0.545 21.500  0.955

# second p-tap row over M7 for the small devices, and a third under the latch
tap  psd psc  0.800  9.300 19.800  9.800
rect metal1   0.600  9.200 20.000  9.900
tap  psd psc  6.200 31.550 11.800 31.950
rect metal1   5.600 31.500 12.000 32.000
rect metal1   5.600  9.200  5.900 32.000

# n-tap row over the latch, fed through the outer M11 source strip
tap  nsd nsc  3.300 37.550 12.000 37.950
rect metal1   2.490 37.500 12.000 38.000

# M6 and M11 sources up to vdd, M11 also across to the latch row and M8
foreach x {1.525 2.605} {strip $x 57.200 60.100}
for {set k 0} {$k <= 30} {incr k 2} {strip [expr {3.725 + 0.54 * $k}] 57.200 60.100}
rect metal1   2.490 44.600  4.640 45.000

# M7 sources down to the rail and up to the second row
for {set k 0} {$k <= 8} {incr k 2} {
    set x [expr {0.745 + 2.29 * $k}]
    strip $x 1.400 2.200
    strip $x 8.400 9.300
}

# latch and inverter sources onto their rows
foreach x {7.145 10.645} {strip $x 36.400 37.600}
foreach x {7.645 10.645} {strip $x 31.900 32.600}
strip        10.145 37.900 38.500
strip        10.145 31.000 31.600

# M9 source onto the second row
strip        17.345  9.800 10.300

# ----------------------------------------------------------------------------
# in
# ----------------------------------------------------------------------------

# M6 and M11 gates joined by a poly bar over the top ends, since the
# generator contacts alternate ends at L = 0.25; in is strapped along the
# bottom ends of M6
rect poly     1.630 57.300 19.820 57.690
for {set j 0} {$j < 15} {incr j} {mcon [expr {3.995 + 1.08 * $j}] 46.885}
rect metal1   3.800 46.740 19.500 47.030

# strap out to the left edge over M11
via1          4.000 46.885
rect metal2   0.000 46.725  4.160 47.045

# M8 drain and the in strips of M19 and M20 up to the strap
strip         5.315 45.400 46.800
strip        17.115 35.000 46.800
strip        18.695 45.900 46.800

# ----------------------------------------------------------------------------
# Rz
# ----------------------------------------------------------------------------

# rz: the outer strips of M19 and M20 straight through, the last M20 strip
# down to a bar under the top head of R2, which reaches the rz strips of M22
# too; the last M23 strip joins the first of M20
foreach x {16.325 17.905} {strip $x 35.000 36.100}
strip        19.485 33.340 36.100
foreach x {12.605 13.395 14.185} {strip $x 34.900 35.950}
foreach x {12.605 14.185 16.325 17.905 19.485 21.005} {via1 $x 33.500}
rect metal2  12.445 33.340 21.165 33.660
rect metal1  15.650 38.000 16.440 38.300

# rs: the rs strips of M23 joined, then from M22 across M19 to the heads of
# R2 and R1
via1         13.395 41.150
via1         14.975 41.150
rect metal2  13.235 40.990 15.135 41.310
rect metal1  20.350 25.500 21.660 26.300
via1         13.395 25.900
via1         21.005 25.900
rect metal2  13.235 25.740 21.165 26.060

# mid: bottom head of R1 up to metal4 and across to C1
vias         21.005 18.500 via1 via2 via3
pad  metal3  21.005 18.500 0.600
rect metal4  20.755 18.250 23.600 18.750

# M21 from mid to out
strip        20.545 16.500 17.600
via1         20.985 16.200
rect metal2  20.825 16.040 22.400 16.360

# ----------------------------------------------------------------------------
# Cc plates
# ----------------------------------------------------------------------------

# bottom plates merged into one metal3 sheet
rect metal3  23.000  0.000 86.320 61.600

# top plates joined in each column, and across the columns between the ends
# of the bottom plate contact strips
rect metal4  23.395 29.805 52.805 31.795
rect metal4  55.055 29.805 84.465 31.795
rect metal4  52.700 30.440 55.160 31.160

# ----------------------------------------------------------------------------
# out
# ----------------------------------------------------------------------------

# M6 drains to a bus over the row
for {set k 1} {$k < 30} {incr k 2} {
    set x [expr {3.725 + 0.54 * $k}]
    via1 $x 51.800
    via1 $x 52.600
}
rect metal2   4.100 51.400 22.500 53.000

# M9 and M10 drains to a bus beside them
via1         19.635 10.900
via1         20.565 10.900
rect metal2  19.475 10.500 22.400 11.300

# each bus onto a bottom plate
foreach {x y} {22.150 51.800  22.150 52.600  22.100 10.900  22.150 16.200} {via2 $x $y}
rect metal3  21.900 51.400 23.100 53.000
rect metal3  21.850 10.500 23.100 11.300
rect metal3  21.900 15.950 23.100 16.450

# ----------------------------------------------------------------------------
# sk, vbn and vbo
# ----------------------------------------------------------------------------

# M7 drains to a bus, the last strip on up to the M10 source
for {set k 1} {$k <= 9} {incr k 2} {
    set x [expr {0.745 + 2.29 * $k}]
    via1 $x 4.900
    via1 $x 5.700
}
rect metal2   2.800  4.500 21.550  6.100
strip        21.355  8.400 10.300

# vbn on the M7 gates, out to the left edge
rect locali   0.100  8.720 21.200  8.890
mcon          0.300  8.805
rect metal1   0.000  8.690  0.445  8.920

# vbo from the M9 gate to the left edge
mcon         17.900 11.705
via1         17.900 11.705
rect metal2   0.000 11.545 18.060 11.865

# ----------------------------------------------------------------------------
# en and enb
# ----------------------------------------------------------------------------

# inverter gates joined on li, drains on metal1
rect locali  10.790 33.620 11.290 35.865
rect locali   9.800 34.200 11.290 34.400
strip        11.435 33.300 36.300
strip         8.435 33.300 36.300

# en: inverter input to the M13 and M14 drains, then on metal2 from the M11
# drain down to the M19 and M10 gates
mcon         10.000 34.300
rect metal1   8.320 34.180 10.145 34.420
via1          2.065 38.600
via1          8.435 34.300
rect metal2   1.905 38.440  8.600 38.760
rect metal2   8.280 24.600  8.600 38.760
rect locali  15.300 24.680 17.760 24.850
mcon         15.500 24.765
via1         15.500 24.765
rect metal2   8.280 24.600 15.660 24.930
rect metal2  15.340 14.640 15.660 24.930
rect locali  20.710 14.320 21.210 15.000
mcon         20.960 14.800
via1         20.960 14.800
rect metal2  15.340 14.640 21.120 14.960

# enb: inverter output to the M14 gate, and on metal2 over the strips of
# M23 to the far end of the M20 gates
rect locali   8.290 35.695  9.450 35.865
mcon          9.300 35.780
rect metal1   9.155 35.600 11.550 35.900
via1         11.435 35.750
rect metal2  11.275 35.590 20.110 35.910
rect locali  16.470 35.595 20.200 35.765
mcon         19.950 35.680
via1         19.950 35.750

# ----------------------------------------------------------------------------
# pd and pdb
# ----------------------------------------------------------------------------

# pd on the M13 gate, down on metal2 and across to the M21 gate
rect locali   6.900 33.620  8.290 33.790
mcon          7.000 33.705
via1          7.000 33.705
rect metal1   0.000 33.580  7.145 33.820
rect metal2   6.840 15.250  7.160 33.865
via1          7.000 15.415
rect locali  19.900 15.330 20.930 15.500
mcon         20.100 15.415
rect metal1   6.840 15.300 20.245 15.530

# pdb on the M8 gate, out to the left edge
rect locali   3.250 45.745  5.170 45.915
mcon          3.400 45.830
via1          3.400 45.830
rect metal2   0.000 45.670  3.560 45.990

# ----------------------------------------------------------------------------
# lp and lpb
# ----------------------------------------------------------------------------

# lp from the left edge on metal3 to the M25, M24 and M23 gates
rect locali  10.290 29.300 10.790 29.950
rect locali  12.570 46.045 15.440 46.215
foreach {x y} {10.540 29.450  10.540 39.730  12.820 46.130} {
    vias $x $y mcon via1 via2
    pad  metal1 $x $y 0.32
    pad  metal2 $x $y 0.37
    pad  metal3 $x $y 0.50
}
rect metal3   0.000 29.300 10.690 29.600
rect metal3  10.390 29.200 10.690 46.280
rect metal3  10.390 45.980 13.070 46.280

# lpb from the inverter drains down to the M22 gates
via1         10.935 38.900
via1         10.935 30.600
rect metal2  10.775 30.440 11.095 39.060
rect metal1  10.820 30.450 11.815 30.750
rect metal1  11.585 24.650 11.815 30.750
rect locali  11.500 24.680 14.040 24.850
mcon         11.700 24.765

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vdd  metal1   0.000 60.100  1.000 61.600
pin vss  metal1   0.000  0.000  1.000  1.500
pin in   metal2   0.000 46.725  0.500 47.045
pin out  metal3  85.800 29.000 86.320 33.000
pin vbn  metal1   0.000  8.690  0.445  8.920
pin pdb  metal2   0.000 45.670  0.500 45.990
pin pd   metal1   0.000 33.580  0.500 33.820
pin vbo  metal2   0.000 11.545  0.500 11.865
pin lp   metal3   0.000 29.300  0.500 29.600

save towgain_out
gds write towgain_out
quit -noprompt
