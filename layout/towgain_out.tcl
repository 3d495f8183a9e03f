# ----------------------------------------------------------------------------
# towgain_out.tcl    PMOS second stage with Miller capacitor and nulling resistor
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

drc off
load towgain_out -force

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# M6 and M8 in the n-well under vdd, M7 over vss. The generator's source
# strips carry out, and metal1 covers only the part of each that reaches its
# bus (viasrc), which keeps out off the M6 gates and off vbn.
device M6 pfet_01v8         2.200 15.500  w 10  l 0.25 nf 20 topc 0 botc 1 viasrc -40
device M8 pfet_01v8         0.400 17.000  w 1   l 0.5  nf 1  topc 1 botc 0 viagate 100
device M7 nfet_01v8         0.400  1.900  w 8.4 l 2    nf 10 topc 1 botc 0 viasrc 40 viagate 100

# Rz lies along the row under M6, its lower left corner kept by the turn
device R1 res_high_po_1p41 12.470 12.000  l 6.085
clockwise 90

# Cc as two units, bottom plates on out
device C1 cap_mim_m3_1     24.100  0.000  w 28.5 l 28.5
device C2 cap_mim_m3_1     55.660  0.000  w 28.5 l 28.5

# ----------------------------------------------------------------------------
# Wells, taps and rails
# ----------------------------------------------------------------------------

select top cell
rect nwell    0.000 15.000 14.400 30.400

# vdd strap over the n-tap row, vss strap over the p-tap row
rect metal1   0.000 28.900 23.900 30.400
tap  nsd nsc  0.500 29.445 14.000 29.855
rect metal1   0.000  0.000 23.900  1.500
tap  psd psc  0.500  0.545 23.400  0.955

# sources on the even strips, up to vdd and down to vss
for {set k 0} {$k <= 20} {incr k 2} {strip [expr {2.525 + 0.54 * $k}] 25.900 28.900}
for {set k 0} {$k <= 10} {incr k 2} {strip [expr {0.545 + 2.29 * $k}]  1.400  2.200}

# M8 source onto the first M6 source strip
rect metal1   1.400 17.500  2.640 17.900

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

# M6 gates at L = 0.25 take their contacts on alternate ends, so a poly bar
# joins the upper ends and in is strapped along the lower end alone
rect poly     2.630 26.100 13.220 26.490
for {set j 0} {$j < 10} {incr j} {mcon [expr {2.795 + 1.08 * $j}] 15.685}
rect metal1   0.000 15.540 13.100 15.830

# M8 drain onto in, gate out to pdb
rect metal1   0.610 15.540  0.840 17.400
rect metal1   0.000 18.515  1.350 18.745

# vbn over M7
rect metal1   0.000 10.590 23.280 10.820

# ----------------------------------------------------------------------------
# Rz and the top plates
# ----------------------------------------------------------------------------

# in down to the left end of Rz
rect metal1  12.600 13.200 13.100 15.830

# mid from the right end of Rz up to metal4 and over to C1
via1         21.640 12.705
via2         21.640 12.705
via3         21.640 12.705
rect metal4  21.390 12.455 24.800 12.955

# C1 and C2 top plates joined over the end of C1's bottom plate contact
rect metal4  50.600 28.000 52.600 30.400
rect metal4  56.100 28.000 58.100 30.400
rect metal4  50.600 29.400 58.100 30.400

# bottom plates joined in the gap
rect metal3  54.460  0.000 55.660 28.900

# ----------------------------------------------------------------------------
# out
# ----------------------------------------------------------------------------

# M6 drains to a bus over the row
for {set k 1} {$k < 20} {incr k 2} {
    set x [expr {2.525 + 0.54 * $k}]
    via1 $x 23.200
    via1 $x 24.000
}
rect metal2   2.800 22.800 24.400 24.400

# M7 drains to a bus over the row
for {set k 1} {$k < 10} {incr k 2} {
    set x [expr {0.545 + 2.29 * $k}]
    via1 $x  5.600
    via1 $x  6.400
}
rect metal2   2.500  5.200 24.400  6.800

# both buses onto the C1 bottom plate
foreach y {5.600 6.400 23.200 24.000} {
    via2 22.850 $y
    via2 23.550 $y
}
rect metal3  22.500 22.800 24.300 24.400
rect metal3  22.500  5.200 24.300  6.800

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vdd  metal1   0.000 28.900  1.000 30.400
pin vss  metal1   0.000  0.000  1.000  1.500
pin in   metal1   0.000 15.540  0.500 15.830
pin out  metal3  84.600 13.950 85.300 14.950
pin vbn  metal1   0.000 10.590  0.500 10.820
pin pdb  metal1   0.000 18.515  0.500 18.745

save towgain_out
gds write towgain_out
quit -noprompt
