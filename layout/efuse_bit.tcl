# ------------------------------------------------------------------
# efuse_bit.tcl
# Dual-port eFuse bit cell layout
# ------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# sizes from the generated file beside the layout
set sizes_file [file join $::env(LAYOUT_OUT) otp16_sizes.tcl]
if {![file exists $sizes_file]} {
    error "no sizes file $sizes_file, so the layout can't be drawn (make netlists writes it)"
}
source $sizes_file

set fuse_w        $sizes(efuse_bit.fuse.w)
set fuse_l        $sizes(efuse_bit.fuse.l)
set mn1_w         $sizes(efuse_bit.mn1.w)
set mn1_l         $sizes(efuse_bit.mn1.l)
set mn1_fingers   $sizes(efuse_bit.mn1.fingers)
set mn2_w         $sizes(efuse_bit.mn2.w)
set mn2_l         $sizes(efuse_bit.mn2.l)
set mn2_fingers   $sizes(efuse_bit.mn2.fingers)

# The straps, word lines and cell height are drawn for these finger
# sizes and for two MN2 fingers. Other values stop the script rather
# than give a cell that fails DRC and LVS.
foreach {name drawn} {mn1_w 10.0 mn1_l 0.5 mn2_w 7.5 mn2_l 0.5 mn2_fingers 2} {
    if {[set $name] != $drawn} {
        error "$name is [set $name] in $sizes_file, but the floorplan is drawn for $drawn only"
    }
}

if {![string is integer -strict $mn1_fingers]} {
    error "mn1 has '$mn1_fingers' fingers in $sizes_file, not a whole number"
}
if {$mn1_fingers < 5 || $mn1_fingers > 16} {
    error "mn1 has $mn1_fingers fingers in $sizes_file, but the floorplan takes 5 to 16"
}

# generator geometry of nfet_g5v0d10v5 at l = 0.5 and w = 10
set finger_pitch  0.79
set diff_overhang 0.145
set diff_y0       -5.155
set diff_y1       4.845
set gate_pad_y    5.005

# floorplan
set cell_h        12.5
set ring_w        0.5
set tap_gap       0.52
set device_gap    1.2
set mn2_y         5.5
set mn1_y         6.3
set well_gap      1.5
set well_margin   1.0
set fuse_y        6.25
set strap_half    0.29

# Fuse heads. The contact rows start at the poly.9 spacing from the
# resistor body, because the poly between them and the link carries
# most of the head resistance.
set head_gap      0.48
set head_contact  2.9
set head_half     2.2
set head_len      [expr {$head_gap + $head_contact + 0.1}]

# Each via3 array of a column is held to the whole current of the rail,
# although met3 carries part of it. A cut takes 0.48 mA in the
# sky130_fd_sc_hd LEF.
set rail_ma       25.0
set via3_ma       0.48

proc half_width {fingers} {
    return [expr {$fingers * $::finger_pitch / 2.0 + $::diff_overhang}]
}

set mn2_x   [expr {$ring_w + 0.7 + [half_width $mn2_fingers]}]
set mn1_x0  [expr {$mn2_x + [half_width $mn2_fingers] + $device_gap}]
set mn1_x   [expr {$mn1_x0 + [half_width $mn1_fingers]}]
set mn1_x1  [expr {$mn1_x + [half_width $mn1_fingers]}]
set ring_x1 [expr {$mn1_x1 + $tap_gap + $ring_w}]
set well_x0 [expr {$ring_x1 + $well_gap}]

set strip0    [expr {$mn1_x - $mn1_fingers * $finger_pitch / 2.0}]
set strip_end [expr {$strip0 + $mn1_fingers * $finger_pitch}]
set gate_last [expr {$strip_end - $finger_pitch / 2.0}]
set diff_bot  [expr {$mn1_y + $diff_y0}]
set diff_top  [expr {$mn1_y + $diff_y1}]

set cathode_x0 [expr {$well_x0 + $well_margin}]
set fuse_x0    [expr {$cathode_x0 + $head_len}]
set fuse_x1    [expr {$fuse_x0 + $fuse_l}]
set anode_x1   [expr {$fuse_x1 + $head_len}]
set well_x1    [expr {$anode_x1 + $well_margin}]
set cell_w     $well_x1

cellname rename (UNNAMED) efuse_bit

# ------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------

device sky130_fd_pr__nfet_g5v0d10v5 $mn1_x $mn1_y \
    w $mn1_w l $mn1_l nf $mn1_fingers guard 0 topc 1 botc 0
device sky130_fd_pr__nfet_g5v0d10v5 $mn2_x $mn2_y \
    w $mn2_w l $mn2_l nf $mn2_fingers guard 0 topc 0 botc 1

# substrate ring
foreach {x0 y0 x1 y1} [list 0 0 $ring_x1 $ring_w \
                            0 [expr {$cell_h - $ring_w}] $ring_x1 $cell_h \
                            0 0 $ring_w $cell_h \
                            [expr {$ring_x1 - $ring_w}] 0 $ring_x1 $cell_h] {
    rect mvpsd $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect mvpsc [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# ------------------------------------------------------------------
# Word lines
# ------------------------------------------------------------------

rect metal1 0 [expr {$mn1_y + $gate_pad_y}] [expr {$gate_last + 0.23}] [expr {$mn1_y + 5.435}]
rect metal1 0 [expr {$mn2_y - 4.3}] [expr {$mn2_x + 0.625}] [expr {$mn2_y - 3.755}]

# ------------------------------------------------------------------
# MN1 straps
# ------------------------------------------------------------------

# The drain and source strips are widened to two via columns. Bands of
# met2 cross the fingers, FN and VSS in turn, so that no strip carries
# its current further than half a band on met1. VSS leaves upwards into
# the VSS column over the left part of MN1, and FN through a met3 plate
# over the right part, so each band carries about half the current
# sideways.
# wide met2 and met3 keep 0.28 and 0.4 um apart (met2.3b, met3.3d)
set band_gap 0.3
set band_h   [expr {($diff_top - $diff_bot - 3 * $band_gap) / 4.0}]
set bands {}
for {set k 0} {$k < 4} {incr k} {
    set y0 [expr {$diff_bot + $k * ($band_h + $band_gap)}]
    lappend bands [expr {$k % 2 == 0 ? "FN" : "VSS"}] $y0 [expr {$y0 + $band_h}]
}

# split between the VSS column and the FN plate, after a source strip
set split [expr {2 * int(($mn1_fingers + 2) / 4)}]
set vss_x0 [expr {$strip0 - $strap_half}]
set vss_x1 [expr {$strip0 + $split * $finger_pitch + $strap_half + 0.1}]
if {$vss_x1 - $vss_x0 < 3.2} {
    set vss_x1 [expr {$vss_x0 + 3.2}]
}
set plate_x0 [expr {$vss_x1 + 0.4}]
set band_x1  [expr {$strip_end + $strap_half + 0.06}]

for {set k 0} {$k <= $mn1_fingers} {incr k} {
    set x [expr {$strip0 + $k * $finger_pitch}]
    rect metal1 [expr {$x - $strap_half}] $diff_bot [expr {$x + $strap_half}] $diff_top
    set net [expr {$k % 2 == 0 ? "VSS" : "FN"}]
    foreach {band y0 y1} $bands {
        if {$band eq $net} {
            rect m2c [expr {$x - $strap_half}] [expr {$y0 + 0.03}] [expr {$x + $strap_half}] [expr {$y1 - 0.03}]
        }
    }
}

# Bands. The outer FN band and the outer VSS band reach over the ring
# for their sideways current, and the upper FN band reaches over MN2.
# The VSS band stops 0.08 um below the top edge, so that it keeps the
# 0.28 um spacing of wide met2 to the FN band of the cell above.
set fn_x1 [expr {$cathode_x0 + $head_contact}]
foreach {band y0 y1} $bands {
    if {$band eq "VSS"} {
        if {$y1 == [lindex $bands end]} {
            set y1 [expr {$cell_h - 0.08}]
        }
        rect metal2 $vss_x0 $y0 $band_x1 $y1
        rect m3c [expr {$vss_x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$vss_x1 - 0.1}] [expr {$y1 - 0.1}]
    } else {
        set x0 $vss_x0
        if {$y0 == [lindex $bands 1]} {
            set y0 0.2
        } else {
            set x0 [expr {$mn2_x - 1.035}]
        }
        rect metal2 $x0 $y0 $fn_x1 $y1
        rect m3c [expr {$plate_x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$band_x1 - 0.1}] [expr {$y1 - 0.1}]
    }
}

# FN bar from MN1 to the cathode head, and the FN plate above it
set bar_x0 [expr {$band_x1 + $band_gap}]
rect metal2 $bar_x0 0.2 $fn_x1 [expr {$cell_h - 0.2}]
rect m3c [expr {$bar_x0 + 0.1}] 0.3 [expr {$well_x0 - 0.1}] [expr {$cell_h - 0.3}]
set plate_x1 [expr {$fuse_x0 - $head_gap}]
rect metal3 $plate_x0 0.2 $plate_x1 [expr {$cell_h - 0.2}]

# ring to VSS along the top side
set ring_y0 [expr {$cell_h - $ring_w}]
rect metal1 $vss_x0 [expr {$ring_y0 + 0.05}] $band_x1 [expr {$cell_h - 0.05}]
rect mcon [expr {$vss_x0 + 0.1}] [expr {$ring_y0 + 0.12}] [expr {$band_x1 - 0.1}] [expr {$cell_h - 0.12}]
rect m2c [expr {$vss_x0 + 0.1}] [expr {$ring_y0 + 0.1}] [expr {$band_x1 - 0.1}] [expr {$cell_h - 0.1}]

# MN2 outer strips to FN, middle strip to BL
set fn_band_y0 [lindex $bands 7]
set fn_band_y1 [lindex $bands 8]
foreach dx [list [expr {-$finger_pitch}] $finger_pitch] {
    set x [expr {$mn2_x + $dx}]
    rect m2c [expr {$x - 0.16}] [expr {$fn_band_y0 + 0.05}] [expr {$x + 0.16}] [expr {$fn_band_y1 - 0.05}]
}
rect metal2 [expr {$mn2_x - 0.3}] [expr {$mn2_y - 3.5}] [expr {$mn2_x + 0.3}] [expr {$fn_band_y0 - $band_gap}]
rect m2c [expr {$mn2_x - 0.16}] [expr {$mn2_y - 3.4}] [expr {$mn2_x + 0.16}] [expr {$fn_band_y0 - 0.3}]

# ------------------------------------------------------------------
# Fuse link
# ------------------------------------------------------------------

set hy0 [expr {$fuse_y - $head_half}]
set hy1 [expr {$fuse_y + $head_half}]

rect nwell $well_x0 [expr {$hy0 - $well_margin}] $well_x1 11.0
rect mrp1 $fuse_x0 [expr {$fuse_y - $fuse_w / 2.0}] $fuse_x1 [expr {$fuse_y + $fuse_w / 2.0}]
rect poly $cathode_x0 $hy0 $fuse_x0 $hy1
rect poly $fuse_x1 $hy0 $anode_x1 $hy1

# head stacks, each level inset from the one below
set cathode_c1 [expr {$fuse_x0 - $head_gap}]
set anode_c0   [expr {$fuse_x1 + $head_gap}]
foreach {x0 x1} [list [expr {$cathode_c1 - $head_contact}] $cathode_c1 \
                      $anode_c0 [expr {$anode_c0 + $head_contact}]] {
    contact pc $x0 [expr {$hy0 + 0.1}] $x1 [expr {$hy1 - 0.1}]
    contact mcon [expr {$x0 + 0.1}] [expr {$hy0 + 0.2}] [expr {$x1 - 0.1}] [expr {$hy1 - 0.2}]
    contact m2c [expr {$x0 + 0.2}] [expr {$hy0 + 0.3}] [expr {$x1 - 0.2}] [expr {$hy1 - 0.3}]
}
contact m3c [expr {$anode_c0 + 0.3}] [expr {$hy0 + 0.3}] [expr {$anode_c0 + $head_contact - 0.3}] [expr {$hy1 - 0.3}]

# well tap on its own metal island
set tap_x [expr {($fuse_x0 + $fuse_x1) / 2.0}]
rect nsd [expr {$tap_x - 0.4}] 9.5 [expr {$tap_x + 0.4}] 10.3
contact nsc [expr {$tap_x - 0.25}] 9.65 [expr {$tap_x + 0.25}] 10.15
contact mcon [expr {$tap_x - 0.25}] 9.65 [expr {$tap_x + 0.25}] 10.15

# ------------------------------------------------------------------
# Column lines
# ------------------------------------------------------------------

set sl_x0 [expr {$anode_c0 - 0.1}]
set sl_x1 [expr {$sl_x0 + 3.3}]
rect metal3 [expr {$mn2_x - 0.5}] 0 [expr {$mn2_x + 0.5}] $cell_h
rect m3c [expr {$mn2_x - 0.2}] [expr {$mn2_y - 3.3}] [expr {$mn2_x + 0.2}] [expr {$fn_band_y0 - 0.4}]
rect metal3 $vss_x0 0 $vss_x1 $cell_h
rect metal3 $sl_x0 0 $sl_x1 $cell_h

# met4 over the program-current columns
met4_rail $vss_x0 0 $vss_x1 $cell_h
met4_rail $sl_x0 0 $sl_x1 $cell_h

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------

set pin_y0 [expr {$cell_h - 1.0}]
pin SL  metal3 $sl_x0 $pin_y0 $sl_x1 $cell_h
pin BL  metal3 [expr {$mn2_x - 0.5}] $pin_y0 [expr {$mn2_x + 0.5}] $cell_h
pin VSS metal3 $vss_x0 $pin_y0 $vss_x1 $cell_h
pin WWL metal1 0 [expr {$mn1_y + $gate_pad_y}] 0.5 [expr {$mn1_y + 5.435}] input
pin RWL metal1 0 [expr {$mn2_y - 4.3}] 0.5 [expr {$mn2_y - 3.755}] input
net_label FN metal2 $bar_x0 1.0 [expr {$bar_x0 + 0.5}] 2.0

# via3 of each column
set column_cuts {}
foreach {net x0 x1} [list SL $sl_x0 $sl_x1 VSS $vss_x0 $vss_x1] {
    set count [cut_count VIA3 $x0 0 $x1 $cell_h]
    if {$count * $via3_ma < $rail_ma} {
        error [format "the $net column carries %.1f mA, above the %.3f mA of its $count via3 cuts" \
            $rail_ma [expr {$count * $via3_ma}]]
    }
    dict set column_cuts $net $count
}

puts [format "efuse_bit cell %.3f x %.3f um" $cell_w $cell_h]
puts [format "efuse_bit columns met4 SL %.3f VSS %.3f um, via3 SL %d VSS %d" \
    [expr {$sl_x1 - $sl_x0}] [expr {$vss_x1 - $vss_x0}] [dict get $column_cuts SL] [dict get $column_cuts VSS]]

write_cell efuse_bit
quit -noprompt
