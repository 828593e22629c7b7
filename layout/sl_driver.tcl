# ------------------------------------------------------------------
# sl_driver.tcl
# Source-line driver layout
# ------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# sizes from the generated file beside the layout
set sizes_file [file join $::env(LAYOUT_OUT) otp16_sizes.tcl]
if {![file exists $sizes_file]} {
    error "no sizes file $sizes_file, so the layout can't be drawn (make netlists writes it)"
}
source $sizes_file

set buffer_devices {mnb1 mpb1 mnb2 mpb2 mnb3 mpb3}
foreach name [concat $buffer_devices mp mn] {
    foreach key {w l fingers} {
        set size_key sl_driver.$name.$key
        if {![info exists sizes($size_key)]} {
            error "$size_key is missing from $sizes_file"
        }
        set value $sizes($size_key)
        if {$key eq "fingers" && ![string is integer -strict $value]} {
            error "$size_key is '$value' in $sizes_file, not a whole number"
        }
        if {![string is double -strict $value]} {
            error "$size_key is '$value' in $sizes_file, not a number"
        }
        set ${name}_$key $value
    }
}

# ------------------------------------------------------------------
# Floorplan limits
# ------------------------------------------------------------------

# Largest program current (ff, 0 C, with margin) and the DC figures of
# the sky130_fd_sc_hd technology LEF, which every wire and cut from VDD
# through MP to SL must meet. li1 and licon have no figure there.
set program_ma    22.0
set met3_ma_um    6.8
set mcon_ma       0.36
set via_ma        0.29
set via2_ma       0.48
set via3_ma       0.48

set strap_w       3.6
set tooth_w       0.38
set row_fingers   30
set max_rows      8

if {$strap_w * $met3_ma_um < $program_ma} {
    error "a met3 strap of $strap_w um is too narrow for $program_ma mA"
}

# The via3 of the SL and VSS straps are held to the whole current of a
# column rail, which allows for a larger MN1 and MP than the figure
# above, although met3 carries part of it.
set rail_ma       25.0

# MN sits beside the top row at the same height. A buffer stage joins
# its sources to the guard ring, which reaches only the outer strips.
foreach {name drawn} {mp_w 10.0 mp_l 0.5 mn_w 10.0 mn_l 0.5} {
    if {[set $name] != $drawn} {
        error "$name is [set $name] in $sizes_file, but the floorplan is drawn for $drawn only"
    }
}
foreach name $buffer_devices {
    if {[set ${name}_l] != 0.5} {
        error "${name}_l is [set ${name}_l] in $sizes_file, but the floorplan is drawn for 0.5 only"
    }
    if {[set ${name}_fingers] ni {1 2}} {
        error "${name}_fingers is [set ${name}_fingers] in $sizes_file, but the buffer is drawn for 1 or 2 fingers only"
    }
    if {[set ${name}_w] < 1.0 || [set ${name}_w] > 20.0} {
        error "${name}_w is [set ${name}_w] in $sizes_file, but the buffer is drawn for 1 to 20 um only"
    }
}
if {$mn_fingers < 1 || $mn_fingers > 8} {
    error "mn_fingers is $mn_fingers in $sizes_file, but the floorplan is drawn for 1 to 8 only"
}

# An inner strip of MP carries the current of two fingers up its met3
# tooth, which sets the fewest fingers.
set min_fingers [expr {int(ceil(2.0 * $program_ma / ($tooth_w * $met3_ma_um)))}]
set max_fingers [expr {$max_rows * $row_fingers}]
if {$mp_fingers < $min_fingers || $mp_fingers > $max_fingers} {
    error "mp_fingers is $mp_fingers in $sizes_file, but the floorplan is drawn for $min_fingers to $max_fingers only"
}

# ------------------------------------------------------------------
# Generator geometry
# ------------------------------------------------------------------

# g5v0d10v5 at l = 0.5, gate contacts at both ends, diffusion centred
set finger_pitch  0.79
set diff_overhang 0.145
set strip_half    0.16
set ring_li       0.61
set ring_li_w     0.17
set pfet_ring_y   1.095
set nfet_ring_y   1.05
set pfet_well_x   1.0
set pfet_well_y   1.485
set nfet_hvi_x    0.855
set pfet_pad      {0.205 0.435}
set nfet_pad      {0.16 0.39}

proc half_width {fingers} {
    return [expr {$fingers * $::finger_pitch / 2.0 + $::diff_overhang}]
}

proc strip_x {x fingers k} {
    return [expr {$x + ($k - $fingers / 2.0) * $::finger_pitch}]
}

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

set rows        [expr {int(ceil(double($mp_fingers) / $row_fingers))}]
set row_max     [expr {int(ceil(double($mp_fingers) / $rows))}]
set row_short   [expr {$rows * $row_max - $mp_fingers}]
set row_pitch   14.0
set bus_gap     0.2
set tooth_gap   0.45
set well_gap    2.1
set band_gap    1.6
set trunk_gap   0.6

set vss_rail    {0.3 1.1}
set vdd_rail    {1.4 2.2}
set band_y      4.0
set bar_y0      [expr {$band_y - [lindex $pfet_pad 1]}]
set bar_y1      [expr {$band_y - [lindex $nfet_pad 0]}]
set out_y0      [expr {$band_y + 0.34}]
set out_y1      [expr {$band_y + 0.66}]

set vdd_x0      0.0
set vdd_x1      $strap_w
set mp_x        [expr {$vdd_x1 + $trunk_gap + [half_width $row_max] - $diff_overhang}]
set mp_strip0   [strip_x $mp_x $row_max 0]
set mp_strip1   [strip_x $mp_x $row_max $row_max]
set mp_well_x0  [expr {$mp_x - [half_width $row_max] - $pfet_well_x}]
set mp_well_x1  [expr {$mp_x + [half_width $row_max] + $pfet_well_x}]

cellname rename (UNNAMED) sl_driver

# ------------------------------------------------------------------
# Gate buffer
# ------------------------------------------------------------------

# stages side by side, diffusion bottoms aligned
set cursor 0.6
set band_top $band_y
set stage_x {}
foreach name $buffer_devices {
    set fingers [set ${name}_fingers]
    set w       [set ${name}_w]
    set half    [half_width $fingers]
    if {[string index $name 1] eq "p"} {
        set generator sky130_fd_pr__pfet_g5v0d10v5
        set outer     [expr {$half + $pfet_well_x}]
        set ring_y    $pfet_ring_y
        set rail      $vdd_rail
        set band_top  [expr {max($band_top, $band_y + $w + $pfet_well_y)}]
    } else {
        set generator sky130_fd_pr__nfet_g5v0d10v5
        set outer     [expr {$half + $nfet_hvi_x}]
        set ring_y    $nfet_ring_y
        set rail      $vss_rail
    }
    set x [expr {$cursor + $outer}]
    set y [expr {$band_y + $w / 2.0}]
    device $generator $x $y w $w l 0.5 nf $fingers guard 1 topc 1 botc 1
    dict set stage_x $name $x
    set cursor [expr {$x + $outer + $band_gap}]

    # sources to the ring
    set ring_x [expr {$half + $ring_li - $ring_li_w / 2.0}]
    rect locali [expr {$x - $ring_x}] [expr {$y - 0.2}] [strip_x $x $fingers 0] [expr {$y + 0.2}]
    if {$fingers == 2} {
        rect locali [strip_x $x $fingers 2] [expr {$y - 0.2}] [expr {$x + $ring_x}] [expr {$y + 0.2}]
    }

    # ring to rail
    set ring_yc [expr {$band_y - $ring_y + $ring_li_w / 2.0}]
    contact mcon [expr {$x - 0.3}] [expr {$ring_yc - 0.085}] [expr {$x + 0.3}] [expr {$ring_yc + 0.085}]
    rect metal1 [expr {$x - 0.38}] [lindex $rail 0] [expr {$x + 0.38}] $ring_yc
    rect m2c [expr {$x - 0.3}] [expr {[lindex $rail 0] + 0.1}] [expr {$x + 0.3}] [expr {[lindex $rail 1] - 0.1}]

    # drains on the stage output
    for {set k 1} {$k <= $fingers} {incr k 2} {
        set sx [strip_x $x $fingers $k]
        rect m2c [expr {$sx - $strip_half}] $out_y0 [expr {$sx + $strip_half}] $out_y1
    }
}
set band_x1 [expr {$cursor - $band_gap}]

# GATE line beside MP
set gate_x0 [expr {max($band_x1, $mp_well_x1) + 0.5}]
set gate_x1 [expr {$gate_x0 + 0.4}]

# inputs on the lower gate contacts, outputs on met2
set input_x 0.0
set stage 0
foreach {nname pname} $buffer_devices {
    incr stage
    set nx [dict get $stage_x $nname]
    set px [dict get $stage_x $pname]
    set pfingers [set ${pname}_fingers]
    set last_gate [expr {[strip_x $px $pfingers $pfingers] - $finger_pitch / 2.0}]
    rect metal1 $input_x $bar_y0 [expr {$last_gate + 0.23}] $bar_y1
    if {$stage == 1} {
        pin PGM_EN metal1 0 $bar_y0 0.5 $bar_y1 input
    }

    set first_drain [strip_x $nx [set ${nname}_fingers] 1]
    if {$stage < 3} {
        set next_x [dict get $stage_x [lindex $buffer_devices [expr {2 * $stage}]]]
        set next_half [half_width [set [lindex $buffer_devices [expr {2 * $stage}]]_fingers]]
        set via_x [expr {$next_x - $next_half - $nfet_hvi_x - $band_gap / 2.0}]
        rect metal2 [expr {$first_drain - $strip_half}] $out_y0 [expr {$via_x + 0.16}] $out_y1
        rect metal2 [expr {$via_x - 0.16}] [expr {$bar_y0 - 0.0225}] [expr {$via_x + 0.16}] $out_y1
        rect m2c [expr {$via_x - 0.16}] [expr {$bar_y0 - 0.0225}] [expr {$via_x + 0.16}] [expr {$bar_y1 + 0.0225}]
        set input_x [expr {$via_x - 0.25}]
    } else {
        rect metal2 [expr {$first_drain - $strip_half}] $out_y0 $gate_x1 $out_y1
    }
}

# VDD rail
rect metal2 0.2 [lindex $vdd_rail 0] [expr {[dict get $stage_x mpb3] + 0.5}] [lindex $vdd_rail 1]
rect m3c 0.4 [expr {[lindex $vdd_rail 0] + 0.1}] [expr {$vdd_x1 - 0.4}] [expr {[lindex $vdd_rail 1] - 0.1}]

# ------------------------------------------------------------------
# Source-line PMOS
# ------------------------------------------------------------------

# Even strips are VDD and odd strips SL. Vias and via2 cover each strip
# along its length, so met1 and met2 carry current only between
# neighbouring cuts, and a met3 tooth takes it to the bus of its net.
# The buses between the rows alternate, VDD below the first row.
set row1_y [expr {$band_top + $well_gap + $pfet_well_y}]
set row_list {}
for {set row 1} {$row <= $rows} {incr row} {
    set fingers [expr {$row <= $rows - $row_short ? $row_max : $row_max - 1}]
    lappend row_list $fingers
    set x [expr {$mp_strip0 + $fingers / 2.0 * $finger_pitch}]
    set y0 [expr {$row1_y + ($row - 1) * $row_pitch}]
    set y1 [expr {$y0 + $mp_w}]
    device sky130_fd_pr__pfet_g5v0d10v5 $x [expr {$y0 + $mp_w / 2.0}] \
        w $mp_w l $mp_l nf $fingers guard 1 topc 1 botc 1
    set sl_above [expr {$row % 2 == 1}]

    # well tap to the first VDD strip
    set ring_x [expr {[half_width $fingers] + $ring_li - $ring_li_w / 2.0}]
    rect locali [expr {$x - $ring_x}] [expr {($y0 + $y1) / 2.0 - 0.2}] \
        [strip_x $x $fingers 0] [expr {($y0 + $y1) / 2.0 + 0.2}]

    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [strip_x $x $fingers $k]
        set drain [expr {$k % 2 == 1}]
        rect m2c [expr {$sx - $strip_half}] $y0 [expr {$sx + $strip_half}] $y1

        # tooth and via2
        if {$drain == $sl_above} {
            set t0 [expr {$y0 + $tooth_gap}]
            set t1 [expr {$y1 + $bus_gap}]
            set c0 [expr {$y0 + $tooth_gap + 0.05}]
            set c1 [expr {$y1 - 0.05}]
        } else {
            set t0 [expr {$y0 - $bus_gap}]
            set t1 [expr {$y1 - $tooth_gap}]
            set c0 [expr {$y0 + 0.05}]
            set c1 [expr {$y1 - $tooth_gap - 0.05}]
        }
        rect metal3 [expr {$sx - $tooth_w / 2.0}] $t0 [expr {$sx + $tooth_w / 2.0}] $t1
        rect m3c [expr {$sx - $strip_half}] $c0 [expr {$sx + $strip_half}] $c1
        if {$row == 1 && $k == 2} {
            set source_strip [list $sx $y0 $y1]
        }
        if {$row == 1 && $k == 1} {
            set drain_strip [list $sx $y0 $y1]
        }
    }

    # gate bar
    set bar0 [expr {$y1 + [lindex $nfet_pad 0]}]
    set bar1 [expr {$y1 + [lindex $pfet_pad 1]}]
    rect metal1 [expr {[strip_x $x $fingers 0] + $finger_pitch / 2.0 - 0.23}] $bar0 $gate_x1 $bar1
    rect m2c [expr {$gate_x0 + 0.04}] [expr {$bar0 - 0.0225}] [expr {$gate_x1 - 0.04}] [expr {$bar1 + 0.0225}]
    set top_row_y1 $y1
}

set mp_y0 [expr {$row1_y - $pfet_well_y}]
set mp_y1 [expr {$top_row_y1 + $pfet_well_y}]
rect nwell $mp_well_x0 $mp_y0 $mp_well_x1 $mp_y1

# ------------------------------------------------------------------
# Source-line hold NMOS
# ------------------------------------------------------------------

# beside the top row, on its gate bar
set mn_half  [half_width $mn_fingers]
set mn_x     [expr {max($gate_x1 + 0.6, $mp_well_x1 + $well_gap) + $mn_half + $nfet_hvi_x}]
set mn_y0    [expr {$top_row_y1 - $mn_w}]
set mn_y1    $top_row_y1
device sky130_fd_pr__nfet_g5v0d10v5 $mn_x [expr {$mn_y0 + $mn_w / 2.0}] \
    w $mn_w l $mn_l nf $mn_fingers guard 1 topc 1 botc 1

set ring_x [expr {$mn_half + $ring_li - $ring_li_w / 2.0}]
rect locali [expr {$mn_x - $ring_x}] [expr {($mn_y0 + $mn_y1) / 2.0 - 0.2}] \
    [strip_x $mn_x $mn_fingers 0] [expr {($mn_y0 + $mn_y1) / 2.0 + 0.2}]
rect metal1 $gate_x1 [expr {$mn_y1 + [lindex $nfet_pad 0]}] \
    [expr {[strip_x $mn_x $mn_fingers $mn_fingers] - $finger_pitch / 2.0 + 0.23}] \
    [expr {$mn_y1 + [lindex $pfet_pad 1]}]

# drain bar to SL near the top, source bar to VSS near the bottom
set mn_last_drain  [strip_x $mn_x $mn_fingers [expr {$mn_fingers % 2 ? $mn_fingers : $mn_fingers - 1}]]
for {set k 0} {$k <= $mn_fingers} {incr k} {
    set sx [strip_x $mn_x $mn_fingers $k]
    if {$k % 2} {
        rect m2c [expr {$sx - $strip_half}] [expr {$mn_y1 - 1.5}] [expr {$sx + $strip_half}] [expr {$mn_y1 - 0.3}]
    } else {
        rect m2c [expr {$sx - $strip_half}] [expr {$mn_y0 + 0.3}] [expr {$sx + $strip_half}] [expr {$mn_y0 + 1.5}]
    }
}

set sl_x0  [expr {$mp_strip1 + $tooth_w / 2.0 + 0.41}]
set sl_x1  [expr {max($sl_x0 + $strap_w, $mn_last_drain + 0.5)}]
set vss_x0 [expr {$sl_x1 + 1.0}]
set vss_x1 [expr {$vss_x0 + $strap_w}]
set cell_w $vss_x1
set cell_h [expr {$top_row_y1 + $bus_gap + $strap_w + 0.2}]

rect metal2 [expr {[strip_x $mn_x $mn_fingers 1] - $strip_half}] [expr {$mn_y1 - 1.5}] \
    [expr {$mn_last_drain + $strip_half}] [expr {$mn_y1 - 0.3}]
rect m3c [expr {[strip_x $mn_x $mn_fingers 1] - 0.1}] [expr {$mn_y1 - 1.4}] \
    [expr {min($sl_x1 - 0.15, $mn_last_drain + 0.1)}] [expr {$mn_y1 - 0.4}]
rect metal2 [expr {[strip_x $mn_x $mn_fingers 0] - $strip_half}] [expr {$mn_y0 + 0.3}] \
    [expr {$vss_x0 + 2.0}] [expr {$mn_y0 + 1.5}]
rect m3c [expr {$vss_x0 + 0.3}] [expr {$mn_y0 + 0.4}] [expr {$vss_x0 + 1.8}] [expr {$mn_y0 + 1.4}]

# ------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------

# buses, VDD trunk on the left, SL trunk on the right
set vdd_top 0
set sl_bottom $cell_h
for {set bus 0} {$bus <= $rows} {incr bus} {
    set b0 [expr {$row1_y + $bus * $row_pitch - $row_pitch + $mp_w + $bus_gap}]
    set b1 [expr {$b0 + $strap_w}]
    if {$bus % 2} {
        rect metal3 [expr {$mp_strip0 + $finger_pitch - $tooth_w / 2.0}] $b0 $sl_x1 $b1
        set sl_bottom [expr {min($sl_bottom, $b0)}]
    } else {
        rect metal3 $vdd_x0 $b0 [expr {$mp_strip1 + $tooth_w / 2.0}] $b1
        set vdd_top [expr {max($vdd_top, $b1)}]
    }
}
set sl_bottom [expr {min($sl_bottom, $mn_y1 - 1.6)}]
rect metal3 $vdd_x0 0 $vdd_x1 $vdd_top
rect metal3 $sl_x0 $sl_bottom $sl_x1 $cell_h
rect metal3 $vss_x0 0 $vss_x1 $cell_h

# met4 straps, where the met4 of the column lands
met4_rail $sl_x0 $sl_bottom $sl_x1 $cell_h
met4_rail $vss_x0 0 $vss_x1 $cell_h

# VSS rail and GATE line
rect metal2 0.2 [lindex $vss_rail 0] [expr {$vss_x1 - 0.2}] [lindex $vss_rail 1]
rect m3c [expr {$vss_x0 + 0.3}] [expr {[lindex $vss_rail 0] + 0.1}] \
    [expr {$vss_x1 - 0.3}] [expr {[lindex $vss_rail 1] - 0.1}]
rect metal2 $gate_x0 $out_y0 $gate_x1 [expr {$top_row_y1 + [lindex $pfet_pad 1] + 0.0225}]
net_label GATE metal2 $gate_x0 $out_y0 $gate_x1 [expr {$out_y0 + 1.0}]

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------

pin VDD metal3 $vdd_x0 0 $vdd_x1 1.0
pin SL  metal3 $sl_x0 [expr {$cell_h - 1.0}] $sl_x1 $cell_h
pin VSS metal3 $vss_x0 0 $vss_x1 $cell_h

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# cuts over one inner strip of each net
proc cuts {layer strip} {
    lassign $strip x y0 y1
    return [cut_count $layer [expr {$x - 0.3}] [expr {$y0 - 0.1}] [expr {$x + 0.3}] [expr {$y1 + 0.1}]]
}

set strip_ma [expr {2.0 * $program_ma / $mp_fingers}]
set strip_cuts {}
foreach {net strip} [list VDD $source_strip SL $drain_strip] {
    set counts {}
    foreach {layer name limit} [list MCON mcon $mcon_ma VIA1 via $via_ma VIA2 via2 $via2_ma] {
        set count [cuts $layer $strip]
        if {$count * $limit < $strip_ma} {
            error [format "an inner $net strip carries %.3f mA, above the %.3f mA of its $count $name cuts" \
                $strip_ma [expr {$count * $limit}]]
        }
        lappend counts $name $count
    }
    dict set strip_cuts $net $counts
}

set strap_cuts {}
foreach {net x0 y0 x1} [list SL $sl_x0 $sl_bottom $sl_x1 VSS $vss_x0 0 $vss_x1] {
    set count [cut_count VIA3 $x0 $y0 $x1 $cell_h]
    if {$count * $via3_ma < $rail_ma} {
        error [format "the $net strap carries %.1f mA, above the %.3f mA of its $count via3 cuts" \
            $rail_ma [expr {$count * $via3_ma}]]
    }
    dict set strap_cuts $net $count
}

puts [format "sl_driver size %.2f x %.2f um, MP %d fingers in rows of %s" \
    $cell_w $cell_h $mp_fingers [join $row_list ", "]]
puts [format "sl_driver straps met3 VDD %.2f SL %.2f VSS %.2f buses %.2f teeth %.2f um, strips met1 and met2 %.2f um, cuts per strip VDD %s SL %s, %.3f mA per inner strip at %.1f mA" \
    [expr {$vdd_x1 - $vdd_x0}] [expr {$sl_x1 - $sl_x0}] [expr {$vss_x1 - $vss_x0}] $strap_w $tooth_w \
    [expr {2 * $strip_half}] [dict get $strip_cuts VDD] [dict get $strip_cuts SL] $strip_ma $program_ma]
puts [format "sl_driver straps met4 SL %.3f VSS %.3f um, via3 SL %d VSS %d" \
    [expr {$sl_x1 - $sl_x0}] [expr {$vss_x1 - $vss_x0}] [dict get $strap_cuts SL] [dict get $strap_cuts VSS]]

write_cell sl_driver
quit -noprompt
