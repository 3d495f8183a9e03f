# ----------------------------------------------------------------------------
# towgain_boost_p.tcl    auxiliary amplifier of the PMOS cascode
# ----------------------------------------------------------------------------

# MIM side in um; C1 in the schematic is drawn at the same W and L, so the two
# change together
set mim_side 5.40

source [file join [file dirname [info script]] helpers.tcl]

source [file join [file dirname [info script]] helpers.tcl]

drc off
load towgain_boost_p -force

# source and drain strips of a one-finger dummy at x down to the vss rail,
# and a bar across them through its gate contact
proc dummy_on_vss {x rail top bar_low bar_high gate} {
    rect metal1 [expr {$x - 0.51}] $rail    [expr {$x - 0.28}] $top
    rect metal1 [expr {$x + 0.28}] $rail    [expr {$x + 0.51}] $top
    rect metal1 [expr {$x - 0.51}] $bar_low [expr {$x + 0.51}] $bar_high
    mcon $x $gate
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# PMOS load and cascodes
device M3     pfet_01v8        0.085  10.155   w 6.25  l 2    nf 2  topc 0  botc 1
device M4     pfet_01v8        5.225  10.155   w 6.25  l 2    nf 2  topc 0  botc 1
device M6     pfet_01v8_lvt   13.095  11.760   w 3.5   l 0.5  nf 2  topc 1  botc 0
device M5     pfet_01v8_lvt   15.285  11.760   w 3.5   l 0.5  nf 2  topc 1  botc 0

# power-down pull-up of out
device M11    pfet_01v8       11.000  13.600   w 0.5   l 0.5  nf 1  topc 0  botc 1

# input pair ABBA, tail
device DUMMY1 nfet_01v8        2.195   6.565   w 2.5   l 0.5  nf 1  topc 0  botc 1
device M1M2   nfet_01v8        3.545   6.565   w 2.5   l 0.5  nf 4  topc 0  botc 1
device DUMMY2 nfet_01v8        7.265   6.565   w 2.5   l 0.5  nf 1  topc 0  botc 1
device M0     nfet_01v8        5.125   0.815   w 4     l 2    nf 1  topc 0  botc 1

# NMOS cascodes and mirror ABBA
device M8     nfet_01v8       14.065   2.215   w 1.5   l 0.5  nf 1  topc 1  botc 0
device M7     nfet_01v8       15.645   2.215   w 1.5   l 0.5  nf 1  topc 1  botc 0
device DUMMY3 nfet_01v8       11.925   0.865   w 0.5   l 0.5  nf 1  topc 1  botc 0
device M9M10  nfet_01v8       13.275   0.865   w 0.5   l 0.5  nf 4  topc 1  botc 0
device DUMMY4 nfet_01v8       16.995   0.865   w 0.5   l 0.5  nf 1  topc 1  botc 0

# compensation, top plate on out; a smaller MIM keeps its top right corner, so
# the vdd tie and the upper out stub stay on its plates
set mim_shrink [expr {7.0 - $mim_side}]
box [expr {10.57 + $mim_shrink}]um [expr {4.24 + $mim_shrink}]um [expr {10.57 + $mim_shrink}]um [expr {4.24 + $mim_shrink}]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w $mim_side l $mim_side

# ----------------------------------------------------------------------------
# Wells, taps and rails
# ----------------------------------------------------------------------------

rect nwell      0.000   9.950  19.430  17.900

# vdd
rect nsd        0.300  17.300  19.130  17.700
rect nsc        0.420  17.415  19.010  17.585
rect locali     0.340  17.370  19.090  17.630
rect mcon       0.420  17.415  19.010  17.585
rect metal1     0.000  17.200  19.430  17.800

# vss
rect psd        0.300   0.095  19.130   0.505
rect psc        0.420   0.215  19.010   0.385
rect locali     0.340   0.170  19.090   0.430
rect mcon       0.420   0.215  19.010   0.385
rect metal1     0.000   0.000  19.430   0.600

# vss between tail and pair
rect psd        0.300   5.550  10.200   5.960
rect psc        0.420   5.670  10.080   5.840
rect locali     0.340   5.600  10.160   5.910
rect mcon       0.420   5.670  10.080   5.840
rect metal1     0.300   5.600  10.200   5.910
rect metal1     2.000   0.600   2.300   5.600

# ----------------------------------------------------------------------------
# Tail and input pair
# ----------------------------------------------------------------------------

# tail source, vbn
rect metal1     7.445   0.600   7.675   5.600
rect locali     0.340   0.895   7.415   1.065
mcon            0.600   0.980
rect metal1     0.300   0.830   0.900   1.130

# pair dummies on vss
foreach x {2.735 7.805} {dummy_on_vss $x 5.600 7.100 6.600 6.860 6.730}

# tail
via1            4.480   7.350
via1            6.060   7.350
rect metal2     4.320   7.190   6.220   7.510
via1            5.270   5.095
rect metal2     5.110   4.935   5.430   7.510

# ref on the outer gates
mcon            4.085   6.730
mcon            6.455   6.730
rect metal1     3.925   6.545   6.615   6.865
via1            4.085   6.705
rect metal2     0.300   6.545   4.245   6.865

# reg on the inner gates
rect locali     4.625   6.645   5.915   6.815
rect locali     5.720   6.160   5.890   6.815
mcon            5.805   6.245
via1            5.805   6.245
rect metal2     5.645   6.085  10.200   6.405

# fl up to M3
via1            3.690   8.760
via1            6.850   8.760
rect metal2     2.540   8.600   7.010   8.920
rect metal2     2.540   8.600   2.860  10.960
via1            2.700  10.800

# fr up to M4
rect metal1     5.155   9.400   5.385  10.000
via1            5.270  10.060
rect metal2     5.110   9.900   8.000  10.220
rect metal2     7.680   9.900   8.000  10.960
via1            7.840  10.800

# ----------------------------------------------------------------------------
# PMOS load and cascodes
# ----------------------------------------------------------------------------

# load sources, vbp
foreach x {0.41 4.99 5.55 10.13} {
    rect metal1 [expr {$x - 0.115}] 16.800 [expr {$x + 0.115}] 17.200
}
rect locali     0.555  10.250   9.985  10.420
mcon            1.500  10.335
rect metal1     1.300  10.190   1.700  10.480

# fl and fr across to the cascodes
via1            2.700  16.870
via1            7.840  16.010
rect metal2     2.540  16.710  17.350  17.030
rect metal2     7.680  15.850  15.160  16.170
foreach x {13.42 15.00} {
    rect metal1 [expr {$x - 0.115}] 15.500 [expr {$x + 0.115}] 16.170
    via1 $x 16.010
}
foreach x {15.61 17.19} {
    rect metal1 [expr {$x - 0.115}] 15.500 [expr {$x + 0.115}] 17.030
    via1 $x 16.870
}

# vcp
rect locali    13.565  15.805  18.100  15.975
mcon           17.850  15.890
rect metal1    17.600  15.740  18.100  16.040

# ----------------------------------------------------------------------------
# Output, MIM and NMOS cascodes
# ----------------------------------------------------------------------------

# out from the M6 drain down through the top plate to the M8 drain
# The via stacks stay 1.2 um off the bottom plate, which capm.2b requires of
# any other metal3.
foreach y {13.100 2.600} {
    via1 14.210 $y
    via2 14.210 $y
    via3 14.210 $y
}
rect metal4    13.960  11.000  14.460  13.350
rect metal4    13.960   2.350  14.460  [expr {4.900 + $mim_shrink}]

# bottom plate to vdd
rect metal3    18.930  11.500  19.430  17.800
via2           19.180  17.500
via1           19.180  17.500

# dl from the M5 drain to the M7 drain
via1           16.400  12.230
rect metal2    16.240   3.530  16.560  12.390
via1           15.790   3.690
rect metal2    15.630   3.530  16.560   3.850

# vcn
rect locali    14.355   4.035  17.400   4.205
mcon           17.200   4.120
rect metal1    17.000   3.950  17.500   4.290

# cascode sources down to the mirror
rect metal1    14.885   1.400  15.115   2.400
rect metal1    16.465   1.400  16.695   2.400

# ----------------------------------------------------------------------------
# Power-down pull-up
# ----------------------------------------------------------------------------

# source up to vdd, drain across to the M6 drain strip, which is out
rect metal1    11.210  14.500  11.440  17.200
via1           12.115  14.350
via1           14.210  14.350
rect metal2    11.955  14.190  14.370  14.510

# pdb on the gate contact, its metal1 wide enough for the minimum area
mcon           11.720  13.780
rect metal1    11.470  13.650  11.970  13.910

# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

# sources to vss
rect metal1    14.095   0.600  14.325   1.100
rect metal1    15.675   0.600  15.905   1.100

# nl across the outer drains
via1           13.420   1.245
via1           16.580   1.245
rect metal2    13.260   1.085  16.740   1.405

# dl on the gates, taken from the M7 drain
rect locali    13.565   1.685  16.435   1.855
mcon           15.790   1.770
rect metal1    15.675   1.655  15.905   2.400

# mirror dummies on vss
foreach x {12.465 17.535} {dummy_on_vss $x 0.600 1.700 1.655 1.885 1.770}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vdd  metal1    0.500  17.300   1.500  17.700
pin vss  metal1    0.500   0.100   1.500   0.500
pin ref  metal2    0.300   6.545   0.800   6.865
pin reg  metal2    9.700   6.085  10.200   6.405
pin out  metal4   13.960   2.350  14.460   4.400
pin vbn  metal1    0.300   0.830   0.900   1.130
pin vbp  metal1    1.300  10.190   1.700  10.480
pin vcn  metal1   17.000   3.950  17.500   4.290
pin vcp  metal1   17.600  15.740  18.100  16.040
pin pdb  metal1   11.470  13.650  11.970  13.910

save towgain_boost_p
gds write towgain_boost_p
quit -noprompt
