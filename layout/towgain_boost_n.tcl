# ----------------------------------------------------------------------------
# towgain_boost_n.tcl    layout of the NMOS cascode boost amplifier
# ----------------------------------------------------------------------------

# C1 side in um, equal to its W and L in the schematic
set mim_side 5.14

source [file join [file dirname [info script]] helpers.tcl]

source [file join [file dirname [info script]] helpers.tcl]

drc off
load towgain_boost_n -force

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# PMOS row, pair holding m1 and m2 and mirror holding m9 and m10
#      name                type           x      y       w    l    nf   contacts
device m0                  pfet_01v8      0.20   7.035  w 10  l 2    nf 1 topc 1 botc 0
device pair_dummy_left     pfet_01v8_lvt  3.06   7.035  w 10  l 0.35 nf 1 topc 1 botc 0
device pair                pfet_01v8_lvt  4.27   7.035  w 10  l 0.35 nf 4 topc 1 botc 0
device pair_dummy_right    pfet_01v8_lvt  7.40   7.035  w 10  l 0.35 nf 1 topc 1 botc 0
device mirror_dummy_left   pfet_01v8      8.80  15.550  w 2   l 0.5  nf 1 topc 1 botc 0
device mirror              pfet_01v8     10.16  15.360  w 2   l 0.5  nf 4 topc 0 botc 1
device mirror_dummy_right  pfet_01v8     13.89  15.550  w 2   l 0.5  nf 1 topc 1 botc 0
device m7                  pfet_01v8_lvt 10.16  10.660  w 3.5 l 0.5  nf 2 topc 0 botc 1
device m8                  pfet_01v8_lvt 12.31  10.660  w 3.5 l 0.5  nf 2 topc 0 botc 1

# NMOS row, sink holding m3 and m4
device sink                nfet_01v8      0.30   0.630  w 2.5 l 2    nf 4 topc 0 botc 1
device m5                  nfet_01v8     11.13   0.630  w 1.5 l 0.5  nf 1 topc 0 botc 1
device m6                  nfet_01v8     13.28   0.630  w 1.5 l 0.5  nf 1 topc 0 botc 1

# power-down pull-down of out
device m11                 nfet_01v8     14.70   1.000  w 0.5 l 0.5  nf 1 topc 1 botc 0

# Compensation capacitor. Its right edge and bottom stay put when the side
# changes, so the bottom plate tie and both out stubs keep their overlap.
set mim_x [expr {13.80 - $mim_side}]
box ${mim_x}um 3.63um ${mim_x}um 3.63um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1 w $mim_side l $mim_side

# ----------------------------------------------------------------------------
# Wells and taps
# ----------------------------------------------------------------------------

rect nwell   0.20   7.165  15.33  19.000

# vdd strap
rect nsd     0.38  18.465  15.15  18.815
rect nsc     0.50  18.555  15.03  18.725
rect li      0.42  18.475  15.11  18.805
rect mcon    0.50  18.555  15.03  18.725
rect m1      0.00  18.345  15.70  18.945

# vss strap
rect psd     0.30   0.130  15.57   0.450
rect psc     0.42   0.180  15.45   0.350
rect li      0.34   0.100  15.53   0.430
rect mcon    0.42   0.180  15.45   0.350
rect m1      0.00   0.000  15.70   0.500

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

# m0 source and the dummies
rect m1      0.41  17.345   0.64  18.380
rect m1      3.27  17.345   4.14  18.380
rect m1      7.61  17.345   8.48  18.380
rect m1      9.01  17.860  10.03  18.380
rect m1     14.10  17.860  15.12  18.380
vias  3.705 17.665 mcon
vias  8.045 17.665 mcon
vias  9.520 18.180 mcon
vias 14.610 18.180 mcon

# mirror sources
rect m1     11.16  17.860  11.39  18.380
rect m1     12.74  17.860  12.97  18.380

# sink sources
rect m1      2.62   0.300   2.85   1.070
rect m1      7.20   0.300   7.43   1.070

# capacitor bottom plate
rect m3     15.20   0.060  15.66   3.700
vias 15.430 0.250 via1 via2

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

# input pair in ABBA, ref on the outer fingers and reg on the inner
rect li      5.38  17.580   6.37  17.750
rect li      4.74  17.580   5.09  18.145
rect li      6.66  17.580   7.01  18.145
rect li      4.74  17.975   7.01  18.145
vias 5.875 17.665 mcon
vias 6.835 18.060 mcon

# bias gates
vias 1.670 17.665 mcon
rect li      0.59   0.710   9.46   0.880
vias 1.585 0.795 mcon
rect li     11.42   0.710  15.00   0.880
vias 14.685 0.795 mcon
rect li     10.63  10.755  15.00  10.925
vias 14.685 10.840 mcon

# mirror gates to the m7 drain
rect li     10.63  15.455  13.50  15.625
vias 11.275 15.540 mcon

# ----------------------------------------------------------------------------
# Signal nets
# ----------------------------------------------------------------------------

# tail
rect m2      2.635 16.665   6.695 17.025
foreach x {2.815 5.235 6.515} { vias $x 16.845 via1 }

# fl and fr, from the pair and sinks to the cascode sources
rect m1      0.33   3.570   0.56   5.330
rect m1      4.91   3.570   5.14   4.630
rect m1      9.49   3.570   9.72   5.330
rect m1      4.48   5.070   4.71   7.345
rect m1      5.76   4.370   5.99   7.345
rect m1      7.04   5.070   7.27   7.345
rect m1     11.95   2.570  12.18   5.330
rect m1     14.10   2.570  14.33   4.630
rect m2      0.315  5.020  12.245  5.380
rect m2      4.845  4.320  14.395  4.680
foreach x {0.445 4.595 7.155 9.605 12.065} { vias $x 5.200 via1 }
foreach x {5.025 5.875 14.215}             { vias $x 4.500 via1 }

# dl, from m5 up through m7 to the mirror gates
rect m1     11.16   2.570  11.39  15.685

# pl and pr, from the mirror drains to the cascode sources
rect m1     10.37  14.660  10.60  15.860
rect m1     11.95  14.660  12.18  15.090
rect m1     13.53  14.830  13.76  15.860
rect m1     11.95  15.330  12.18  15.860
rect m1     12.52  14.660  12.75  15.590
rect m1     14.10  14.660  14.33  15.590
rect m2     10.305 14.780  13.825 15.140
rect m2     11.885 15.280  14.395 15.640
foreach x {10.485 12.065 13.645} { vias $x 14.960 via1 }
foreach x {12.065 12.635 14.215} { vias $x 15.460 via1 }

# Out stacks sit on the m8 and m6 drain strips, because their metal3 must
# keep 1.2 um from the bottom plate (capm.2b). Metal4 stubs reach the top plate.
rect m3     13.125 11.235  13.725 11.685
vias 13.425 11.460 via1 via2 via3
rect m4     13.26   6.000  13.59  11.625
rect m3     13.125  1.975  13.725  2.425
vias 13.425  2.200 via1 via2 via3
rect m4     13.26   2.035  13.59   4.200

# ----------------------------------------------------------------------------
# Power-down pull-down
# ----------------------------------------------------------------------------

# source down to vss, drain across to the out stack on the m6 drain
rect m1     15.52   0.500  15.75   1.200
vias 14.845 1.380 via1
rect m2     14.685  1.220  15.005  2.360
rect m2     13.265  2.040  15.005  2.360

# pd on the gate contact, raised clear of the drain, its metal1 wide enough
# for the minimum area
rect li     15.155  1.820  15.325  2.400
vias 15.240 2.300 mcon
rect m1     15.040  2.185  15.440  2.415

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vdd  m1   0.00  18.345   15.70  18.945
pin vss  m1   0.00   0.000   15.70   0.500
pin ref  m1   6.535 17.945    7.135 18.175
pin reg  m1   5.625 17.520    6.125 17.810
pin out  m4  13.26  10.400   13.59  11.000
pin vbn  m1   1.335  0.680    1.835  0.910
pin vbp  m1   1.420 17.520    1.920 17.810
pin vcn  m1  14.435  0.680   14.935  0.910
pin vcp  m1  14.435 10.725   14.935 10.955
pin pd   m1  15.040  2.185   15.440  2.415

save towgain_boost_n
gds write towgain_boost_n
quit -noprompt
