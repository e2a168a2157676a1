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
# and dump toward the OFF channel. Output and dump stripes rise on Metal2 to
# the row's edge, where the output strap runs on Metal3 and the dump risers
# cross to one VSSD strap in the middle of the OFF channel, shared with the
# row beyond. The source stripes meet on a Metal2 strap across the row, fed
# by two via stacks from a Metal5 strap, which crosses the output spine to
# the source spine. Straps of different nets keep apart, because each fF on
# SA, OA and OB costs bandwidth, and only the ends nearest the spines are
# wide.

# Peak DC current at ff_hot, +-300 mV, codes +-31 and 0 and trim codes 0,
# 16 and 31: a side carries up to 2.767 mA (its V-I device's current and, at
# trim code 0 or 31, the whole trim DAC current), which is 89.3 uA a unit and
# 0.714 mA a row of eight. The dump carries up to 2.994 mA at code 0. Metal
# is sized for 1.5 mA/um and each cut for 0.3 mA, 75 % of the kit's average
# DC limits, on a 0.01 um grid.
#
#   element                      layer      peak mA   drawn     load
#   source and output spines     Metal5/4    2.767    1.85 um   1.496 mA/um
#   output row strap             Metal3      0.714    0.48 um   1.488 mA/um
#   output landing               Via3        0.714    4 cuts    0.179 mA
#   source row strap             Metal5      0.714    0.48 um   1.488 mA/um
#   source strap to far stack    Metal5      0.357    0.30 um   1.190 mA/um
#   source stack                 Via2-4      0.366    2 cuts    0.183 mA
#   source stack links           Metal3/4    0.366    0.30 um   1.220 mA/um
#   source strap at far stack    Metal2      0.446    0.30 um   1.488 mA/um
#   source strap across centre   Metal2      0.357    0.24 um   1.488 mA/um
#   source strap elsewhere       Metal2      0.312    0.22 um   1.420 mA/um
#   unit stripe                  Metal1      0.089    0.26 um   0.343 mA/um
#   unit vias                    Via1/2      0.089    1 cut     0.089 mA
#   VSSD channel strap           Metal3      0.714    0.48 um   1.488 mA/um
#   VSSD landing                 Via3/4      1.428    6 cuts    0.238 mA
#   VSSD bus                     Metal5      2.994    2.00 um   1.497 mA/um
set unit_peak    0.0893
set dump_peak    2.994
set density      1.5

# output spine on Metal4 beside the array, source spine on Metal5 beyond it
set spine_x      [dict create SA -15.0 OA -11.4 OB 11.4 SB 15.0]
set spine_layer  [dict create SA metal5 OA metal4 OB metal4 SB metal5]
set spine_least  0.2
set strap_rise   0.70
set stack_ranks  {1 3}

# Width for a peak current in mA, rounded up to 0.01 um
proc sized {current least} {
    global density
    return [expr {max($least, ceil($current / $density / 0.01 - 1e-9) * 0.01)}]
}

# Via1 on the stripe at its band, a Metal2 riser to via2 at the row's edge,
# then Metal3 on to the strap (output) or across the OFF channel (dump).
proc riser {x y side end_y} {
    global band strap_rise
    via via1 $x [expr {$y + $side * $band}]
    rect metal2 [expr {$x - 0.15}] [expr {$y + $side * ($band - 0.10)}] \
        [expr {$x + 0.15}] [expr {$y + $side * 0.81}]
    set via2_y [expr {$y + $side * $strap_rise}]
    via via2 $x $via2_y
    rect metal3 [expr {$x - 0.1}] [expr {$via2_y - $side * 0.15}] [expr {$x + 0.1}] $end_y
}

# A strap from the spine at spine_x past every tap in xs (each drawing
# current units), in segments sized for what flows in each. Its edge stays
# at y + f * edge and it widens away from it by f * grow.
proc tapered {layer spine_x xs current least y edge grow} {
    set near [expr {$spine_x < 0 ? 1 : -1}]
    set xs [lsort -real [expr {$near > 0 ? "-increasing" : "-decreasing"}] $xs]
    set from $spine_x
    set taps [llength $xs]
    for {set k 0} {$k < $taps} {incr k} {
        set to [lindex $xs $k]
        set width [sized [expr {$current * ($taps - $k) / $taps}] $least]
        rect $layer [expr {$from - $near * 0.15}] [expr {$y + $edge}] \
            [expr {$to + $near * 0.15}] [expr {$y + $edge + $grow * $width}]
        set from $to
    }
    return [sized $current $least]
}

set spine_taps [dict create]
set dump_span  [dict create]
set gate_stubs [list]

for {set r 0} {$r <= 7} {incr r} {
    set side   [lindex $row_side $r]
    set source "S$side"
    set output "O$side"
    set y      [row_y $r]
    set f      [facing $r]
    set strap_y  [expr {$y + $f * $strap_rise}]
    set vss_y    [expr {$y - $f * $row_pitch / 2.0}]
    set near     [expr {[dict get $spine_x $source] < 0 ? 1 : -1}]
    set output_vias {}
    set stacks {}
    set units 0

    # A spare in the second stack's cell moves that stack one cell nearer.
    set ranks $stack_ranks
    set spare_rank [lindex $ranks end]
    if {[slot_bit [expr {$near > 0 ? $spare_rank : 7 - $spare_rank}] $r] eq "spare"} {
        lset ranks end [expr {$spare_rank - 1}]
    }

    for {set j 0} {$j <= 7} {incr j} {
        set x   [column_x $j]
        set bit [slot_bit $j $r]
        if {$bit eq "spare"} {
            dummy_plate $x $y
            riser $x $y [expr {-$f}] $vss_y
            dict lappend dump_span $vss_y $x
            continue
        }
        incr units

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
        dict lappend dump_span $vss_y $dump_x

        # via stack from the Metal2 to the Metal5 source strap, about half
        # the row each. It reaches out from the dump stripe, away from the
        # VSSD bus over the centre.
        set rank [expr {$near > 0 ? $j : 7 - $j}]
        if {$rank in $ranks} {
            set pitch [expr {-$inner * 0.41}]
            foreach k {0 1} {
                via via2 [expr {$dump_x + $k * $pitch}] $y
                via via3 [expr {$dump_x + (2 + $k) * $pitch}] $y
                via via4 [expr {$dump_x + $k * $pitch}] $y
            }
            rect metal3 [expr {$dump_x + $inner * 0.15}] [expr {$y - 0.15}] \
                [expr {$dump_x + 3 * $pitch - $inner * 0.15}] [expr {$y + 0.15}]
            rect metal4 [expr {$dump_x + $inner * 0.1}] [expr {$y - 0.15}] \
                [expr {$dump_x + 3 * $pitch - $inner * 0.1}] [expr {$y + 0.15}]
            lappend stacks [expr {$near > 0 ? max($dump_x, $dump_x + $pitch) \
                                            : min($dump_x, $dump_x + $pitch)}]

            # The far stack's own unit and the four of the far half reach its
            # cuts from the far side, so the Metal2 strap carries five units
            # up to the unit's middle source, four and a half on to its outer
            # one and four across the centre. Up to the outer source it is
            # widened to 0.3 um on the side away from each riser.
            if {$rank == [lindex $ranks end]} {
                set crossing [expr {$near * ([column_x 4] - 2 * $finger_pitch + 0.15)}]
                rect metal2 [expr {$x - $inner * 0.68}] [expr {$y - 0.12}] $crossing [expr {$y + 0.12}]
                rect metal2 [expr {$x - $inner * 0.68}] [expr {$y + $f * 0.12}] \
                    [expr {$x + $inner * 0.17}] [expr {$y + $f * 0.18}]
                rect metal2 [expr {$x - $inner * 0.17}] [expr {$y - $f * 0.12}] \
                    [expr {$x + $inner * 1.21}] [expr {$y - $f * 0.18}]
            }
        }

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
    set row_peak [expr {$units * $unit_peak}]

    # Metal2 source strap, 0.21 um or more from the risers. The stacks share
    # the row nearly equally, because their cuts outweigh the strap between
    # them.
    rect metal2 [expr {[column_x 0] - 2 * $finger_pitch - 0.15}] [expr {$y - 0.11}] \
        [expr {[column_x 7] + 2 * $finger_pitch + 0.15}] [expr {$y + 0.11}]

    # Metal5 source strap, its OA-side edge kept at the source strap's edge.
    # Beyond the first stack it stays 0.3 um, which the Via4 cuts of the far
    # stack need for their enclosure.
    set spine [dict get $spine_x $source]
    set width [tapered metal5 $spine $stacks $row_peak 0.3 $y [expr {$f * 0.15}] [expr {-$f}]]
    dict lappend spine_taps $source [list $row_peak [expr {$y + $f * 0.15}] \
        [expr {$y + $f * (0.15 - $width)}] ""]

    # Metal3 output strap, one unit less at each cell, down to 0.25 um
    set spine [dict get $spine_x $output]
    tapered metal3 $spine $output_vias $row_peak 0.25 $y [expr {$f * 0.55}] $f
    dict lappend spine_taps $output [list $row_peak [expr {$y + $f * 0.55}] \
        [expr {$y + $f * 1.25}] via3]
}

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------
# Side A's pins are at the top and side B's at the bottom, so the point
# reflection maps every source and output path of side A, pins included, onto
# its side B twin. A spine widens at the near edge of each strap's landing, so
# every segment is sized for the rows it carries: 0.71, 1.43, 2.05 and
# 2.77 mA on 0.48, 0.96, 1.37 and 1.85 um. An output strap lands on its spine
# through four via3 cuts, and a source strap joins its spine on Metal5.

set pin_top    [expr {$array_top + 0.2}]
set pin_bottom [expr {-$pin_top}]
dict for {net x} $spine_x {
    set layer  [dict get $spine_layer $net]
    set upward [expr {[string index $net 1] eq "A"}]
    set end    [expr {$upward ? $pin_top : $pin_bottom}]

    set landings {}
    foreach tap [dict get $spine_taps $net] {
        lassign $tap peak edge far pad
        lappend landings [list [expr {$upward ? min($edge, $far) : max($edge, $far)}] $peak]
        if {$pad ne ""} {
            rect $pad [expr {$x - 0.35}] $edge [expr {$x + 0.35}] $far
        }
    }
    set landings [lsort -real -index 0 [expr {$upward ? "-increasing" : "-decreasing"}] $landings]

    set carried 0.0
    for {set k 0} {$k < [llength $landings]} {incr k} {
        lassign [lindex $landings $k] from peak
        set carried [expr {$carried + $peak}]
        set to [expr {$k + 1 < [llength $landings] ? [lindex $landings [expr {$k + 1}] 0] : $end}]
        set half [expr {[sized $carried $spine_least] / 2.0}]
        rect $layer [expr {$x - $half}] $from [expr {$x + $half}] $to
    }
    pin $net $layer [expr {$x - $half}] [expr {$end - ($upward ? 0.4 : -0.4)}] [expr {$x + $half}] $end
}

# ------------------------------------------------------------------------------
# Dump bus
# ------------------------------------------------------------------------------
# The dump current has its own bus and pin, VSSD, drawn in metal only: a
# shape of VSSD that tapped the substrate would join it to VSS in the
# extraction, and the substrate ring is left to tie the substrate and feed the
# drivers. Each OFF channel strap lands on a Metal5 bus over the centre of the
# array, which stays two layers above the output straps it crosses.

set stack_half     0.65
set dump_width     [sized [expr {8 * $unit_peak}] 0.2]
set dump_bus_half  [expr {[sized $dump_peak 0.2] / 2.0}]
dict for {vss_y xs} $dump_span {
    # two rows' dump, at most 16 units of one side, splits to both halves
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$vss_y - $dump_width / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$vss_y + $dump_width / 2.0}]

    # via3 and via4 arrays side by side, six cuts each
    rect metal3 -$dump_bus_half [expr {$vss_y - $stack_half}] $dump_bus_half [expr {$vss_y + $stack_half}]
    rect metal4 -$dump_bus_half [expr {$vss_y - $stack_half}] $dump_bus_half [expr {$vss_y + $stack_half}]
    rect via3 -$dump_bus_half [expr {$vss_y - $stack_half}] -0.05 [expr {$vss_y + $stack_half}]
    rect via4 0.05 [expr {$vss_y - $stack_half}] $dump_bus_half [expr {$vss_y + $stack_half}]
}

# whole dump on Metal5
set dump_low [expr {[tcl::mathfunc::min {*}[dict keys $dump_span]] - $stack_half}]
rect metal5 -$dump_bus_half $dump_low $dump_bus_half $pin_top
pin VSSD metal5 -$dump_bus_half [expr {$pin_top - 0.4}] $dump_bus_half $pin_top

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

# driver sources onto the ring
foreach y $driver_vss {
    rect metal1 [expr {$ring_left + $ring_width}] [expr {$y - 0.13}] [expr {$driver_n_x - 0.2}] [expr {$y + 0.13}]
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
