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
# row: the vbn fingers M2, M1, M1, M5 of 2.5/2 between dummies, the vbo
# diode M21, the vcn replica, and the clamps and inverter at the right end
#      name          type            x       y      w     l     nf
device M11           nfet_01v8_lvt   0.700   0.950  w 4    l 0.5  nf 1  topc 0  botc 1
device dummy_left    nfet_01v8       8.630   0.950  w 2.5  l 2    nf 1  topc 1  botc 0
device vbn_row       nfet_01v8      11.830   0.950  w 2.5  l 2    nf 4  topc 1  botc 0
device dummy_right   nfet_01v8      21.900   0.950  w 2.5  l 2    nf 1  topc 1  botc 0
device M21           nfet_01v8      25.100   0.950  w 2.5  l 2    nf 1  topc 1  botc 0
device M10           nfet_01v8      29.320   0.950  w 3.5  l 2    nf 1  topc 1  botc 0
device M9            nfet_01v8      32.420   0.950  w 0.6  l 2    nf 1  topc 1  botc 0
device M17           nfet_01v8      35.720   0.950  w 1    l 0.5  nf 1  topc 1  botc 0
device M16           nfet_01v8      37.420   0.950  w 1    l 0.5  nf 1  topc 1  botc 0
device M22           nfet_01v8      39.120   0.950  w 1    l 0.5  nf 1  topc 1  botc 0
device M13           nfet_01v8      40.820   0.950  w 1    l 0.5  nf 1  topc 1  botc 0

# PMOS row, gates along the bottom: clamps, vbp stack with its vbo copy,
# vcp stack, vcn source and the inverter; M18 alone at the left end, its
# gate on top. M19 and M4 are the two fingers of vbp_pair on one vdd strip.
device M18           pfet_01v8       0.520   6.150  w 4    l 0.5  nf 1  topc 1  botc 0
device M14           pfet_01v8      11.650   6.150  w 1    l 0.5  nf 1  topc 0  botc 1
device M15           pfet_01v8      13.330   6.150  w 1    l 0.5  nf 1  topc 0  botc 1
device vbp_pair      pfet_01v8      16.030   6.150  w 6    l 2    nf 2  topc 0  botc 1
device M3            pfet_01v8_lvt  21.400   6.150  w 6.25 l 0.5  nf 1  topc 0  botc 1
device M20           pfet_01v8_lvt  23.100   6.150  w 6.25 l 0.5  nf 1  topc 0  botc 1
device M7            pfet_01v8_lvt  24.800   6.150  w 1    l 0.7  nf 1  topc 0  botc 1
device M6            pfet_01v8      26.720   6.150  w 6.25 l 2    nf 2  topc 0  botc 1
device M8            pfet_01v8      32.240   6.150  w 6.25 l 2    nf 1  topc 0  botc 1
device M12           pfet_01v8      40.640   6.150  w 2    l 0.5  nf 1  topc 0  botc 1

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
rect nwell   11.230  5.500 42.520 14.300
rect nwell    0.300  5.950  2.100 14.300
rect nwell    0.300 13.100 42.520 14.300

# vdd strap over the n-tap row, vss strap over the p-tap row
rect metal1   0.000 13.500 42.890 14.100
tap  nsd nsc  0.800 13.600 42.190 14.000
rect metal1   0.000  0.000 42.890  0.600
tap  psd psc  0.300  0.150 42.590  0.550

# NMOS sources and dummies onto the p-tap row
foreach x {8.775 11.065 14.265 18.845 22.045 24.335 25.245 29.465 36.655 37.565 40.055 40.965} {
    strip $x 0.500 1.150
}

# dummy gates onto their strips
foreach {x gate} {8.775 9.920  22.045 23.190} {
    strip $x 3.550 3.995
    strip [expr {$x + 2.290}] 3.550 3.995
    rect metal1 [expr {$x - 0.115}] 3.715 [expr {$x + 2.405}] 3.995
    mcon $gate 3.855
}

# PMOS sources up to the vdd strap, the two clamps on one plate
rect metal1  12.650  6.650 13.770 13.500
strip        18.645 12.550 13.500
strip        27.045 12.800 13.500
strip        31.625 12.800 13.500
strip        32.565 12.800 13.500
strip        40.965  8.550 13.500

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
rect locali  12.120  3.770 20.990  3.940
mcon         17.700  3.855
rect metal1  17.585  3.710 17.815  4.980
via1         17.700  4.850
mcon         30.610  4.855
via1         30.610  4.855
strip        38.355  2.050  4.985
via1         38.355  4.850
rect metal2   7.465  4.700 42.890  5.000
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
# vbp and vcp
# ----------------------------------------------------------------------------

# vbp from the M2 drain to the M14 drain, a strap under the PMOS row to the
# vbp_pair, M6 and M8 gates and the M3 drain, and out to the right edge
strip        11.975  3.550  6.750
rect metal1  11.860  5.700 33.860  6.000
foreach x {17.500 28.190 33.710} {
    mcon $x 6.330
    rect metal1 [expr {$x - 0.115}] 5.850 [expr {$x + 0.115}] 6.445
}
rect locali  16.500  6.245 20.790  6.415
rect locali  27.190  6.245 31.480  6.415
strip        22.515  5.850  6.750
via1         33.710  5.850
rect metal2  33.550  5.700 42.890  6.000

# pb and pr between the stacked devices, pr over the M6 source strip
rect metal1  20.820  9.550 21.840  9.950
via1         26.115  7.150
via1         29.335  7.150
rect metal2  25.955  6.990 29.495  7.310

# vcp from the M5 drain over the vbp strap to the M7 diode, the M3 gate and
# the M15 drain, and out to the right edge
strip        21.135  3.550  5.530
via1         21.135  5.400
rect metal2  20.975  5.270 21.295  8.300
rect locali  21.870  6.245 25.970  6.415
mcon         25.125  6.330
strip        25.125  6.215  6.750
via1         25.125  7.150
via1         14.445  7.150
rect metal2  14.265  6.990 25.285  7.310
rect metal2  20.975  8.000 42.890  8.300

# ----------------------------------------------------------------------------
# vcn replica
# ----------------------------------------------------------------------------

# nr between M10 and M9
rect metal1  31.640  1.150 32.680  1.450

# vcn: the M9 diode, the M8 drain and the M17 clamp, and out to the right edge
mcon         33.710  1.955
rect metal1  33.565  1.840 34.970  2.150
strip        34.855  1.150  6.750
rect metal1  34.740  1.150 35.980  1.450
via1         34.855  3.400
rect metal2  34.695  3.250 42.890  3.550

# ----------------------------------------------------------------------------
# vbo copy
# ----------------------------------------------------------------------------

# po from the M19 drain to the M20 source
via1         16.355  9.150
via1         23.425  9.150
rect metal2  16.195  9.000 23.585  9.300

# vbo: the M21 diode, along the row to the M22 drain, up that strip to the
# M20 drain, and out to the right edge
mcon         26.390  3.855
rect metal1  26.245  3.715 27.650  3.995
strip        27.535  3.550  3.995
via1         27.535  2.350
rect metal2  27.375  2.200 39.425  2.500
via1         39.265  2.350
strip        39.265  2.050  9.300
foreach x {24.215 39.265} {via1 $x 9.150}
rect metal2  24.055  9.000 42.890  9.300

# ----------------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------------

# pd on the clamp and inverter gates, out to the right edge, and over the
# PMOS row on metal3 to the M18 gate
rect locali  36.010  2.270 42.520  2.440
mcon         42.320  2.355
rect metal1  42.205  2.240 42.435 11.110
rect metal1  41.220  6.215 42.435  6.445
mcon         41.360  6.330
rect metal1  42.220  2.850 42.890  3.150
mcon          1.240 10.780
foreach x {1.240 42.320} {
    via1 $x 10.950
    via2 $x 10.950
}
rect metal3   0.990 10.750 42.570 11.150

# pdb from the inverter drains to the M11, M14 and M15 gates, on metal3
# because vbp, vcp and vbn take metal1 and metal2 below it
rect locali  12.120  6.245 14.300  6.415
mcon          1.240  1.115
mcon         13.210  6.330
foreach {x y} {1.240 0.950  13.210 6.330  41.755 1.400  41.755 7.150} {
    via1 $x $y
    via2 $x $y
}
rect metal3   1.050  0.950  1.430  6.480
rect metal3   1.050  6.180 41.945  6.480
rect metal3  41.565  1.230 41.945  7.320
rect metal3  41.565  4.000 42.890  4.300

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vdd    metal1   0.000 13.500  1.000 14.100
pin vss    metal1   0.000  0.000  1.000  0.600
pin ibias  metal1   0.000  5.750  0.500  6.050
pin vbn    metal2  42.390  4.700 42.890  5.000
pin vbp    metal2  42.390  5.700 42.890  6.000
pin vcn    metal2  42.390  3.250 42.890  3.550
pin vcp    metal2  42.390  8.000 42.890  8.300
pin pd     metal1  42.390  2.850 42.890  3.150
pin pdb    metal3  42.390  4.000 42.890  4.300
pin vbo    metal2  42.390  9.000 42.890  9.300

save towgain_bias
gds write towgain_bias
quit -noprompt
