# ----------------------------------------------------------------------------
# abstract.tcl    LEF abstract of a drawn cell from its GDS
# ----------------------------------------------------------------------------

drc off

set cell $::env(CELL)
gds read [file join [file dirname [info script]] .. build layout $cell.gds]
load $cell
select top cell

# The cell scripts draw plain labels, so each label of the top cell is made a
# port here. The leaves' labels stay labels.
port makeall

# A missing rail label would leave the box on another port, so the run stops
# there and writes no LEF.
foreach {name use} {vdd power vss ground} {
    findlabel $name
    if {[port name] ne $name} {error "no port $name in $cell"}
    port use $use
}

# Pins are the labelled areas, and the rest of each net goes under the
# obstructions that cover every layer's extent.
lef write $cell -hide -pinonly
quit -noprompt
