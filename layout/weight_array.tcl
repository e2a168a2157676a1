# ==============================================================================
# weight_array.tcl    common-centroid weighting array with its drivers
# ==============================================================================

set cell_pitch   2.8
set row_pitch    3.9
set track_pitch  0.41
set slice_pitch  3.3
set ring_width   1.0
set tap_width    0.5

# Rows from the bottom, with the side of each. Point reflection about the
# centre maps every A unit onto a B unit of the same bit, so each bit's
# centroid is the centre. The centre pair of columns holds bit 2 and one unit
# of bit 1 or bit 0 (or a spare) per row, alternating sides between rows.
set row_side     {B A A B A B B A}
set column_bit   {4 3 4 c c 4 3 4}
set leftover     {1 1 0 {} {} 0 1 1}

random seed 1
drc off
snap internal
cellname create weight_array
load weight_array

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# A via is a 0.2 um square of Magic's contact type, which holds both metals.
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc tap_band {layer contact x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc tap_ring {layer contact left bottom right top width} {
    tap_band $layer $contact $left $bottom $right [expr {$bottom + $width}]
    tap_band $layer $contact $left [expr {$top - $width}] $right $top
    tap_band $layer $contact $left $bottom [expr {$left + $width}] $top
    tap_band $layer $contact [expr {$right - $width}] $bottom $right $top
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
# One pair cell is four fingers of 1.3 um on one diffusion, S D S D S: the
# output unit and its dump unit share the middle source. The kit's generator
# draws every device with its own nwell, and a larger well is painted below.

box 0 0 0 0
magic::gencell sg13g2::sg13_lv_pmos pair w 1.3 l 0.15 nf 4 m 1 guard 0 \
    topc 1 botc 1 conn_gates 0 viasrc 0 viadrn 0 viagate 0 doports 0
select cell pair
set pair_def [instance list celldef pair]
lassign [box values] x1 y1 x2 y2
set pair_half_x [expr {($x2 - $x1) / 2.0}]
set pair_half_y [expr {($y2 - $y1) / 2.0}]
delete
select clear

# Each stripe keeps its contacts only where its via lands, so that the output
# and source stripes hardly face each other: the output (+0.53) up top, the
# dump (-0.53) below, the sources in the middle. Turned and mirrored copies
# serve the other orientations.
load $pair_def
proc trim_stripe {x y1 y2} {
    box [expr {$x - 0.13}]um ${y1}um [expr {$x + 0.13}]um ${y2}um
    erase pdc
    erase m1
    box [expr {$x - 0.08}]um ${y1}um [expr {$x + 0.08}]um ${y2}um
    paint pdiff
}
foreach x {-1.06 0 1.06} {
    trim_stripe $x 0.2 0.6
    trim_stripe $x -0.6 -0.2
}
trim_stripe 0.53 -0.6 0.22
trim_stripe -0.53 -0.22 0.6
load weight_array

box 0 0 0 0
magic::gencell sg13g2::sg13_lv_pmos driver_p w 2.0 l 0.13 nf 2 m 1 guard 0 \
    topc 1 botc 1 conn_gates 0 viasrc 0 viadrn 0 viagate 0 doports 0
select cell driver_p
set driver_p_def [instance list celldef driver_p]
lassign [box values] x1 y1 x2 y2
set driver_p_half_x [expr {($x2 - $x1) / 2.0}]
set driver_p_half_y [expr {($y2 - $y1) / 2.0}]
delete

box 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos driver_n w 2.0 l 0.13 nf 1 m 1 guard 0 \
    topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0
select cell driver_n
set driver_n_def [instance list celldef driver_n]
lassign [box values] x1 y1 x2 y2
set driver_n_half_x [expr {($x2 - $x1) / 2.0}]
set driver_n_half_y [expr {($y2 - $y1) / 2.0}]
delete
select clear

proc place {def half_x half_y x y {orientation 0}} {
    box [expr {$x - $half_x}]um [expr {$y - $half_y}]um \
        [expr {$x - $half_x}]um [expr {$y - $half_y}]um
    getcell $def $orientation
    select clear
}

# Pair cell geometry about its centre
set finger_pitch 0.53
set bar_bottom   0.79
set bar_top      0.95
set band         0.43
set pad_half     0.13

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Column j and row r sit at ((j - 3.5) pitch, (r - 3.5) pitch); j = -1, 8 and
# r = -1, 8 are the dummy ring.

proc column_x {j} { global cell_pitch; return [expr {($j - 3.5) * $cell_pitch}] }
proc row_y {r}    { global row_pitch;  return [expr {($r - 3.5) * $row_pitch}] }

# Side of the row facing its ON channel: up for even rows, down for odd.
proc facing {r} { return [expr {$r % 2 == 0 ? 1 : -1}] }

# Bit of the unit pair at (j, r), or "spare"
proc slot_bit {j r} {
    global column_bit leftover
    set bit [lindex $column_bit $j]
    if {$bit ne "c"} { return $bit }
    set bit2_column [expr {$r % 2 == 0 ? 4 : 3}]
    if {$j == $bit2_column} { return 2 }
    set bit [lindex $leftover $r]
    return [expr {$bit eq "" ? "spare" : $bit}]
}

for {set r -1} {$r <= 8} {incr r} {
    for {set j -1} {$j <= 8} {incr j} {
        set orientation 0
        if {$r >= 0 && $r <= 7 && $j >= 0 && $j <= 7} {
            set orientation [lindex {0 h v 180} [expr {($j > 3) + 2 * ([facing $r] < 0)}]]
        }
        place $pair_def $pair_half_x $pair_half_y [column_x $j] [row_y $r] $orientation
    }
}

# ------------------------------------------------------------------------------
# Dummy ring and spares
# ------------------------------------------------------------------------------
# A dummy is shorted under one Metal1 plate. Ring dummies go to VDD through the
# well tie; the spare in each side's rows goes to VSS on its row strap.

set array_left   [expr {[column_x -1] - $pair_half_x}]
set array_right  [expr {[column_x 8] + $pair_half_x}]
set array_bottom [expr {[row_y -1] - $pair_half_y}]
set array_top    [expr {[row_y 8] + $pair_half_y}]

set tie_gap      0.6
set tie_left     [expr {$array_left - $tie_gap - $tap_width}]
set tie_right    [expr {$array_right + $tie_gap + $tap_width}]
set tie_bottom   [expr {$array_bottom - $tie_gap - $tap_width}]
set tie_top      [expr {$array_top + $tie_gap + $tap_width}]
set well_right   [expr {$tie_right + 0.4}]
set ring_right   [expr {$well_right + 1.0 + $ring_width}]

proc dummy_plate {x y} {
    rect metal1 [expr {$x - 1.19}] [expr {$y - 0.95}] [expr {$x + 1.19}] [expr {$y + 0.95}]
}

for {set r -1} {$r <= 8} {incr r} {
    foreach j {-1 8} {
        set x [column_x $j]
        set y [row_y $r]
        dummy_plate $x $y
        set edge [expr {$j < 0 ? $tie_left + $tap_width : $tie_right - $tap_width}]
        rect metal1 $x [expr {$y - 0.4}] $edge [expr {$y + 0.4}]
    }
}
for {set j 0} {$j <= 7} {incr j} {
    foreach r {-1 8} {
        set x [column_x $j]
        set y [row_y $r]
        dummy_plate $x $y
        set edge [expr {$r < 0 ? $tie_bottom + $tap_width : $tie_top - $tap_width}]
        rect metal1 [expr {$x - 0.6}] $y [expr {$x + 0.6}] $edge
    }
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# A row has three bands: output toward the ON channel, source in the middle
# and dump toward the OFF channel. Only the source strap runs along the row
# on Metal2. Output and dump stripes rise on Metal2 to the row's edge, where
# the output strap runs on Metal3 and the dump risers cross to one VSS strap
# in the middle of the OFF channel, shared with the row beyond. Every strap
# thus keeps clear of the source strap, because each fF on SA, OA and OB costs
# bandwidth. The spines stand beyond the ends of the other side's output
# straps, so OA never crosses OB.

set spine_x [dict create SA -11.2 OA -10.3 OB 10.3 SB 11.2]
set strap_rise 0.70
set vss_ends {}

# Via1 on the stripe at its band, a Metal2 riser to via2 at the row's edge,
# then Metal3 on to the strap (output) or across the OFF channel (dump).
proc riser {x y side end_y} {
    global band strap_rise
    via via1 $x [expr {$y + $side * $band}]
    rect metal2 [expr {$x - 0.15}] [expr {$y + $side * ($band - 0.11)}] \
        [expr {$x + 0.15}] [expr {$y + $side * 0.81}]
    set via2_y [expr {$y + $side * $strap_rise}]
    via via2 $x $via2_y
    rect metal3 [expr {$x - 0.1}] [expr {$via2_y - $side * 0.15}] [expr {$x + 0.1}] $end_y
}

set spine_span [dict create]
set gate_stubs [list]

for {set r 0} {$r <= 7} {incr r} {
    set side   [lindex $row_side $r]
    set source "S$side"
    set output "O$side"
    set y      [row_y $r]
    set f      [facing $r]
    set strap_y  [expr {$y + $f * $strap_rise}]
    set vss_y    [expr {$y - $f * $row_pitch / 2.0}]
    set output_vias {}

    for {set j 0} {$j <= 7} {incr j} {
        set x   [column_x $j]
        set bit [slot_bit $j $r]
        if {$bit eq "spare"} {
            dummy_plate $x $y
            riser $x $y [expr {-$f}] $vss_y
            continue
        }

        # output unit on the inner side of the cell, dump unit outer
        set inner [expr {$j <= 3 ? 1 : -1}]
        set output_x [expr {$x + $inner * $finger_pitch}]
        set dump_x   [expr {$x - $inner * $finger_pitch}]

        foreach k {-2 0 2} {
            via via1 [expr {$x + $k * $finger_pitch}] $y
        }

        riser $dump_x $y [expr {-$f}] $vss_y
        riser $output_x $y $f $strap_y
        lappend output_vias $output_x

        # gate bars on both sides, joining each unit's two fingers
        foreach unit_x [list $output_x $dump_x] {
            foreach s {1 -1} {
                rect metal1 [expr {$unit_x - 0.395}] [expr {$y + $s * $bar_bottom}] \
                    [expr {$unit_x + 0.395}] [expr {$y + $s * $bar_top}]
            }
        }
        lappend gate_stubs [list $r $output_x $f "G${bit}ON"]
        lappend gate_stubs [list $r $dump_x [expr {-$f}] "G${bit}OFF"]
    }

    # source strap across the row, out to its spine
    set spine [dict get $spine_x $source]
    set first [expr {min([column_x 0] - 2 * $finger_pitch, $spine) - 0.15}]
    set last  [expr {max([column_x 7] + 2 * $finger_pitch, $spine) + 0.15}]
    rect metal2 $first [expr {$y - 0.1}] $last [expr {$y + 0.1}]

    # dump strap in the OFF channel, shared with the row across it
    if {[lsearch $vss_ends $vss_y] < 0} {
        rect metal3 [expr {[column_x 0] - 2 * $finger_pitch}] [expr {$vss_y - 0.15}] \
            [expr {$ring_right - 0.85}] [expr {$vss_y + 0.15}]
        lappend vss_ends $vss_y
    }

    # output strap on Metal3, through the spine position
    set spine [dict get $spine_x $output]
    set left  [expr {min([tcl::mathfunc::min {*}$output_vias], $spine) - 0.15}]
    set right [expr {max([tcl::mathfunc::max {*}$output_vias], $spine) + 0.15}]
    rect metal3 $left [expr {$strap_y - 0.1}] $right [expr {$strap_y + 0.1}]
    via via3 $spine $strap_y
    dict lappend spine_span $output $strap_y

    # source pad under its spine, reaching inward
    set spine [dict get $spine_x $source]
    set inward [expr {$spine < 0 ? 1 : -1}]
    rect metal3 [expr {$spine - $inward * 0.15}] [expr {$y - 0.1}] \
        [expr {$spine + $inward * 0.6}] [expr {$y + 0.1}]
    via via3 $spine $y
    via via2 [expr {$spine + $inward * 0.45}] $y
    dict lappend spine_span $source $y
}

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------

set pin_top [expr {$array_top + 0.2}]
dict for {net x} $spine_x {
    set ys [dict get $spine_span $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    rect metal4 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $pin_top
    pin $net metal4 [expr {$x - 0.1}] [expr {$pin_top - 0.4}] [expr {$x + 0.1}] $pin_top
}

# ------------------------------------------------------------------------------
# Gate channels
# ------------------------------------------------------------------------------
# Channel c lies above row c. Its tracks are ordered so that a stub rising
# from the row below never meets one falling from the row above on another
# net: the two rows' centre units always differ in bit.

set channel_order {leftover_below 3 2 4 leftover_above}

proc track_y {c index} {
    global track_pitch
    return [expr {[row_y $c] + 1.12 + $index * $track_pitch}]
}

# For a stub of row r on side s, the channel and the index of its net.
proc stub_track {r s net} {
    global leftover channel_order
    set c [expr {$s > 0 ? $r : $r - 1}]
    set bit [string index $net 1]
    set index [lsearch $channel_order $bit]
    if {$index < 0} {
        set index [expr {$s > 0 ? 0 : 4}]
    }
    return [list $c $index]
}

set tracks [dict create]
foreach stub $gate_stubs {
    lassign $stub r x s net
    lassign [stub_track $r $s $net] c index
    set ty [track_y $c $index]
    set y  [row_y $r]
    set from [expr {$y + $s * $bar_bottom}]
    set to   [expr {$ty + $s * 0.15}]
    rect metal1 [expr {$x - $pad_half}] $from [expr {$x + $pad_half}] $to
    via via1 $x $ty
    set key "$net $ty"
    if {![dict exists $tracks $key] || [dict get $tracks $key] < $x} {
        dict set tracks $key $x
    }
}

# ------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------
# Ten inverters stacked up the left side, ON driver then OFF driver for each
# bit. Their outputs climb to Metal4 and cross the gate bus to its Metal3 lines.

set bus_nets {}
foreach bit {0 1 2 3 4} { lappend bus_nets "G${bit}ON" "G${bit}OFF" }
set bus_pitch 0.5
set bus_right [expr {$tie_left - 1.0}]
set bus_left  [expr {$bus_right - ([llength $bus_nets] - 1) * $bus_pitch}]
proc bus_x {net} {
    global bus_nets bus_left bus_pitch
    return [expr {$bus_left + [lsearch $bus_nets $net] * $bus_pitch}]
}

set stack_x     [expr {$bus_left - 1.2}]
set well_tap_x  [expr {$stack_x - 1.4}]
set driver_p_x  [expr {$well_tap_x - 1.6}]
set driver_n_x  [expr {$driver_p_x - 2.3}]
set well_left   [expr {$driver_p_x - $driver_p_half_x - 0.3}]

set bus_span [dict create]
for {set index 0} {$index < 10} {incr index} {
    set bit [expr {$index / 2}]
    set net [lindex $bus_nets $index]
    set y   [expr {($index - 4.5) * $slice_pitch}]
    place $driver_n_def $driver_n_half_x $driver_n_half_y $driver_n_x $y
    place $driver_p_def $driver_p_half_x $driver_p_half_y $driver_p_x $y

    # gate lines joining NMOS and PMOS pads, top and bottom
    foreach s {1 -1} {
        rect metal1 [expr {$driver_n_x - 0.13}] [expr {$y + $s * 1.14}] \
            [expr {$driver_p_x + 0.385}] [expr {$y + $s * 1.30}]
    }

    # NMOS source to the substrate ring
    rect metal1 [expr {$driver_n_x - 0.385}] [expr {$y - 0.13}] \
        [expr {$driver_n_x - 0.125}] [expr {$y + 0.13}]
    lappend driver_vss $y

    # output: NMOS drain and both outer PMOS stripes
    set out_y [expr {$y + 0.4}]
    foreach x [list [expr {$driver_n_x + 0.255}] [expr {$driver_p_x - 0.51}] [expr {$driver_p_x + 0.51}]] {
        via via1 $x $out_y
    }
    rect metal2 [expr {$driver_n_x + 0.105}] [expr {$out_y - 0.1}] [expr {$stack_x + 0.15}] [expr {$out_y + 0.1}]
    via via2 $stack_x $out_y
    rect metal3 [expr {$stack_x - 0.15}] [expr {$out_y - 0.1}] [expr {$stack_x + 0.6}] [expr {$out_y + 0.1}]
    via via3 [expr {$stack_x + 0.45}] $out_y
    rect metal4 [expr {$stack_x + 0.3}] [expr {$out_y - 0.1}] [expr {[bus_x $net] + 0.15}] [expr {$out_y + 0.1}]
    via via3 [bus_x $net] $out_y
    dict lappend bus_span $net $out_y

    # PMOS source to the well tap
    set vdd_y [expr {$y - 0.4}]
    via via1 $driver_p_x $vdd_y
    rect metal2 [expr {$driver_p_x - 0.15}] [expr {$vdd_y - 0.1}] [expr {$well_tap_x + 0.15}] [expr {$vdd_y + 0.1}]
    via via1 $well_tap_x $vdd_y

    # input: D pin for the ON driver, the ON output for the OFF driver
    if {$index % 2 == 0} {
        pin "D$bit" metal1 [expr {$driver_n_x - 0.13}] [expr {$y + 1.14}] \
            [expr {$driver_n_x + 0.13}] [expr {$y + 1.30}]
    } else {
        set jog_x [expr {($driver_n_x + $driver_p_x) / 2.0}]
        set below [expr {$y - $slice_pitch + 0.4}]
        rect metal2 [expr {$jog_x - 0.1}] [expr {$below - 0.1}] [expr {$jog_x + 0.1}] [expr {$y - 1.07}]
        rect metal1 [expr {$jog_x - 0.15}] [expr {$y - 1.37}] [expr {$jog_x + 0.15}] [expr {$y - 1.07}]
        via via1 $jog_x [expr {$y - 1.22}]
    }
}

# Channel tracks run left over the ring to their bus lines.
dict for {key x} $tracks {
    lassign $key net ty
    set bx [bus_x $net]
    rect metal2 [expr {$bx - 0.15}] [expr {$ty - 0.1}] [expr {$x + 0.15}] [expr {$ty + 0.1}]
    via via2 $bx $ty
    dict lappend bus_span $net $ty
}
dict for {net ys} $bus_span {
    set x [bus_x $net]
    rect metal3 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# ------------------------------------------------------------------------------
# Well, ties and substrate ring
# ------------------------------------------------------------------------------

set driver_top    [expr {4.5 * $slice_pitch + $driver_p_half_y}]
set well_bottom   [expr {min($tie_bottom, -$driver_top) - 0.4}]
set well_top      [expr {max($tie_top, $driver_top) + 0.4}]
rect nwell $well_left $well_bottom $well_right $well_top

tap_ring nsd nsc $tie_left $tie_bottom $tie_right $tie_top $tap_width
rect metal1 $tie_left $tie_bottom $tie_right [expr {$tie_bottom + $tap_width}]
rect metal1 $tie_left [expr {$tie_top - $tap_width}] $tie_right $tie_top
rect metal1 $tie_left $tie_bottom [expr {$tie_left + $tap_width}] $tie_top
rect metal1 [expr {$tie_right - $tap_width}] $tie_bottom $tie_right $tie_top

set well_tap_bottom [expr {-$driver_top}]
tap_band nsd nsc [expr {$well_tap_x - 0.25}] $well_tap_bottom [expr {$well_tap_x + 0.25}] $driver_top
rect metal1 [expr {$well_tap_x - 0.25}] $well_tap_bottom [expr {$well_tap_x + 0.25}] $driver_top
rect metal1 [expr {$well_tap_x - 0.25}] $well_tap_bottom $tie_left [expr {$well_tap_bottom + $tap_width}]

set ring_left   [expr {$driver_n_x - $driver_n_half_x - 1.0 - $ring_width}]
set ring_bottom [expr {$well_bottom - 1.0 - $ring_width}]
set ring_top    [expr {$well_top + 1.0 + $ring_width}]
tap_ring psd psc $ring_left $ring_bottom $ring_right $ring_top $tap_width
rect metal1 $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}]
rect metal1 $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top
rect metal1 $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top
rect metal1 [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top

# driver sources and dump straps onto the ring
foreach y $driver_vss {
    rect metal1 [expr {$ring_left + $ring_width}] [expr {$y - 0.13}] [expr {$driver_n_x - 0.2}] [expr {$y + 0.13}]
}
foreach y $vss_ends {
    via via2 [expr {$ring_right - 1.0}] $y
    rect metal2 [expr {$ring_right - 1.15}] [expr {$y - 0.1}] [expr {$ring_right - 0.25}] [expr {$y + 0.1}]
    via via1 [expr {$ring_right - 0.4}] $y
}

pin VDD metal1 $tie_left [expr {$tie_top - $tap_width}] [expr {$tie_left + 2.0}] $tie_top
pin VSS metal1 $ring_left [expr {$ring_top - $ring_width}] [expr {$ring_left + 2.0}] $ring_top

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

file mkdir build/layout
select top cell
puts "weight_array bounding box [box values] um"
gds write build/layout/weight_array.gds
quit -noprompt
