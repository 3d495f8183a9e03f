# ----------------------------------------------------------------------------
# towgain_fbnet.tcl    res_high_po feedback network of the gain-of-4 stage
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

drc off
load towgain_fbnet -force

# ----------------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------------

# Seven units of 1.41/107.63 at the generator's 1.89 um pitch, turned to lie
# along x. Counted from the bottom they are a dummy, two Rf units, Rin, two Rf
# units and a dummy, so that a linear gradient cancels in Rf/Rin. Unit n has
# its centre at y = 2.705 + 1.89 (n - 1), and its head metal1 spans x 2.63
# to 4.735 on the left and 112.255 to 114.36 on the right.
box 2.60um 2.00um 2.60um 2.00um
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 row \
    w 1.41 l 107.63 nx 7 guard 0 full_metal 1
clockwise 90

# ----------------------------------------------------------------------------
# Taps and vss
# ----------------------------------------------------------------------------

select top cell

# p-tap straps along both sides of the row, joined up the left edge
rect metal1   0.000  0.800 115.400  1.300
tap  psd psc  0.500  0.845 114.900  1.255
rect metal1   0.000 15.450 115.400 15.950
tap  psd psc  0.500 15.495 114.900 15.905
rect metal1   0.000  0.800   0.500 15.950

# both ends of each dummy onto its strap
rect metal1   2.630  1.200   4.735  2.100
rect metal1 112.255  1.200 114.360  2.100
rect metal1   2.630 14.650   4.735 15.500
rect metal1 112.255 14.650 114.360 15.500

# ----------------------------------------------------------------------------
# Rf links
# ----------------------------------------------------------------------------

# Rf runs from sum through units 3, 5, 6 and 2 to out. f1 goes round the left
# head of Rin, and f3 round f1.
rect metal1   1.600  6.335   2.700  6.635
rect metal1   1.600 10.115   2.700 10.415
rect metal1   1.600  6.335   1.900 10.415
rect metal1   0.900  4.445   2.700  4.745
rect metal1   0.900 12.005   2.700 12.305
rect metal1   0.900  4.445   1.200 12.305

# f2 between the right heads of units 5 and 6
rect metal1 113.000 10.780 113.600 11.640

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# in from the left head of Rin, over the heads below it
via1          3.680  8.375
rect metal2   3.500  0.000   3.860  8.505

# sum joins the right heads of Rin and unit 3, then leaves past the row's end,
# so that its strap crosses no metal but the vss strap
rect metal1 113.000  7.000 113.600  7.860
via1        113.750  6.485
rect metal2 113.570  6.355 115.100  6.615
rect metal2 114.740  0.000 115.100  6.615

# out from the right head of unit 2
via1        113.750  4.595
rect metal2 113.570  0.000 113.930  4.725

pin in   metal2   3.500  0.000   3.860  0.500
pin sum  metal2 114.740  0.000 115.100  0.500
pin out  metal2 113.570  0.000 113.930  0.500
pin vss  metal1   0.000  0.800 115.400  1.300

save towgain_fbnet
gds write towgain_fbnet
quit -noprompt
