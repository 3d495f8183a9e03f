# ----------------------------------------------------------------------------
# helpers.tcl    drawing procedures shared by the cell scripts
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Boxes
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {lappend corners [format %.3fum $value]}
    box {*}$corners
    paint $layer
}

# box centred on x y, square unless a height is given
proc pad {layer x y width {height {}}} {
    if {$height eq {}} {set height $width}
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# metal1 along a finger strip, 0.23 um wide as the generator draws it
proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------

# Centred on x y. The mcon pad is wider than tall by default, and a call on a
# vertical strip gives 0.23 0.29 to keep it inside the strip.
proc mcon {x y {width 0.29} {height 0.23}} {
    pad metal1 $x $y $width $height
    pad mcon   $x $y 0.17
}
proc via1 {x y} {pad metal1 $x $y 0.32; pad metal2 $x $y 0.32; pad via1 $x $y 0.26}
proc via2 {x y} {pad metal2 $x $y 0.37; pad metal3 $x $y 0.50; pad via2 $x $y 0.28}
proc via3 {x y} {pad metal3 $x $y 0.50; pad metal4 $x $y 0.50; pad via3 $x $y 0.32}

# one centred via of each level named, with the kit's own enclosures
proc vias {x y args} {
    set half {mcon 0.085 via1 0.13 via2 0.14 via3 0.16}
    foreach level $args {
        set h [dict get $half $level]
        box [format %.3fum [expr {$x - $h}]] [format %.3fum [expr {$y - $h}]] \
            [format %.3fum [expr {$x + $h}]] [format %.3fum [expr {$y + $h}]]
        sky130::${level}_draw
    }
}

# tap strip: diffusion, li and metal1, with one row of contacts along it
proc tap {diffusion contact x1 y1 x2 y2} {
    foreach layer [list $diffusion locali metal1] {rect $layer $x1 $y1 $x2 $y2}
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        set row [list [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]]
    } else {
        set row [list [expr {$xm - 0.085}] [expr {$y1 + 0.12}] [expr {$xm + 0.085}] [expr {$y2 - 0.12}]]
    }
    rect $contact {*}$row
    rect mcon     {*}$row
}

# ----------------------------------------------------------------------------
# Devices and ports
# ----------------------------------------------------------------------------

# The kit's generated device placed at x y, which for a MOS is the left edge
# of its diffusion (of its well for PMOS) and the bottom of its poly (of its
# well). Options given in the call override the defaults: no guard ring and
# no via on the gate contacts.
proc device {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name \
        guard 0 viasrc 100 viadrn 100 viagate 0 {*}$args
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}
