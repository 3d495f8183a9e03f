# ----------------------------------------------------------------------------
# towgain_g4.tcl    gain-of-4 macro: the six leaves and their straps
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] helpers.tcl]

drc off

# ----------------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------------

# The kit names a generated device after a hash of its parameters, so two
# leaves can carry cells of one name, and a second GDS read would take the
# first leaf's copy. Each leaf therefore flattens its devices on read, and the
# emptied device cells are deleted before the next leaf is read. A flattened
# MIM also leaves its boundary behind as the leaf's FIXED_BBOX, which is
# cleared so that the leaf keeps its drawn extent.
gds flatglob sky130_fd_pr__*
foreach leaf {towgain_bias towgain_fc towgain_boost_p towgain_boost_n towgain_out towgain_fbnet} {
    gds read [file join [file dirname [info script]] .. build layout $leaf.gds]
    foreach cell [cellname list allcells] {
        if {[string match sky130_fd_pr__* $cell]} {cellname delete $cell}
    }
    load $leaf
    property FIXED_BBOX {}
}

load towgain_g4 -force
select top cell

# origin of each leaf in the macro, after its turn
proc place {leaf x y {turn 0}} {
    getcell $leaf child 0 0 parent ${x}um ${y}um $turn
}

#     leaf               x        y     turn
place towgain_fbnet    120.900  20.530  180
place towgain_fc         8.000  23.500
place towgain_boost_n   85.000  49.000  270
place towgain_out       96.000  23.500
place towgain_bias       0.000  89.000
place towgain_boost_p   54.880  89.000

select clear

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

rect metal1     0.000   0.000 182.320   2.000
rect metal1     0.000 107.500 182.320 109.500

# vdd: bias and boost_p from above, fc down between them, boost_n through
# fc's strap, towgain_out on a drop of its own
foreach x {2.000 20.000 38.000} {rect metal1 $x 103.000 [expr {$x + 2.0}] 107.500}
foreach x {56.580 63.580 70.580} {rect metal1 $x 106.700 [expr {$x + 1.5}] 107.500}
rect metal1    53.580  78.500  54.580 107.500
rect metal1    66.055  64.500  66.655  79.300
rect metal1    62.500  78.500  66.655  79.300
rect metal1    97.000  84.600  99.000 107.500

# vss: fc, fbnet and bias up the left edge, boost_n and boost_p up the
# column beside towgain_out, towgain_out on a drop of its own
rect metal1     0.000   0.000   2.000  89.600
rect metal1     2.000  23.500   8.600  24.100
rect metal1     2.000   4.580   5.600   5.080
rect metal1    84.500   0.000  86.600  89.600
rect metal1    74.310  89.000  86.600  89.600
rect metal1   117.900  23.500 122.500  25.000
rect metal1   121.500   0.000 122.500  25.000

# ----------------------------------------------------------------------------
# Input, sum and output
# ----------------------------------------------------------------------------

# sum straight up from the network's head to the pair's inn
rect metal2     5.800  20.030   6.160  36.370
rect metal2     5.800  36.030   8.500  36.370

# vcm from inp out over the sum strap on metal3, and on to the cm pin of
# towgain_out, on metal4 once past the sp trunks of fc
rect metal2     6.800  35.230   8.500  35.570
via2            7.000  35.400
rect metal3     0.000  35.250  30.150  35.550
via3           29.900  35.400
rect metal4    29.650  35.250  96.500  35.550

# in from the far head of the network out to the right edge
rect metal2   117.040  20.030 117.400  21.800
rect metal2   117.040  21.500 182.320  21.800

# out from the Cc sheet down, under the network and up its left end
rect metal3   124.000   2.500 125.000  23.600
rect metal3     2.500   2.500 125.000   3.500
rect metal3     2.500   2.500   3.500  22.000
rect metal3     2.500  21.000   7.550  22.000
rect metal2     6.970  20.030   7.330  21.700
via2            7.150  21.500

# ----------------------------------------------------------------------------
# First stage to its neighbours
# ----------------------------------------------------------------------------

# out1 from the cascode drains to the gate of M6 in towgain_out
rect metal2    62.500  65.340  65.600  65.660
rect metal2    65.280  65.340  65.600  70.545
rect metal2    65.280  70.225  96.500  70.545

# gp up the gap beside fc, and over the gap between fc and the channel to
# the boost_p output
rect metal1    62.500  61.515  64.900  61.745
via1           64.510  61.630
via2           64.510  61.630
via3           64.510  61.630
rect metal4    64.260  61.380  64.760  80.500
rect metal4    64.260  80.000  69.340  80.500
rect metal4    68.840  80.000  69.340  91.500

# gn from the boost_n output over to the cascode gates
rect metal4    73.375  62.260  73.875  67.650
via3           73.625  67.405
rect metal3    63.450  67.255  73.875  67.555
via2           63.700  67.405
via1           63.700  67.405
rect metal1    62.500  67.290  63.900  67.520

# sp_l from the fold bus over the sources up to ref of boost_p
via2           56.880  69.100
rect metal3    56.730  69.100  57.030  95.705
via2           56.880  95.705

# sp_r from the end of the cascode bus up to reg of boost_p
rect metal4    57.250  66.450  62.130  66.750
rect metal4    61.830  66.450  62.130  95.245
via3           61.980  95.245
via2           61.980  95.245

# sn_l from its trunk to ref of boost_n on metal4, over the sn_r trunk
via3           58.345  55.835
rect metal4    58.345  55.685  66.970  55.985
via3           66.970  55.835
via2           66.970  55.835
via1           66.970  55.835

# sn_r from its trunk to reg of boost_n
rect metal3    60.545  54.725  67.335  55.025
via2           67.335  54.875
via1           67.335  54.875

# ----------------------------------------------------------------------------
# Bias lines
# ----------------------------------------------------------------------------

# track of each line in the channel over fc and in the column beside
# towgain_out; the pitch of 1.1 um keeps the coupling between lines within the
# sheet's wire loads
array set channel {vcp 81.200 vcn 82.300 vbp 83.400 vbn 84.500 pd 85.600 pdb 86.700 vbo 87.800 lp 88.900}
array set column  {vcp 87.600 pd 88.700 vcn 89.800 vbn 90.900 vbp 92.000 pdb 93.100 vbo 94.200 lp 95.300}

# metal2 along x at y, metal3 along y at x
proc across {x1 x2 y} {rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]}
proc down {x y1 y2} {rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}

# Down the gap beside the bias cell, one line a track, ordered by the height
# of its pin so that no stub crosses a track of its own layer
rect metal1    47.470  91.850  49.210  92.150
via1           49.030  92.000
via2           49.030  92.000
down           49.030  $channel(pd)  92.000

rect metal3    47.470  93.000  49.930  93.300
down           49.780  $channel(pdb) 102.780

# metal2 stubs from the bias cell's edge
#    net   pin y    track x  top of the drop
foreach {net y x top} {
    vcn   92.400   48.180   92.400
    vbn   93.850   50.580   93.850
    vbp   94.850   51.380   99.335
    vcp   97.150   52.180   97.150
    vbo   98.150   52.980   98.150
} {
    rect metal2 47.470 [expr {$y - 0.15}] [expr {$x + 0.18}] [expr {$y + 0.15}]
    via2 $x $y
    down $x $channel($net) $top
}

foreach {net x} {vcn 48.180 pd 49.030 pdb 49.780 vbn 50.580 vbp 51.380 vcp 52.180 vbo 52.980} {
    via2 $x $channel($net)
}

# channel over fc, from fc's left pins (vcp, vbp) and the left edge (pd) to
# the column
across   6.340 [expr {$column(vcp) + 0.16}] $channel(vcp)
across  48.020 [expr {$column(vcn) + 0.16}] $channel(vcn)
across   5.340 [expr {$column(vbp) + 0.16}] $channel(vbp)
across  50.420 [expr {$column(vbn) + 0.16}] $channel(vbn)
across   0.000 [expr {$column(pd)  + 0.16}] $channel(pd)
across  49.620 [expr {$column(pdb) + 0.16}] $channel(pdb)
across  52.820 [expr {$column(vbo) + 0.16}] $channel(vbo)

# boost_p from the left: vbn, vbp and pdb
via2           50.580  89.980
rect metal2    50.580  89.830  55.660  90.130
via1           55.480  89.980

via2           51.380  99.335
rect metal2    51.380  99.185  56.560  99.485
via1           56.380  99.335

via2           49.780 102.780
rect metal2    49.780 102.630  66.780 102.930
via1           66.600 102.780

# boost_p from the right: vcn and vcp
rect metal1    72.380  92.950  75.780  93.290
via1           75.580  93.120
via2           75.580  93.120
down           75.580  $channel(vcn)  93.120
via2           75.580  $channel(vcn)

rect metal1    72.680 104.740  76.580 105.040
via1           76.380 104.890
via2           76.380 104.890
down           76.380  $channel(vcp) 104.890
via2           76.380  $channel(vcp)

# vcn down into fc onto the NMOS cascode gates
via2           59.100  $channel(vcn)
down           59.100  67.405  $channel(vcn)
via2           59.100  67.405
via1           59.100  67.405

# vcp and vbp down the left side onto fc's pins
via2            6.500  $channel(vcp)
down            6.500  61.630  $channel(vcp)
via2            6.500  61.630
via1            6.500  61.630
rect metal1     6.300  61.515   8.500  61.745

via2            5.500  $channel(vbp)
down            5.500  67.980  $channel(vbp)
via2            5.500  67.980
rect metal2     5.300  67.820   8.500  68.140

# column between boost_n and towgain_out, each line from its channel track
# down to its lowest tap
foreach {net bottom} {vcp 65.900 pd 57.200 vcn 63.685 vbn 32.305 vbp 47.800 pdb 69.330 vbo 35.800} {
    via2 $column($net) $channel($net)
    down $column($net) $bottom $channel($net)
    via2 $column($net) $bottom
}

# boost_n: vcp and pd out over its top, vcn and vbn out to the right, vbp
# out under its bottom
via1           74.160  63.685
rect metal2    74.030  63.555  74.290  66.050
across         74.030  [expr {$column(vcp) + 0.16}] 65.900

rect metal1    82.585  64.040  82.815  65.500
via1           82.700  65.300
rect metal2    82.540  65.150  [expr {$column(pd) + 0.16}]  65.450
via2           $column(pd)  65.300

via1           84.180  63.685
across         84.020  [expr {$column(vcn) + 0.16}] 63.685

via1           84.180  50.585
across         84.020  [expr {$column(vbn) + 0.16}] 50.585
via2           $column(vbn)  50.585

via1           67.335  50.670
rect metal2    67.200  47.640  67.470  50.670
across         67.200  [expr {$column(vbp) + 0.16}] 47.800

# towgain_out from the left: vbn, vbo (with fc's), pd and pdb
rect metal1    95.200  32.190  96.445  32.420
via1           95.400  32.305
across         [expr {$column(vbn) - 0.16}]  95.560  32.305

rect metal2    62.500  35.650  96.500  35.950
rect metal2    [expr {$column(vbo) - 0.16}]  35.045  96.500  35.950

rect metal1    95.200  57.080  96.500  57.320
via1           95.400  57.200
across         [expr {$column(pd) - 0.16}]  95.560  57.200

across         [expr {$column(pdb) - 0.16}]  96.500  69.330

# lp from the left edge along the channel, up to the pin of towgain_bias on
# metal4 and down the column onto the pin of towgain_out on metal3
across          0.000 [expr {$column(lp) + 0.16}] $channel(lp)
vias            9.170 $channel(lp) via2 via3
pad  metal3     9.170 $channel(lp) 0.50
pad  metal4     9.170 $channel(lp) 0.50
rect metal4     9.020 $channel(lp)  9.320  89.500
via2           $column(lp) $channel(lp)
down           $column(lp) 52.800 $channel(lp)
rect metal3    [expr {$column(lp) - 0.15}]  52.800  96.500  53.100

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin vdd    metal1     0.000 107.500 182.320 109.500
pin vss    metal1     0.000   0.000 182.320   2.000
pin ibias  metal1     0.000  94.750   0.500  95.050
pin pd     metal2     0.000  85.440   0.500  85.760
pin lp     metal2     0.000  88.740   0.500  89.060
pin vcm    metal3     0.000  35.250   0.500  35.550
pin in     metal2   181.820  21.500 182.320  21.800
pin out    metal3   181.820  52.500 182.320  56.500

gds write towgain_g4
quit -noprompt
