# ----------------------------------------------------------------------------
# towgain_out.tcl    second stage, Miller capacitor, Rz and precharge
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

drc off
load towgain_out -force

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# M6 under vdd with the gates at the bottom, its replica M31 on the same row
# and gate pitch; M8 beside the left end of the M6 gate strap, M30 beside M8
#      name  type            x       y       w     l     nf   contacts
device M31   pfet_01v8       0.550  46.700  w 10   l 0.25 nf 4  topc 0 botc 1
device M6    pfet_01v8       3.400  46.700  w 10   l 0.25 nf 30 topc 0 botc 1
device M8    pfet_01v8       4.200  44.200  w 1    l 0.5  nf 1  topc 1 botc 0
device M30   pfet_01v8       5.900  44.200  w 1    l 0.5  nf 1  topc 0 botc 1

# Rz switch under the right end of M6, the two halves on one strip pitch so
# that in and rz run straight through both; the lp switch beside it in the
# same form, with rz and rs through both halves; R2 over R1 beside them, and
# the mid switch M21 under R1
device M20   pfet_01v8_lvt  16.000  35.500  w 10   l 0.5  nf 4  topc 0 botc 1
device M19   nfet_01v8_lvt  16.180  24.600  w 10   l 0.5  nf 2  topc 0 botc 1
device M23   pfet_01v8_lvt  12.280  35.500  w 10   l 0.5  nf 4  topc 1 botc 0
device M22   nfet_01v8_lvt  12.460  24.600  w 10   l 0.5  nf 2  topc 0 botc 1
device R2    res_high_po_1p41 20.300 26.100 l 3.5
device R1    res_high_po_1p41 20.300 17.440 l 3.6
device M21   nfet_01v8      20.400  15.250  w 1    l 0.15 nf 1  topc 0 botc 1

# logic row, PMOS over NMOS: the pre NOR (M33 over M35 on pd, M34 over M36
# on en), the preb inverter M37 over M38, the en inverter M28 over M29 and
# the enb inverter M15 over M16
device M33   pfet_01v8       1.320  35.600  w 1    l 0.5  nf 1  topc 0 botc 1
device M35   nfet_01v8       1.500  32.300  w 1    l 0.5  nf 1  topc 1 botc 0
device M34   pfet_01v8       3.120  35.600  w 1    l 0.5  nf 1  topc 0 botc 1
device M36   nfet_01v8       3.300  32.300  w 1    l 0.5  nf 1  topc 1 botc 0
device M37   pfet_01v8       5.120  35.600  w 1    l 0.5  nf 1  topc 0 botc 1
device M38   nfet_01v8       5.300  32.300  w 1    l 0.5  nf 1  topc 1 botc 0
device M28   pfet_01v8       7.420  35.600  w 1    l 0.5  nf 1  topc 0 botc 1
device M29   nfet_01v8       7.600  32.300  w 1    l 0.5  nf 1  topc 1 botc 0
device M15   pfet_01v8      10.320  35.600  w 1    l 0.5  nf 1  topc 0 botc 1
device M16   nfet_01v8      10.500  32.300  w 1    l 0.5  nf 1  topc 1 botc 0

# wake-up detector: M27 over the n-tap row, M26 under the p-tap row
device M27   pfet_01v8       0.600  38.100  w 0.42 l 8    nf 1  topc 1 botc 0
device M26   nfet_01v8_lvt   3.000  26.000  w 4    l 0.5  nf 1  topc 0 botc 1

# lpb inverter: M24 over the n-tap row, M25 under the p-tap row
device M24   pfet_01v8       9.820  38.100  w 1    l 0.5  nf 1  topc 1 botc 0
device M25   nfet_01v8      10.000  29.700  w 1    l 0.5  nf 1  topc 0 botc 1

# precharge: the replica sink M32 and its switch M43, the out switch M41 and
# the plate switch M39 under M19 and R1; their PMOS halves M42 and M40 in a
# column between M20 and Cc, M40 beside the plate
device M32   nfet_01v8      12.050  12.200  w 8    l 2    nf 1  topc 0 botc 1
device M41   nfet_01v8_lvt  15.650  12.300  w 10   l 0.5  nf 1  topc 1 botc 0
device M43   nfet_01v8      17.050  16.600  w 4    l 0.5  nf 1  topc 1 botc 0
device M39   nfet_01v8_lvt  18.450  16.600  w 4    l 0.5  nf 1  topc 1 botc 0
device M42   pfet_01v8_lvt  20.000  36.000  w 10   l 0.5  nf 2  topc 1 botc 0
device M40   pfet_01v8_lvt  20.900  47.200  w 8    l 0.5  nf 1  topc 1 botc 0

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
rect nwell    0.000 35.500 22.600 61.600

# vdd rail over the n-tap row, vss rail over the p-tap row
rect metal1   0.000 60.100 20.600 61.600
tap  nsd nsc  0.500 60.645 20.000 61.055
rect metal1   0.000  0.000 22.000  1.500
tap  psd psc  0.500  0.545 21.500  0.955

# second p-tap row over M7 for the small devices, and a third under the
# logic row
tap  psd psc  0.800  9.300 19.800  9.800
rect metal1   0.600  9.200 20.000  9.900
tap  psd psc  0.800 31.550 11.800 31.950
rect metal1   0.600 31.500 12.000 32.000
rect metal1   5.600  9.200  5.900 32.000

# n-tap row over the logic row, fed from the rail down the left edge
tap  nsd nsc  0.600 37.550 12.000 37.950
rect metal1   0.000 37.500 12.000 38.000
rect metal1   0.000 37.500  0.300 60.100

# M6 and M31 sources up to vdd
foreach x {0.875 1.955 3.035} {strip $x 57.200 60.100}
for {set k 0} {$k <= 30} {incr k 2} {strip [expr {3.725 + 0.54 * $k}] 57.200 60.100}

# M7 sources down to the rail and up to the second row
for {set k 0} {$k <= 8} {incr k 2} {
    set x [expr {0.745 + 2.29 * $k}]
    strip $x 1.400 2.200
    strip $x 8.400 9.300
}

# logic sources onto their rows, M8 and M30 down to the n-tap row
foreach x {1.645 5.445 7.745 10.645} {strip $x 36.400 37.600}
foreach x {1.645 3.445 5.445 7.745 10.645} {strip $x 31.900 32.600}
foreach x {0.925 10.145} {strip $x 37.900 38.500}
strip        10.145 31.000 31.600
strip         3.145 30.300 31.600
strip         4.525 37.900 44.600
strip         7.015 37.900 44.800

# M9 and M32 sources onto the second row
strip        17.345  9.800 10.300
strip        12.195  9.800 12.700

# ----------------------------------------------------------------------------
# in
# ----------------------------------------------------------------------------

# M6 gates joined by a poly bar over the top ends, since the generator
# contacts alternate ends at L = 0.25; in is strapped along the bottom ends
rect poly     3.830 57.300 19.820 57.690
for {set j 0} {$j < 15} {incr j} {mcon [expr {3.995 + 1.08 * $j}] 46.885}
rect metal1   3.800 46.740 19.500 47.030

# strap out to the left edge under M31
via1          4.000 46.885
rect metal2   0.000 46.725  4.160 47.045

# M8 and M30 drains and the in strips of M19 and M20 up to the strap
strip         5.315 45.400 46.800
strip         6.225 45.600 46.800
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
rect metal1  20.350 25.000 21.660 26.300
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

# M9, M10 and M41 drains to a bus beside them
via1         19.635 10.900
via1         20.565 10.900
strip        15.795 10.740 12.600
via1         15.795 10.900
rect metal2  15.635 10.500 22.400 11.300

# each bus onto a bottom plate
foreach {x y} {22.150 51.800  22.150 52.600  22.100 10.900  22.150 16.200} {via2 $x $y}
rect metal3  21.900 51.400 23.100 53.000
rect metal3  21.850 10.500 23.100 11.300
rect metal3  21.900 15.950 23.100 16.450

# M42 outer strips joined on metal2 and onto a bottom plate
via1         20.325 43.500
via1         21.905 43.500
via2         21.905 43.500
rect metal2  20.165 43.340 22.065 43.660
rect metal3  21.655 43.250 23.100 43.750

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

# vbn on the M7 gates, out to the left edge, and over the second row on
# metal3 to the M32 gate
rect locali   0.100  8.720 21.200  8.890
mcon          0.300  8.805
rect metal1   0.000  8.690  0.445  8.920
foreach y {8.805 12.365} {
    mcon 13.340 $y
    via1 13.340 $y
    via2 13.340 $y
}
rect metal3  13.190  8.805 13.490 12.365

# vbo from the left edge to the M9 gate, and up the left side to the M26
# and M27 gates
mcon         17.900 11.705
via1         17.900 11.705
rect metal2   0.000 11.545 18.060 11.865
rect metal2   1.440 11.545  1.760 39.310
rect metal2   1.440 26.005  2.860 26.325
rect locali   2.615 26.080  3.790 26.250
mcon          2.700 26.165
via1          2.700 26.165
mcon          1.600 39.150
via1          1.600 39.150

# ----------------------------------------------------------------------------
# Replica
# ----------------------------------------------------------------------------

# M31 gates on a poly bar of their own, drains down to the gate contacts
rect poly     0.980 57.300  2.930 57.690
foreach x {1.415 2.495} {strip $x 46.740 47.200}
foreach x {1.145 2.225} {mcon $x 46.885}
rect metal1   1.000 46.740  2.610 47.030

# rep on metal4 over M6 to M40, and on metal3 down the left side and across
# to M39, which the M43 drain joins
foreach x {2.495 21.225} {via1 $x 54.500; via2 $x 54.500; via3 $x 54.500}
rect metal4   2.245 54.350 21.475 54.650
rect metal3   2.345 19.350  2.645 54.500
rect metal3   2.345 19.350 18.595 19.650
via2         18.595 19.500
via1         18.595 19.500
rect metal1  17.870 17.900 18.710 18.200

# rs2 from M32 across M41 to M43
via1         14.485 19.500
via1         17.195 19.500
rect metal2  14.325 19.340 17.355 19.660

# ----------------------------------------------------------------------------
# Precharge switches
# ----------------------------------------------------------------------------

# mid: the M39 strip onto the bottom head of R1, the M40 strip on metal4
# onto C3
rect metal1  19.270 17.600 20.400 17.900
via1         22.015 49.000
rect metal2  21.140 48.840 22.175 49.160
via2         21.300 49.000
via3         21.300 49.000
rect metal4  21.050 48.750 23.600 49.250

# cm: the M41 and M42 strips to a metal4 line down to the left edge
foreach {x y} {16.585 20.500  21.115 39.000} {via1 $x $y; via2 $x $y; via3 $x $y}
rect metal4  16.435 11.750 16.735 39.150
rect metal4  16.435 38.850 21.365 39.150
rect metal4   0.000 11.750 16.735 12.050

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

# gates of each column joined on li, and the outputs of the NOR, the preb
# inverter and the en inverter through the middle
foreach x {1.790 3.590 5.590 7.890 10.790} {rect locali $x 33.620 [expr {$x + 0.5}] 35.865}
foreach x {4.235 6.235 8.535 11.435} {strip $x 33.300 36.300}

# pre: the M35 drain over the M36 source to the M36 drain, n2 between the
# series PMOS
strip         2.435 33.300 33.830
rect metal1   2.320 33.600  4.350 33.830
rect metal1   2.320 36.450  3.560 36.750

# x: M26 and M27 drains to the en inverter input
via1          3.935 28.000
rect metal2   3.775 27.840  7.160 28.160
rect metal2   6.840 27.840  7.160 35.160
rect locali   6.915 34.915  7.890 35.085
mcon          7.000 35.000
via1          7.000 35.000
rect metal2   6.840 34.840  9.375 35.160
rect metal2   9.055 34.840  9.375 38.760
via1          9.215 38.600

# en: inverter output to the enb inverter and on metal3 to the M34 and M36
# gates, then down to the M19 gates and the M10 gate
rect locali   9.800 34.200 10.790 34.400
mcon         10.000 34.300
rect metal1   8.420 34.180 10.145 34.420
via1          8.535 34.300
via2          8.535 34.300
rect locali   3.165 34.215  3.590 34.385
mcon          3.250 34.300
via1          3.250 34.300
via2          3.250 34.300
rect metal3   3.250 34.150  8.685 34.450
rect metal3   8.385 24.765  8.685 34.450
via2          8.535 24.765
rect metal2   8.375 24.600 15.660 24.930
rect metal2   8.375 14.640  8.695 24.930
rect locali  15.300 24.680 17.760 24.850
mcon         15.500 24.765
via1         15.500 24.765
rect locali  20.710 14.320 21.210 15.000
mcon         20.960 14.800
via1         20.960 14.800
rect metal2   8.375 14.640 21.120 14.960

# enb: inverter output on metal2 over the strips of M23 to the far end of
# the M20 gates
via1         11.435 35.750
rect metal2  11.275 35.590 20.110 35.910
rect locali  16.470 35.595 20.200 35.765
mcon         19.950 35.680
via1         19.950 35.750

# pre: into the preb inverter, and on metal3 down to the M41 gate, then on
# metal1 to the M43 and M39 gates
rect locali   4.515 34.815  5.590 34.985
mcon          4.600 34.900
rect metal1   4.120 34.785  4.745 35.015
via1          4.235 33.000
via2          4.235 33.000
rect metal3   4.085 22.950  4.385 33.000
rect metal3   4.085 22.950 16.190 23.250
rect locali  15.940 22.620 16.440 23.300
mcon         16.190 23.100
via1         16.190 23.100
via2         16.190 23.100
rect metal1  16.045 22.985 18.405 23.215
rect metal1  18.175 20.890 18.405 23.215
rect locali  17.340 20.920 19.240 21.090
mcon         18.290 21.005

# preb: inverter output to the M30 gate, then over M23 and M20 to the M42
# and M40 gates
via1          6.235 35.700
rect metal2   6.075 35.540  6.395 44.540
rect locali   5.915 44.295  6.870 44.465
mcon          6.000 44.380
via1          6.000 44.380
rect metal2   5.840 44.220 20.450 44.540
via2         20.300 44.380
rect metal3  20.150 44.380 20.450 56.080
rect locali  20.200 46.545 21.760 46.715
rect locali  20.460 55.745 21.870 55.915
foreach {x y} {20.300 46.630  20.550 55.830} {
    mcon $x $y
    via1 $x $y
    via2 $x $y
}

# ----------------------------------------------------------------------------
# pd and pdb
# ----------------------------------------------------------------------------

# pd on the M33 and M35 gates, down the left side on metal3 and across to
# the M21 gate
mcon          2.040 33.705 0.23 0.29
rect metal1   0.000 33.580  2.155 33.820
via1          1.000 33.700
via2          1.000 33.700
rect metal3   0.850 15.400  1.150 33.700
rect metal3   0.850 15.250 20.350 15.550
rect locali  19.900 15.330 20.930 15.500
mcon         20.100 15.415
via1         20.100 15.415
via2         20.100 15.415

# pdb on the M8 gate, out to the left edge
rect locali   3.250 45.745  5.170 45.915
mcon          3.400 45.830
via1          3.400 45.830
rect metal2   0.000 45.670  3.560 45.990

# ----------------------------------------------------------------------------
# lp and lpb
# ----------------------------------------------------------------------------

# lp from the left edge to the M25 gate, and on metal3 up to the M24 and
# M23 gates. It crosses on metal4, which leaves metal3 free for the pd, rep
# and pre drops through its row.
rect locali  10.290 29.300 10.790 29.950
rect locali  12.570 46.045 15.440 46.215
foreach {x y} {10.540 29.450  10.540 39.730  12.820 46.130} {
    vias $x $y mcon via1 via2
    pad  metal1 $x $y 0.32
    pad  metal2 $x $y 0.37
    pad  metal3 $x $y 0.50
}
via3          0.250 29.450
via3         10.540 29.450
rect metal4   0.000 29.300 10.790 29.600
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
pin cm   metal4   0.000 11.750  0.500 12.050

save towgain_out
gds write towgain_out
quit -noprompt
