# ------------------------------------------------------------------
# common.tcl
# Drawing helpers shared by the cell scripts
# ------------------------------------------------------------------

snap internal

# one internal unit is 5 nm
proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {type x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $type
}

# contact with both conductors widened past the cut region
array set contact_layers {
    pc    {locali}
    nsc   {locali}
    mvpsc {locali}
    mcon  {locali metal1}
    m2c   {metal1 metal2}
    m3c   {metal2 metal3}
}

proc contact {type x0 y0 x1 y1 {margin 0.08}} {
    foreach layer $::contact_layers($type) {
        rect $layer [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
                    [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
    rect $type $x0 $y0 $x1 $y1
}

# device from the kit generator, placed with its origin at (x, y)
#
# The generator names its cell by a short hash of the parameter values,
# and a second size with the same hash is drawn over the first cell.
# Each device is therefore renamed after the parent cell at once.
set device_count 0

proc device {generator x y args} {
    set generated [magic::gencell_makecell sky130::$generator {*}$args]
    set parent [cellname list self]
    set name [format "%s_%s_%d" $parent [string map {sky130_fd_pr__ ""} $generator] [incr ::device_count]]
    cellname rename $generated $name
    box [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0 parent [um $x] [um $y]
    return $name
}

# The label is sticky (type given as -type), because Magic otherwise
# shrinks a met3 pin over stacked via2 and via3 to a sliver of plain met3.
proc pin {name type x0 y0 x1 y1 {direction inout}} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c -$type
    port make
    port $name class $direction
}

proc net_label {name type x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $type
}

# met4 over a met3 rail, joined by via3 along its length
#
# The via3 area stops 0.05 um inside the rail, and Magic keeps its cuts
# another 0.06 um inside, so a cut is at least 0.11 um from a rail end on
# the cell edge and keeps the 0.2 um via3 spacing to the abutting cell.
proc met4_rail {x0 y0 x1 y1} {
    rect metal4 $x0 $y0 $x1 $y1
    rect via3 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

# cuts of a GDS layer inside a box, as written to the GDS
proc cut_count {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    feedback clear
    cif see $layer
    set count [feedback count]
    feedback clear
    return $count
}

proc write_cell {cell} {
    set out $::env(LAYOUT_OUT)
    file mkdir $out
    select top cell
    gds write [file join $out $cell.gds]
}
