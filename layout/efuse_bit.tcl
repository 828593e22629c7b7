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

# generator geometry of nfet_g5v0d10v5 at l = 0.5
set finger_pitch  0.79
set diff_overhang 0.145
set gate_pad_y    5.005

# floorplan
set cell_h        12.5
set ring_w        0.5
set tap_gap       0.52
set device_gap    1.2
set mn2_y         5.5
set mn1_y         6.3
set well_gap      1.5
set well_y0       3.5
set well_y1       11.0
set head_len      2.7
set head_half     1.6
set cont_gap      0.6
set fuse_y        6.25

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

set fuse_x0    [expr {$well_x0 + 0.5 + $head_len}]
set fuse_x1    [expr {$fuse_x0 + $fuse_l}]
set cathode_x0 [expr {$fuse_x0 - $head_len}]
set anode_x1   [expr {$fuse_x1 + $head_len}]
set anode_c0   [expr {$fuse_x1 + $cont_gap}]
set well_x1    [expr {$anode_x1 + 0.5}]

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

# ring to VSS along the bottom and right sides
set vss_x0 [expr {$strip0 - 0.2}]
rect metal1 $vss_x0 0.05 [expr {$ring_x1 - 0.05}] 0.45
rect metal1 [expr {$ring_x1 - 0.45}] 0.05 [expr {$ring_x1 - 0.05}] 6.45
rect mcon [expr {$vss_x0 + 0.1}] 0.12 [expr {$ring_x1 - 0.12}] 0.38
rect mcon [expr {$ring_x1 - 0.38}] 0.12 [expr {$ring_x1 - 0.12}] 6.3
rect m2c [expr {$vss_x0 + 0.2}] 0.12 [expr {$ring_x1 - 0.12}] 0.38
rect m2c [expr {$ring_x1 - 0.38}] 0.6 [expr {$ring_x1 - 0.12}] 6.3

# ------------------------------------------------------------------
# Word lines
# ------------------------------------------------------------------

rect metal1 0 [expr {$mn1_y + $gate_pad_y}] [expr {$gate_last + 0.23}] [expr {$mn1_y + 5.435}]
rect metal1 0 [expr {$mn2_y - 4.3}] [expr {$mn2_x + 0.625}] [expr {$mn2_y - 3.755}]

# ------------------------------------------------------------------
# Source and drain straps
# ------------------------------------------------------------------

# MN1 strips, even to VSS and odd to FN
for {set k 0} {$k <= $mn1_fingers} {incr k} {
    set x [expr {$strip0 + $k * $finger_pitch}]
    if {$k % 2 == 0} {
        rect m2c [expr {$x - 0.16}] [expr {$mn1_y - 4.95}] [expr {$x + 0.16}] [expr {$mn1_y + 0.1}]
    } else {
        rect m2c [expr {$x - 0.16}] [expr {$mn1_y + 0.9}] [expr {$x + 0.16}] [expr {$mn1_y + 4.4}]
    }
}

# MN2 outer strips to FN, middle strip to BL
foreach dx [list [expr {-$finger_pitch}] $finger_pitch] {
    set x [expr {$mn2_x + $dx}]
    rect m2c [expr {$x - 0.16}] [expr {$mn2_y + 1.7}] [expr {$x + 0.16}] [expr {$mn2_y + 3.7}]
}
rect m2c [expr {$mn2_x - 0.16}] [expr {$mn2_y - 3.4}] [expr {$mn2_x + 0.16}] [expr {$mn2_y + 1.1}]

# VSS bar and BL pad
rect metal2 [expr {$vss_x0 - 0.1}] 0.05 $ring_x1 [expr {$mn1_y + 0.3}]
rect metal2 [expr {$mn2_x - 0.3}] [expr {$mn2_y - 3.5}] [expr {$mn2_x + 0.3}] [expr {$mn2_y + 1.2}]

# FN bar from MN2 over MN1 to the cathode head
set fn_x1 [expr {$fuse_x0 - $cont_gap}]
rect metal2 [expr {$mn2_x - 1.035}] [expr {$mn2_y + 1.5}] $fn_x1 [expr {$mn1_y + 4.6}]
rect metal2 [expr {$well_x0 + 0.1}] [expr {$fuse_y - $head_half + 0.1}] $fn_x1 [expr {$mn1_y + 4.6}]

# ------------------------------------------------------------------
# Fuse link
# ------------------------------------------------------------------

set hy0 [expr {$fuse_y - $head_half}]
set hy1 [expr {$fuse_y + $head_half}]

rect nwell $well_x0 $well_y0 $well_x1 $well_y1
rect mrp1 $fuse_x0 [expr {$fuse_y - $fuse_w / 2.0}] $fuse_x1 [expr {$fuse_y + $fuse_w / 2.0}]
rect poly $cathode_x0 $hy0 $fuse_x0 $hy1
rect poly $fuse_x1 $hy0 $anode_x1 $hy1

# Contacts stay 0.6 um back from the link so that the link, not a
# head, carries the highest current density when the fuse is blown.
foreach {x0 x1} [list [expr {$cathode_x0 + 0.1}] $fn_x1 $anode_c0 [expr {$anode_x1 - 0.1}]] {
    contact pc $x0 [expr {$hy0 + 0.1}] $x1 [expr {$hy1 - 0.1}]
    contact mcon [expr {$x0 + 0.1}] [expr {$hy0 + 0.2}] [expr {$x1 - 0.1}] [expr {$hy1 - 0.2}]
    contact m2c [expr {$x0 + 0.2}] [expr {$hy0 + 0.3}] [expr {$x1 - 0.2}] [expr {$hy1 - 0.3}]
}
contact m3c [expr {$anode_c0 + 0.3}] [expr {$hy0 + 0.3}] [expr {$anode_x1 - 0.3}] [expr {$hy1 - 0.3}]

# well tap on its own metal island
set tap_x [expr {($fuse_x0 + $fuse_x1) / 2.0}]
rect nsd [expr {$tap_x - 0.4}] 9.5 [expr {$tap_x + 0.4}] 10.3
contact nsc [expr {$tap_x - 0.25}] 9.65 [expr {$tap_x + 0.25}] 10.15
contact mcon [expr {$tap_x - 0.25}] 9.65 [expr {$tap_x + 0.25}] 10.15

# ------------------------------------------------------------------
# Column lines
# ------------------------------------------------------------------

set vss_x1 [expr {$strip_end + 0.2}]
set sl_x0  [expr {$anode_c0 - 0.2}]
set sl_x1  [expr {$anode_x1 + 0.1}]
rect metal3 [expr {$mn2_x - 0.5}] 0 [expr {$mn2_x + 0.5}] $cell_h
rect m3c [expr {$mn2_x - 0.2}] [expr {$mn2_y - 3.3}] [expr {$mn2_x + 0.2}] [expr {$mn2_y + 1.0}]
rect metal3 $vss_x0 0 $vss_x1 $cell_h
rect m3c [expr {$vss_x0 + 0.1}] 0.1 [expr {$vss_x1 - 0.1}] [expr {$mn1_y + 0.1}]
rect metal3 $sl_x0 0 $sl_x1 $cell_h

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------

set pin_y0 [expr {$cell_h - 1.0}]
pin SL  metal3 $sl_x0 $pin_y0 $sl_x1 $cell_h
pin BL  metal3 [expr {$mn2_x - 0.5}] $pin_y0 [expr {$mn2_x + 0.5}] $cell_h
pin VSS metal3 $vss_x0 $pin_y0 $vss_x1 $cell_h
pin WWL metal1 0 [expr {$mn1_y + $gate_pad_y}] 0.5 [expr {$mn1_y + 5.435}] input
pin RWL metal1 0 [expr {$mn2_y - 4.3}] 0.5 [expr {$mn2_y - 3.755}] input
net_label FN metal2 [expr {$well_x0 + 0.1}] [expr {$mn1_y + 3.6}] $fn_x1 [expr {$mn1_y + 4.6}]

write_cell efuse_bit
quit -noprompt
