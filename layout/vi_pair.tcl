# ==============================================================================
# vi_pair.tcl    V-I devices and replica, common-centroid rows
# ==============================================================================

set pitch        1.78
set row_y        3.69
set columns      24
set strap_gap    0.5
set ring_width   1.0

# Every V-I unit sits in one of two rows of 22 between a dummy (left) and a
# replica unit and a second dummy (right). SA drains take the even slots of
# the top row and the odd ones of the bottom row, so SA and SB alternate and
# share one centroid. The order below puts every device within 0.05 pitch of
# the array centre in x, with the same spread, and keeps each pair's
# centroids on one row line.
set rows {
    {MA1 MB2 MA2 MB2 MA2 MB1 MA1 MB1 MA2 MB2 MA1 MB1 MA2 MB2 MA1 MB1 MA1 MB2 MA1 MB1 MA2 MB1}
    {MB2 MA1 MB1 MA2 MB1 MA1 MB1 MA2 MB1 MA2 MB2 MA1 MB2 MA2 MB2 MA1 MB2 MA2 MB1 MA1 MB2 MA2}
}
array set drain  {MA1 SA  MB1 SB  MA2 SA  MB2 SB}
array set source {MA1 CS1 MB1 CS1 MA2 CS2 MB2 CS2}
array set gate   {MA1 GA  MB1 GB  MA2 GB  MB2 GA}

# Strap bands across each row, relative to the diffusion centre. The V-I
# units take diffusion contacts over half their width, because the contact
# strips of drain and source face each other along their whole length and
# were the largest part of the load on SA and SB. SA and SB run on Metal3
# beyond the strip ends, so that they meet no source metal side on, and are
# widened over the gates only, between the columns given, near their join.
#
# Peak DC currents are from the extracted core at ff_hot (+-300 mV, codes
# +-31 and 0, trim 0, 16 and 31). Every strap and via array is held to 75 %
# of the kit's average limits: 0.75 mA/um on Metal1, 1.5 mA/um on Metal2 to
# Metal5 and 0.3 mA a via cut. A V-I unit carries 0.227 mA, an eleventh of
# the 2.50 mA peak of SA.
#   SA, SB    Metal3 0.4 um    0.46 mA   1.14 mA/um
#             widened 0.61 um  0.91 mA   1.49 mA/um
#   CS1, CS2  Metal2 0.55 um   0.65 mA   1.17 mA/um
array set band       {SA {1.495 1.895} CS1 {0.15 0.7} CS2 {-0.7 -0.15} SB {-1.895 -1.495}}
array set band_layer {SA metal3 CS1 metal2 CS2 metal2 SB metal3}
array set gate_band  {GA {3.08 3.36} GB {-3.36 -3.08}}
array set widening   {SA {1.895 2.105 9 15} SB {-2.105 -1.895 8 14}}

# Vertical Metal4 joins between the rows, by column, side of the column and,
# for the source joins, the direction of the step down to Metal2
array set join {SA {10 0.29} SB {13 -0.29} GA {8 0.29} GB {15 -0.29}}
set source_joins {{CS1 5 0.29 1} {CS1 18 -0.29 -1} {CS2 3 0.29 -1} {CS2 20 -0.29 1}}
set signal_join_width 1.67   ;# 2.50 mA, a whole device: 1.49 mA/um
set source_join_width 1.0    ;# 0.90 mA, one row: 0.90 mA/um

# Source ties on Metal5, clear of the Metal4 pins on the centre line. The
# source straps share the current between the two joins of their net only
# through the tie, and a row fed from one join would carry 1.46 mA on its
# 0.55 um strap. CS2 reaches 14.84 um a side against 11.28 um for CS1, so
# its tie is wider in that ratio and both ties have the same resistance.
array set tie {CS1 {0.35 1.31} CS2 {-1.61 -0.35}}   ;# 1.43 mA a side: 1.49 and 1.14 mA/um

random seed 1
drc off
snap internal
cellname create vi_pair
load vi_pair

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc column_x {index} {
    global pitch columns
    return [expr {($index - ($columns - 1) / 2.0) * $pitch}]
}

# ------------------------------------------------------------------------------
# Unit cells
# ------------------------------------------------------------------------------
# The kit's generator centres the diffusion 0.095 um off the cell origin, on
# the side away from the gate contact. Gates take a contact on one end only,
# so one Metal1 strap above the row and one below can each reach their own
# units. Dummy and replica units keep the generator's vias for local wiring.

set unit_parameters    {w 5.88 l 0.24 nf 2 m 1 guard 0 doports 0}
set replica_parameters {w 4.63 l 0.24 nf 2 m 1 guard 0 doports 0}
set cell_offset 0.095

proc unit_cell {name parameters} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_pmos $name {*}$parameters
    set def [instance list celldef $name]
    select cell $name
    delete
    return $def
}

set cell_top    [unit_cell top    [concat $unit_parameters topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 diffcov 50]]
set cell_bottom [unit_cell bottom [concat $unit_parameters topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 diffcov 50]]
set cell_end     [unit_cell end     [concat $unit_parameters topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]]
set cell_replica [unit_cell replica [concat $replica_parameters topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]]
set cell_switch  [unit_cell switch {w 8.59 l 0.13 nf 4 m 1 guard 0 doports 0 topc 0 botc 1 \
                                    viasrc 100 viadrn 100 viagate 0 conn_gates 1}]

proc place {def name x y offset} {
    box [expr {$x}]um [expr {$y + $offset}]um [expr {$x}]um [expr {$y + $offset}]um
    getcell $def child 0 0
    identify $name
}

# ------------------------------------------------------------------------------
# V-I rows
# ------------------------------------------------------------------------------

set first_x [expr {[column_x 1] - 0.79}]
set last_x  [expr {[column_x [expr {$columns - 2}]] + 0.79}]
array set count {MA1 0 MB1 0 MA2 0 MB2 0}

for {set row 0} {$row < 2} {incr row} {
    set y [expr {$row == 0 ? $row_y : -$row_y}]
    set units [lindex $rows $row]

    foreach net {SA CS1 CS2 SB} {
        lassign $band($net) low high
        rect $band_layer($net) $first_x [expr {$y + $low}] $last_x [expr {$y + $high}]
    }
    foreach net {SA SB} {
        lassign $widening($net) low high first last
        rect metal3 [column_x $first] [expr {$y + $low}] [column_x $last] [expr {$y + $high}]
    }
    foreach net {GA GB} {
        lassign $gate_band($net) low high
        rect metal1 [expr {[column_x 1] - 0.44}] [expr {$y + $low}] \
            [expr {[column_x [expr {$columns - 2}]] + 0.44}] [expr {$y + $high}]
    }

    for {set slot 0} {$slot < [llength $units]} {incr slot} {
        set device [lindex $units $slot]
        set x [column_x [expr {$slot + 1}]]
        if {$gate($device) eq "GA"} {
            place $cell_top ${device}_$count($device) $x $y $cell_offset
        } else {
            place $cell_bottom ${device}_$count($device) $x $y -$cell_offset
        }
        incr count($device)

        # sources, one via1 cut a strip at 0.11 mA
        foreach dx {-0.62 0.62} {
            lassign $band($source($device)) low high
            rect via1 [expr {$x + $dx - 0.1}] [expr {$y + $low + 0.05}] \
                [expr {$x + $dx + 0.1}] [expr {$y + $high - 0.05}]
        }

        # Drain strip and pad. The generator's 0.26 um drain strip would carry
        # 0.87 mA/um where it meets the pad, so it is widened to 0.31 um
        # (0.73 mA/um) beside its last two contacts. Below them it carries at
        # most the share of six contacts, 0.17 mA (0.65 mA/um). Via1 on the
        # strip end and via2 under the strap take one cut each at 0.23 mA.
        set sign [expr {$drain($device) eq "SA" ? 1 : -1}]
        foreach {layer inner outer half} {metal1 0.6 1.435 0.155 metal2 1.165 1.845 0.15 \
                                          via1 1.18 1.39 0.1 via2 1.545 1.745 0.1} {
            set low  [expr {$y + $sign * $inner}]
            set high [expr {$y + $sign * $outer}]
            rect $layer [expr {$x - $half}] [expr {min($low, $high)}] [expr {$x + $half}] [expr {max($low, $high)}]
        }
    }
}

# ------------------------------------------------------------------------------
# Joins between the rows
# ------------------------------------------------------------------------------

# The lower vias of a join are set off along the row so that none is stacked.
proc via {layer x y low high {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y + $low + 0.04}] [expr {$x + $half}] [expr {$y + $high - 0.04}]
}

proc join_x {column side} {
    return [expr {[column_x $column] + $side}]
}

# gate joins, no DC current
proc gate_join {column side band} {
    global row_y
    set x [join_x $column $side]
    lassign $band low high
    rect metal4 [expr {$x - 0.2}] [expr {-$row_y + $low}] [expr {$x + 0.2}] [expr {$row_y + $high}]
    foreach y [list $row_y -$row_y] {
        via via3 $x $y $low $high
        rect metal3 [expr {$x - 0.6}] [expr {$y + $low}] [expr {$x + 0.2}] [expr {$y + $high}]
        via via2 [expr {$x - 0.45}] $y $low $high
        rect metal2 [expr {$x - 1.05}] [expr {$y + $low}] [expr {$x - 0.3}] [expr {$y + $high}]
        via via1 [expr {$x - 0.9}] $y $low $high
    }
    return $x
}

# drain joins, straight onto the Metal3 straps
proc signal_join {column side band} {
    global row_y signal_join_width
    set x [join_x $column $side]
    set half [expr {$signal_join_width / 2}]
    lassign $band low high
    rect metal4 [expr {$x - $half}] [expr {-$row_y + $low}] [expr {$x + $half}] [expr {$row_y + $high}]
    foreach y [list $row_y -$row_y] {
        rect metal4 [expr {$x - 1.0}] [expr {$y + $low}] [expr {$x + 1.0}] [expr {$y + $high}]
        via via3 $x $y $low $high 0.95   ;# 5 cuts, 1.36 mA a row: 0.27 mA a cut
    }
    return $x
}

# Source joins land on Metal4 along the strap, step to a Metal3 pad that
# reaches over the gap between the source straps, and drop to Metal2 beside
# the via3 array. The pads of CS1 point inwards and those of CS2 outwards to
# keep them apart.
proc source_join {column side band direction} {
    global row_y source_join_width
    set x [join_x $column $side]
    set half [expr {$source_join_width / 2}]
    lassign $band low high
    set reach [expr {$low > 0 ? -0.45 : 0.45}]
    set pad_low  [expr {min($low, $low + $reach)}]
    set pad_high [expr {max($high, $high + $reach)}]
    set far [expr {$x + $direction * 3.1}]
    rect metal4 [expr {$x - $half}] [expr {-$row_y + $low}] [expr {$x + $half}] [expr {$row_y + $high}]
    foreach y [list $row_y -$row_y] {
        rect metal4 [expr {$x - 1.0}] [expr {$y + $low}] [expr {$x + 1.0}] [expr {$y + $high}]
        via via3 $x $y $low $high 0.95   ;# 5 cuts, 0.90 mA: 0.18 mA a cut
        rect metal3 [expr {min($x - $direction, $far)}] [expr {$y + $pad_low}] \
            [expr {max($x - $direction, $far)}] [expr {$y + $pad_high}]   ;# 1.0 um: 0.90 mA/um
        via via2 [expr {$x + $direction * 2.1}] $y $low $high 0.95   ;# 5 cuts: 0.18 mA a cut
    }
    return $x
}

foreach net {SA SB} {
    lassign $join($net) column side
    set join_x($net) [signal_join $column $side $band($net)]
}
foreach net {GA GB} {
    lassign $join($net) column side
    set join_x($net) [gate_join $column $side $gate_band($net)]
}
foreach entry $source_joins {
    lassign $entry net column side direction
    lappend join_x($net) [source_join $column $side $band($net) $direction]
}

# source ties
foreach net {CS1 CS2} {
    lassign $tie($net) low high
    set middle [expr {($low + $high) / 2}]
    lassign [lsort -real $join_x($net)] left right
    rect metal5 [expr {$left - 0.75}] $low [expr {$right + 0.75}] $high
    foreach x [list $left $right] {
        rect metal4 [expr {$x - 0.75}] $low [expr {$x + 0.75}] $high
        rect via4 [expr {$x - 0.7}] [expr {$middle - 0.4}] [expr {$x + 0.7}] [expr {$middle + 0.4}]   ;# 6 cuts, 1.43 mA: 0.24 mA a cut
    }
}

# ------------------------------------------------------------------------------
# Ring geometry
# ------------------------------------------------------------------------------

set dummy_x   [column_x 0]
set replica_x [column_x [expr {$columns - 1}]]
set end_x     [column_x $columns]
set switch_x  [expr {$end_x + 3.0}]

set inner_left   [expr {$dummy_x - 1.64}]
set inner_right  [expr {$switch_x + 2.3}]
set inner_top    [expr {$row_y + 3.86}]
set inner_bottom [expr {-$inner_top}]

set tie_left   [expr {$inner_left - $ring_width}]
set tie_right  [expr {$inner_right + $ring_width}]
set tie_top    [expr {$inner_top + $ring_width}]
set tie_bottom [expr {$inner_bottom - $ring_width}]

set well_margin 0.5
set ring_gap    1.0
set sub_left    [expr {$tie_left - $well_margin - $ring_gap}]
set sub_right   [expr {$tie_right + $well_margin + $ring_gap}]
set sub_top     [expr {$tie_top + $well_margin + $ring_gap}]
set sub_bottom  [expr {$tie_bottom - $well_margin - $ring_gap}]

# ------------------------------------------------------------------------------
# Dummies and replica
# ------------------------------------------------------------------------------
# Every terminal of a dummy goes to VDD through a Metal2 plate over its top
# end and a bar to the well tie. The bottom row's dummy beyond the replica
# meets the switch first and takes VDD from its outer source strip. The
# generator leaves a 0.15 um notch between the two gate pads of a unit with
# gate vias, so it is filled.

proc dummy_plate {x y} {
    rect metal1 [expr {$x - 0.525}] [expr {$y + 3.055}] [expr {$x + 0.525}] [expr {$y + 3.265}]
    rect metal2 [expr {$x - 0.72}] [expr {$y + 2.69}] [expr {$x + 0.72}] [expr {$y + 3.34}]
}

proc tie_tab {x y side} {
    set middle [expr {$x + 0.2 * $side}]
    set cut    [expr {$x + 0.225 * $side}]
    rect metal1 [expr {$middle - 0.3}] [expr {$y + 3.015}] [expr {$middle + 0.3}] [expr {$y + 3.34}]
    rect via1 [expr {$cut - 0.175}] [expr {$y + 3.08}] [expr {$cut + 0.175}] [expr {$y + 3.28}]
}

set replica 0
for {set row 0} {$row < 2} {incr row} {
    set y [expr {$row == 0 ? $row_y : -$row_y}]

    place $cell_end MDUM[expr {$row + 1}] $dummy_x $y $cell_offset
    dummy_plate $dummy_x $y
    rect metal2 $inner_left [expr {$y + 3.015}] $dummy_x [expr {$y + 3.34}]
    tie_tab $inner_left $y 1

    place $cell_end MDUM[expr {$row + 3}] $end_x $y $cell_offset
    dummy_plate $end_x $y
    if {$row == 0} {
        rect metal2 $end_x [expr {$y + 3.015}] $inner_right [expr {$y + 3.34}]
        tie_tab $inner_right $y -1
    } else {
        rect metal2 $end_x [expr {$y + 3.015}] [expr {$switch_x - 0.92}] [expr {$y + 3.34}]
    }

    place $cell_replica MREP_$replica $replica_x $y $cell_offset
    rect metal1 [expr {$replica_x - 0.525}] [expr {$y + 2.43}] [expr {$replica_x + 0.525}] [expr {$y + 2.64}]
    incr replica
    rect metal2 [expr {$replica_x - 0.41}] [expr {$y + 2.39}] [expr {$replica_x + 0.41}] [expr {$y + 2.715}]
    rect metal2 [expr {$replica_x - 0.1}] [expr {$y + 2.065}] [expr {$replica_x + 0.1}] [expr {$y + 2.465}]
    rect via2 [expr {$replica_x - 0.1}] [expr {$y + 2.455}] [expr {$replica_x + 0.1}] [expr {$y + 2.655}]
    foreach dx {-0.62 0.62} {
        rect metal2 [expr {$replica_x + $dx - 0.1}] [expr {$y - 2.565}] [expr {$replica_x + $dx + 0.1}] [expr {$y - 2.165}]
    }
    rect metal2 [expr {$replica_x - 0.72}] [expr {$y - 2.765}] [expr {$replica_x + 0.72}] [expr {$y - 2.465}]
    rect via2 [expr {$replica_x + 0.5}] [expr {$y - 2.715}] [expr {$replica_x + 0.7}] [expr {$y - 2.515}]
}

# VCM between the replica drains, and CSR from their sources beside it on
# Metal3, because the dummy beyond the replica takes the Metal2 track. Both
# carry 0.14 mA (0.35 and 0.47 mA/um) and each replica unit 0.07 mA a cut.
set vcm_bottom [expr {-$row_y + 2.405}]
set vcm_top    [expr {$row_y + 2.705}]
rect metal3 [expr {$replica_x - 0.2}] $vcm_bottom [expr {$replica_x + 0.2}] $vcm_top
rect metal3 [expr {$replica_x + 0.45}] [expr {-$row_y - 2.765}] [expr {$replica_x + 0.75}] [expr {$row_y - 2.465}]

# ------------------------------------------------------------------------------
# Switch copy
# ------------------------------------------------------------------------------
# MSR drains (second and fourth strips) go to CSR below, its sources to the
# well tie above, and its gate to VSS over the tie on Metal2. Its 0.14 mA
# passes one via2 cut to CSR and one via1 cut to the tie.

place $cell_switch MSR $switch_x 0 -$cell_offset
foreach dx {-1.02 0 1.02} {
    rect metal2 [expr {$switch_x + $dx - 0.1}] 4.17 [expr {$switch_x + $dx + 0.1}] 4.87
}
rect metal2 [expr {$switch_x - 1.12}] 4.57 $inner_right 4.87
rect metal1 [expr {$inner_right - 0.5}] 4.57 [expr {$inner_right + 0.1}] 4.87
rect via1 [expr {$inner_right - 0.45}] 4.62 [expr {$inner_right - 0.1}] 4.82

foreach dx {-0.51 0.51} {
    rect metal2 [expr {$switch_x + $dx - 0.1}] -4.87 [expr {$switch_x + $dx + 0.1}] -4.17
}
rect metal2 [expr {$switch_x - 0.95}] -4.87 [expr {$switch_x + 0.61}] -4.57
rect metal3 [expr {$replica_x + 0.45}] -4.87 [expr {$switch_x - 0.6}] -4.57
rect via2 [expr {$switch_x - 0.9}] -4.82 [expr {$switch_x - 0.7}] -4.62

rect metal1 [expr {$switch_x + 0.9}] -4.595 [expr {$switch_x + 1.9}] -4.435
rect metal1 [expr {$switch_x + 1.3}] -4.87 [expr {$switch_x + 1.9}] -4.435
rect via1 [expr {$switch_x + 1.4}] -4.77 [expr {$switch_x + 1.8}] -4.52
rect metal2 [expr {$switch_x + 1.35}] -4.87 $sub_right -4.435
rect metal1 [expr {$sub_right - 0.6}] -4.87 [expr {$sub_right + 0.1}] -4.435
rect via1 [expr {$sub_right - 0.5}] -4.77 [expr {$sub_right - 0.1}] -4.52

# ------------------------------------------------------------------------------
# Well tie and substrate ring
# ------------------------------------------------------------------------------
# Magic sets the cuts only 0.03 um inside a contact area, so the tap
# diffusion is painted wider and the contacts inset to keep Cnt.c and Cnt.g2.

proc ring {layer left bottom right top width inset} {
    set left   [expr {$left + $inset}]
    set right  [expr {$right - $inset}]
    set bottom [expr {$bottom + $inset}]
    set top    [expr {$top - $inset}]
    set width  [expr {$width - 2 * $inset}]
    rect $layer $left $bottom $right [expr {$bottom + $width}]
    rect $layer $left [expr {$top - $width}] $right $top
    rect $layer $left $bottom [expr {$left + $width}] $top
    rect $layer [expr {$right - $width}] $bottom $right $top
}

rect nwell [expr {$tie_left - $well_margin}] [expr {$tie_bottom - $well_margin}] \
    [expr {$tie_right + $well_margin}] [expr {$tie_top + $well_margin}]
ring metal1 $tie_left $tie_bottom $tie_right $tie_top $ring_width 0.0
ring ntap   $tie_left $tie_bottom $tie_right $tie_top $ring_width 0.0
ring ntapc  $tie_left $tie_bottom $tie_right $tie_top $ring_width 0.1

set sub_outer_left   [expr {$sub_left - $ring_width}]
set sub_outer_right  [expr {$sub_right + $ring_width}]
set sub_outer_bottom [expr {$sub_bottom - $ring_width}]
set sub_outer_top    [expr {$sub_top + $ring_width}]
ring metal1 $sub_outer_left $sub_outer_bottom $sub_outer_right $sub_outer_top $ring_width 0.0
ring psd    [expr {$sub_outer_left + 0.25}] [expr {$sub_outer_bottom + 0.25}] \
    [expr {$sub_outer_right - 0.25}] [expr {$sub_outer_top - 0.25}] 0.5 0.0
ring psc    [expr {$sub_outer_left + 0.25}] [expr {$sub_outer_bottom + 0.25}] \
    [expr {$sub_outer_right - 0.25}] [expr {$sub_outer_top - 0.25}] 0.5 0.1

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

foreach net {SA SB GA GB} {
    set x $join_x($net)
    pin $net metal4 [expr {$x - 0.2}] -0.3 [expr {$x + 0.2}] 0.3
}
foreach net {CS1 CS2} {
    lassign $tie($net) low high
    pin $net metal5 -0.5 $low 0.5 $high
}
pin VCM metal3 [expr {$replica_x - 0.2}] -0.3 [expr {$replica_x + 0.2}] 0.3
pin VDD metal1 -1.0 $inner_top 1.0 $tie_top
pin VSS metal1 -1.0 $sub_outer_bottom 1.0 [expr {$sub_outer_bottom + $ring_width}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

file mkdir build/layout
select top cell
puts "vi_pair bounding box [box values] um"
gds write build/layout/vi_pair.gds
quit -noprompt
