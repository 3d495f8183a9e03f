# ----------------------------------------------------------------------------
# towgain_bias.tcl    bias generators and power-down switches
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

drc off
load towgain_bias -force

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# NMOS row: the vbn fingers M2, M1, M1, M5 of 2.5/2 between dummies, the vcn
# replica, and the switches at both ends
#      name          type            x       y      w     l     nf
device M11           nfet_01v8_lvt   1.000   3.400  w 4    l 0.5  nf 1  topc 1  botc 0
device dummy_left    nfet_01v8       3.100   3.400  w 2.5  l 2    nf 1  topc 1  botc 0
device vbn_row       nfet_01v8       6.300   3.400  w 2.5  l 2    nf 4  topc 1  botc 0
device dummy_right   nfet_01v8      16.370   3.400  w 2.5  l 2    nf 1  topc 1  botc 0
device M10           nfet_01v8      19.800   3.400  w 3.5  l 2    nf 1  topc 1  botc 0
device M9            nfet_01v8      22.900   3.400  w 0.6  l 2    nf 1  topc 1  botc 0
device M17           nfet_01v8      26.200   3.400  w 1    l 0.5  nf 1  topc 1  botc 0
device M16           nfet_01v8      27.900   3.400  w 1    l 0.5  nf 1  topc 1  botc 0
device M13           nfet_01v8      29.600   3.400  w 1    l 0.5  nf 1  topc 1  botc 0

# PMOS row, gates along the bottom: clamps, vbp stack, vcp stack, vcn source
# and the inverter
device M14           pfet_01v8       6.120   8.600  w 1    l 0.5  nf 1  topc 0  botc 1
device M15           pfet_01v8       7.800   8.600  w 1    l 0.5  nf 1  topc 0  botc 1
device M4            pfet_01v8      10.500   8.600  w 6    l 2    nf 1  topc 0  botc 1
device M3            pfet_01v8_lvt  13.580   8.600  w 6.25 l 0.5  nf 1  topc 0  botc 1
device M7            pfet_01v8_lvt  15.280   8.600  w 1    l 0.7  nf 1  topc 0  botc 1
device M6            pfet_01v8      17.200   8.600  w 12.5 l 2    nf 1  topc 0  botc 1
device M8            pfet_01v8      22.720   8.600  w 6.25 l 2    nf 1  topc 0  botc 1
device M12           pfet_01v8      29.420   8.600  w 2    l 0.5  nf 1  topc 0  botc 1

# R1 turned to lie along the bottom edge, ref on its left head and vbn on its
# right head
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 R1 l 41.07 guard 0
select cell R1
clockwise 90
move to 0.885um 1.250um

# ----------------------------------------------------------------------------
# Wells, taps and rails
# ----------------------------------------------------------------------------

# The well reaches 0.2 um below the vbp strap, so that the strap couples to
# vdd rather than to the substrate.
select top cell
rect nwell    5.700  7.950 31.300 23.000

# vdd strap over the n-tap row
rect metal1   0.000 22.200 47.000 22.800
tap  nsd nsc  6.000 22.300 31.000 22.700

# vss strap along the bottom, and a second p-tap row under the NMOS joined to
# it past the right head of R1
rect metal1   0.000  0.000 47.000  0.600
tap  psd psc  0.500  0.150 46.500  0.550
tap  psd psc  2.600  2.600 46.700  3.000
rect metal1  46.450  0.000 46.950  3.000

# NMOS sources and dummies onto the p-tap row
foreach x {3.245 5.535 8.735 13.315 16.515 18.805 19.945 27.135 28.045 29.745} {
    strip $x 2.900 3.600
}

# dummy gates onto their strips
foreach {x gate} {3.245 4.390  16.515 17.660} {
    strip $x 6.000 6.445
    strip [expr {$x + 2.290}] 6.000 6.445
    rect metal1 [expr {$x - 0.115}] 6.165 [expr {$x + 2.405}] 6.445
    mcon $gate 6.305
}

# PMOS sources up to the vdd strap, the two clamps on one plate
rect metal1   7.120  9.100  8.240 22.300
strip        10.825 15.000 22.300
strip        19.815 21.500 22.300
strip        23.045 15.250 22.300
strip        29.745 11.000 22.300

# ----------------------------------------------------------------------------
# Reference, vbn and the series switch
# ----------------------------------------------------------------------------

# vbn on the row gates and the M10 gate, then out to the right edge and down
# to the right head of R1
rect locali   6.590  6.220 15.460  6.390
mcon         12.170  6.305
rect metal1  12.055  6.160 12.285  7.430
via1         12.170  7.300
mcon         21.090  7.305
via1         21.090  7.305
strip        28.835  4.500  7.435
via1         28.835  7.300
rect metal2  12.000  7.150 47.000  7.450
rect metal2  44.850  1.450 45.150  7.450
via1         45.000  1.595

# ref from the M1 drains to the M11 source and the left head of R1
via1         11.025  4.200
via1          1.935  4.200
rect metal2   1.755  4.050 11.205  4.350
strip         1.935  1.300  3.600

# ibias out to the left edge
rect metal1   0.000  5.300  1.260  5.600

# ----------------------------------------------------------------------------
# vbp and vcp
# ----------------------------------------------------------------------------

# vbp from the M2 drain to the M14 drain, and a strap under the PMOS row to
# the M4, M6 and M8 gates and the M3 drain
strip         6.445  6.000  9.200
rect metal1   6.330  8.150 24.340  8.450
foreach x {11.970 18.670 24.190} {
    mcon $x 8.780
    rect metal1 [expr {$x - 0.115}] 8.300 [expr {$x + 0.115}] 8.895
}
strip        14.695  8.300  9.200

# pb and pr between the stacked devices
rect metal1  13.000 12.000 14.020 12.400
rect metal1  16.480  9.300 17.640  9.900

# vcp from the M5 drain over the vbp strap to the M7 diode, the M3 gate and
# the M15 drain
strip        15.605  6.000  7.980
via1         15.605  7.850
rect metal2  15.445  7.720 15.765  9.760
rect locali  14.050  8.695 16.450  8.865
mcon         15.605  8.780
strip        15.605  8.665  9.200
via1         15.605  9.600
via1          8.915  9.600
rect metal2   8.735  9.440 15.765  9.760

# ----------------------------------------------------------------------------
# vcn replica
# ----------------------------------------------------------------------------

# nr between M10 and M9
rect metal1  22.120  3.600 23.160  3.900

# vcn: the M9 diode, the M17 clamp and the M8 drain
mcon         24.190  4.405
rect metal1  24.045  4.290 25.450  4.600
strip        25.335  3.600  9.200
rect metal1  25.220  3.600 26.460  3.900

# ----------------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------------

# pd on the clamp and inverter gates, out to the right edge
rect locali  26.490  4.720 31.300  4.890
mcon         31.100  4.805
rect metal1  30.985  4.690 31.215  8.895
rect metal1  30.000  8.665 31.215  8.895
mcon         30.140  8.780
rect metal1  31.000  5.300 47.000  5.600

# pdb from the inverter drains to the M11, M14 and M15 gates, on metal3
# because vbp, vcp and vbn take metal1 and metal2 below it
rect locali   6.590  8.695  8.770  8.865
foreach {x y} {1.540 8.250  7.680 8.780  30.535 3.850  30.535 9.600} {
    via1 $x $y
    via2 $x $y
}
mcon          1.540  7.805
rect metal1   1.425  7.690  1.655  8.380
mcon          7.680  8.780
rect metal3   1.290  8.000  1.790  8.930
rect metal3   1.350  8.630 30.725  8.930
rect metal3  30.345  3.680 30.725  9.770

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vdd    metal1   0.000 22.200  1.000 22.800
pin vss    metal1   0.000  0.000  1.000  0.600
pin ibias  metal1   0.000  5.300  0.500  5.600
pin vbn    metal2  46.500  7.150 47.000  7.450
pin vbp    metal1   6.330  7.000  6.560  7.500
pin vcn    metal1  25.220  6.000 25.450  6.500
pin vcp    metal2  10.000  9.440 10.500  9.760
pin pd     metal1  46.500  5.300 47.000  5.600
pin pdb    metal3   3.000  8.630  3.500  8.930

save towgain_bias
gds write towgain_bias
quit -noprompt
