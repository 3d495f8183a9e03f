# ----------------------------------------------------------------------------
# towgain_bias.tcl    bias generators and power-down switches
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

drc off
load towgain_bias -force

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Series switch M11 with M18 over it at the left end, then R1, then the NMOS
# row: the vbn fingers M2, M1, M1, M23, M23, M5 of 2.5/2 between dummies, the
# vbo diode M21, the vcn replica, and the clamps and inverter at the right end
#      name          type            x       y      w     l     nf
device M11           nfet_01v8_lvt   0.700   0.950  w 4    l 0.5  nf 1  topc 0  botc 1
device dummy_left    nfet_01v8       8.630   0.950  w 2.5  l 2    nf 1  topc 1  botc 0
device vbn_row       nfet_01v8      11.830   0.950  w 2.5  l 2    nf 6  topc 1  botc 0
device dummy_right   nfet_01v8      26.480   0.950  w 2.5  l 2    nf 1  topc 1  botc 0
device M21           nfet_01v8      29.680   0.950  w 2.5  l 2    nf 1  topc 1  botc 0
device M10           nfet_01v8      33.900   0.950  w 3.5  l 2    nf 1  topc 1  botc 0
device M9            nfet_01v8      37.000   0.950  w 0.6  l 2    nf 1  topc 1  botc 0
device M17           nfet_01v8      40.300   0.950  w 1    l 0.5  nf 1  topc 1  botc 0
device M16           nfet_01v8      42.000   0.950  w 1    l 0.5  nf 1  topc 1  botc 0
device M22           nfet_01v8      43.700   0.950  w 1    l 0.5  nf 1  topc 1  botc 0
device M13           nfet_01v8      45.400   0.950  w 1    l 0.5  nf 1  topc 1  botc 0

# mode switch over the left dummy, beside R1
device M24           nfet_01v8_lvt   8.630   4.300  w 4    l 0.5  nf 1  topc 1  botc 0

# PMOS row, gates along the bottom: clamps, vbp stack with its vbo copy,
# vcp stack, vcn source and the inverter; M18 alone at the left end, its
# gate on top. M19 and M4 are the two fingers of vbp_pair on one vdd strip.
device M18           pfet_01v8       0.520   6.150  w 4    l 0.5  nf 1  topc 1  botc 0
device M14           pfet_01v8      11.650   6.150  w 1    l 0.5  nf 1  topc 0  botc 1
device M15           pfet_01v8      13.330   6.150  w 1    l 0.5  nf 1  topc 0  botc 1
device vbp_pair      pfet_01v8      16.030   6.150  w 6    l 2    nf 2  topc 0  botc 1
device M3            pfet_01v8_lvt  25.980   6.150  w 6.25 l 0.5  nf 1  topc 0  botc 1
device M20           pfet_01v8_lvt  27.680   6.150  w 6.25 l 0.5  nf 1  topc 0  botc 1
device M7            pfet_01v8_lvt  29.380   6.150  w 1    l 0.7  nf 1  topc 0  botc 1
device M6            pfet_01v8      31.300   6.150  w 6.25 l 2    nf 2  topc 0  botc 1
device M8            pfet_01v8      36.820   6.150  w 6.25 l 2    nf 1  topc 0  botc 1
device M12           pfet_01v8      45.220   6.150  w 2    l 0.5  nf 1  topc 0  botc 1

# R1 as five segments of 0.69/7.32 at the generator's pitch, ref on the
# lower head of the first and vbn on the upper head of the last
box 2.600um 1.050um 2.600um 1.050um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 R1 l 7.32 nx 5 guard 0

# ----------------------------------------------------------------------------
# Wells, taps and rails
# ----------------------------------------------------------------------------

# The well reaches 0.2 um below the vbp strap, so that the strap couples to
# vdd rather than to the substrate. M18 has a well of its own, joined to the
# main one over R1.
select top cell
rect nwell   11.230  5.500 47.100 14.300
rect nwell    0.300  5.950  2.100 14.300
rect nwell    0.300 13.100 47.100 14.300

# vdd strap over the n-tap row, vss strap over the p-tap row
rect metal1   0.000 13.500 47.470 14.100
tap  nsd nsc  0.800 13.600 46.770 14.000
rect metal1   0.000  0.000 47.470  0.600
tap  psd psc  0.300  0.150 47.170  0.550

# NMOS sources and dummies onto the p-tap row
foreach x {8.775 11.065 14.265 18.845 23.425 26.625 28.915 29.825 34.045 41.235 42.145 44.635 45.545} {
    strip $x 0.500 1.150
}

# dummy gates onto their strips
foreach {x gate} {8.775 9.920  26.625 27.770} {
    strip $x 3.550 3.995
    strip [expr {$x + 2.290}] 3.550 3.995
    rect metal1 [expr {$x - 0.115}] 3.715 [expr {$x + 2.405}] 3.995
    mcon $gate 3.855
}

# PMOS sources up to the vdd strap, the two clamps on one plate
rect metal1  12.650  6.650 13.770 13.500
strip        18.645 12.550 13.500
strip        31.625 12.800 13.500
strip        36.205 12.800 13.500
strip        37.145 12.800 13.500
strip        45.545  8.550 13.500

# ----------------------------------------------------------------------------
# Reference, vbn and the series switch
# ----------------------------------------------------------------------------

# R1 segments joined head to head
rect metal1   2.650 11.900  4.410 12.500
rect metal1   4.990 11.900  6.750 12.500
rect metal1   3.820  1.080  5.580  1.500
rect metal1   6.160  1.080  7.920  1.500

# vbn on the row gates, the M10 gate and the M16 drain, out to the right edge
# and up over the last segment to its upper head
rect locali  12.120  3.770 25.570  3.940
mcon         17.700  3.855
rect metal1  17.585  3.710 17.815  4.980
via1         17.700  4.850
mcon         35.190  4.855
via1         35.190  4.855
strip        42.935  2.050  4.985
via1         42.935  4.850
rect metal2   7.465  4.700 47.470  5.000
rect metal2   7.465  4.700  7.785 11.610
via1          7.625 11.450

# ref from the M1 drains to the lower head of R1 and the M11 source
via1         16.555  1.750
via1          2.945  1.750
via1          1.635  1.750
rect metal2   1.475  1.600 16.715  1.900

# M11 and M18 in parallel, ibias on the left strips and ref on the right
rect metal1   0.730  5.300  0.960  6.550
rect metal1   1.520  5.300  1.750  6.550
rect metal1   0.000  5.750  0.960  6.050

# ----------------------------------------------------------------------------
# Second reference diode
# ----------------------------------------------------------------------------

# ref up beside the left dummy to the M24 drain
via1          8.300  1.750
rect metal1   8.185  1.590  8.415  4.600
rect metal1   8.185  4.300  8.890  4.600

# ref2 from the M23 drains under the vbn strap to the M24 source
strip        21.135  3.550  4.510
via1         21.135  4.350
via1          9.565  4.350
strip         9.565  4.190  4.600
rect metal2   9.405  4.190 21.295  4.510

# lp from the M24 gate down to the bottom edge on metal4, over every strap
rect locali   8.920  8.620  9.420  9.350
vias          9.170  9.100 mcon via1 via2 via3
pad  metal1   9.170  9.100 0.32
pad  metal2   9.170  9.100 0.37
pad  metal3   9.170  9.100 0.50
pad  metal4   9.170  9.100 0.50
rect metal4   9.020  0.000  9.320  9.350

# ----------------------------------------------------------------------------
# vbp and vcp
# ----------------------------------------------------------------------------

# vbp from the M2 drain to the M14 drain, a strap under the PMOS row to the
# vbp_pair, M6 and M8 gates and the M3 drain, and out to the right edge
strip        11.975  3.550  6.750
rect metal1  11.860  5.700 38.440  6.000
foreach x {17.500 32.770 38.290} {
    mcon $x 6.330
    rect metal1 [expr {$x - 0.115}] 5.850 [expr {$x + 0.115}] 6.445
}
rect locali  16.500  6.245 20.790  6.415
rect locali  31.770  6.245 36.060  6.415
strip        27.095  5.850  6.750
via1         38.290  5.850
rect metal2  38.130  5.700 47.470  6.000

# pb and pr between the stacked devices, pr over the M6 source strip
rect metal1  20.820  9.550 26.420  9.950
via1         30.695  7.150
via1         33.915  7.150
rect metal2  30.535  6.990 34.075  7.310

# vcp from the M5 drain over the vbp strap to the M7 diode, the M3 gate and
# the M15 drain, and out to the right edge
strip        25.715  3.550  5.530
via1         25.715  5.400
rect metal2  25.555  5.270 25.875  8.300
rect locali  26.450  6.245 30.550  6.415
mcon         29.705  6.330
strip        29.705  6.215  6.750
via1         29.705  7.150
via1         14.445  7.150
rect metal2  14.265  6.990 29.865  7.310
rect metal2  25.555  8.000 47.470  8.300

# ----------------------------------------------------------------------------
# vcn replica
# ----------------------------------------------------------------------------

# nr between M10 and M9
rect metal1  36.220  1.150 37.260  1.450

# vcn: the M9 diode, the M8 drain and the M17 clamp, and out to the right edge
mcon         38.290  1.955
rect metal1  38.145  1.840 39.550  2.150
strip        39.435  1.150  6.750
rect metal1  39.320  1.150 40.560  1.450
via1         39.435  3.400
rect metal2  39.275  3.250 47.470  3.550

# ----------------------------------------------------------------------------
# vbo copy
# ----------------------------------------------------------------------------

# po from the M19 drain to the M20 source
via1         16.355  9.150
via1         28.005  9.150
rect metal2  16.195  9.000 28.165  9.300

# vbo: the M21 diode, along the row to the M22 drain, up that strip to the
# M20 drain, and out to the right edge
mcon         30.970  3.855
rect metal1  30.825  3.715 32.230  3.995
strip        32.115  3.550  3.995
via1         32.115  2.350
rect metal2  31.955  2.200 44.005  2.500
via1         43.845  2.350
strip        43.845  2.050  9.300
foreach x {28.795 43.845} {via1 $x 9.150}
rect metal2  28.635  9.000 47.470  9.300

# ----------------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------------

# pd on the clamp and inverter gates, out to the right edge, and over the
# PMOS row on metal3 to the M18 gate
rect locali  40.590  2.270 47.100  2.440
mcon         46.900  2.355
rect metal1  46.785  2.240 47.015 11.110
rect metal1  45.800  6.215 47.015  6.445
mcon         45.940  6.330
rect metal1  46.800  2.850 47.470  3.150
mcon          1.240 10.780
foreach x {1.240 46.900} {
    via1 $x 10.950
    via2 $x 10.950
}
rect metal3   0.990 10.750 47.150 11.150

# pdb from the inverter drains to the M11, M14 and M15 gates, on metal3
# because vbp, vcp and vbn take metal1 and metal2 below it
rect locali  12.120  6.245 14.300  6.415
mcon          1.240  1.115
mcon         13.210  6.330
foreach {x y} {1.240 0.950  13.210 6.330  46.335 1.400  46.335 7.150} {
    via1 $x $y
    via2 $x $y
}
rect metal3   1.050  0.950  1.430  6.480
rect metal3   1.050  6.180 46.525  6.480
rect metal3  46.145  1.230 46.525  7.320
rect metal3  46.145  4.000 47.470  4.300

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vdd    metal1   0.000 13.500  1.000 14.100
pin vss    metal1   0.000  0.000  1.000  0.600
pin ibias  metal1   0.000  5.750  0.500  6.050
pin vbn    metal2  46.970  4.700 47.470  5.000
pin vbp    metal2  46.970  5.700 47.470  6.000
pin vcn    metal2  46.970  3.250 47.470  3.550
pin vcp    metal2  46.970  8.000 47.470  8.300
pin pd     metal1  46.970  2.850 47.470  3.150
pin pdb    metal3  46.970  4.000 47.470  4.300
pin vbo    metal2  46.970  9.000 47.470  9.300
pin lp     metal4   9.020  0.000  9.320  0.500

save towgain_bias
gds write towgain_bias
quit -noprompt
