# ==============================================================================
# vi_pair.tcl    V-I devices and replica, common-centroid rows
# ==============================================================================

set pitch        1.78
set row_y        3.69
set columns      24
set strap_gap    0.5
set ring_width   1.0

# Every V-I unit sits in one of two rows of 22 between a dummy (left) and a
# replica unit (right). SA drains take the even slots of the top row and the
# odd ones of the bottom row, so SA and SB alternate and share one centroid.
# The order below puts every device within 0.05 pitch of the array centre in
# x, with the same spread, and keeps each pair's centroids on one row line.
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
# beyond the strip ends, so that they meet no source metal side on.
array set band {SA {1.495 1.895} CS1 {0.15 0.7} CS2 {-0.7 -0.15} SB {-1.895 -1.495}}
array set band_layer {SA metal3 CS1 metal2 CS2 metal2 SB metal3}
array set gate_band {GA {3.08 3.36} GB {-3.36 -3.08}}

# Vertical Metal4 joins between the rows, by column and side of the column
array set join {SA {10 0.29} SB {13 -0.29} GA {8 0.29} GB {15 -0.29}}
set source_joins {{CS1 5 0.29} {CS1 18 -0.29} {CS2 3 0.29} {CS2 20 -0.29}}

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

set unit_parameters {w 5.88 l 0.24 nf 2 m 1 guard 0 doports 0}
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
set cell_end    [unit_cell end    [concat $unit_parameters topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]]
set cell_switch [unit_cell switch {w 5.45 l 0.13 nf 4 m 1 guard 0 doports 0 topc 0 botc 1 \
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

        foreach dx {-0.62 0.62} {
            lassign $band($source($device)) low high
            rect via1 [expr {$x + $dx - 0.1}] [expr {$y + $low + 0.05}] \
                [expr {$x + $dx + 0.1}] [expr {$y + $high - 0.05}]
        }

        # drain pad, via1 on the strip end and via2 under the strap
        set sign [expr {$drain($device) eq "SA" ? 1 : -1}]
        foreach {layer inner outer half} {metal2 1.165 1.845 0.15 via1 1.18 1.39 0.1 via2 1.545 1.745 0.1} {
            set low  [expr {$y + $sign * $inner}]
            set high [expr {$y + $sign * $outer}]
            rect $layer [expr {$x - $half}] [expr {min($low, $high)}] [expr {$x + $half}] [expr {max($low, $high)}]
        }
    }
}

# ------------------------------------------------------------------------------
# Joins between the rows
# ------------------------------------------------------------------------------

# Each join steps down from Metal4 to its strap's layer, with the lower vias
# set off to the left so that none is stacked.
proc via {layer x y low high} {
    rect $layer [expr {$x - 0.1}] [expr {$y + $low + 0.04}] [expr {$x + 0.1}] [expr {$y + $high - 0.04}]
}

proc vertical {column side band layer} {
    global row_y
    set x [expr {[column_x $column] + $side}]
    lassign $band low high
    rect metal4 [expr {$x - 0.2}] [expr {-$row_y + $low}] [expr {$x + 0.2}] [expr {$row_y + $high}]
    foreach y [list $row_y -$row_y] {
        via via3 $x $y $low $high
        if {$layer eq "metal3"} { continue }
        rect metal3 [expr {$x - 0.6}] [expr {$y + $low}] [expr {$x + 0.2}] [expr {$y + $high}]
        via via2 [expr {$x - 0.45}] $y $low $high
        if {$layer eq "metal2"} { continue }
        rect metal2 [expr {$x - 1.05}] [expr {$y + $low}] [expr {$x - 0.3}] [expr {$y + $high}]
        via via1 [expr {$x - 0.9}] $y $low $high
    }
    return $x
}

foreach net {SA SB} {
    lassign $join($net) column side
    set join_x($net) [vertical $column $side $band($net) metal3]
}
foreach entry $source_joins {
    lassign $entry net column side
    set join_x($net) [vertical $column $side $band($net) metal2]
}
foreach net {GA GB} {
    lassign $join($net) column side
    set join_x($net) [vertical $column $side $gate_band($net) metal1]
}

# ------------------------------------------------------------------------------
# Ring geometry
# ------------------------------------------------------------------------------

set dummy_x   [column_x 0]
set replica_x [column_x [expr {$columns - 1}]]
set switch_x  [expr {$replica_x + 3.0}]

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
# end and a bar to the well tie on the left. The generator leaves a 0.15 um
# notch between the two gate pads of a unit with gate vias, so it is filled.

set dummy 0
set replica 0
foreach y [list $row_y -$row_y] {
    place $cell_end MDUM[incr dummy] $dummy_x $y $cell_offset
    rect metal1 [expr {$dummy_x - 0.525}] [expr {$y + 3.055}] [expr {$dummy_x + 0.525}] [expr {$y + 3.265}]
    rect metal2 [expr {$dummy_x - 0.72}] [expr {$y + 2.69}] [expr {$dummy_x + 0.72}] [expr {$y + 3.34}]
    rect metal2 $inner_left [expr {$y + 3.015}] $dummy_x [expr {$y + 3.34}]
    rect metal1 [expr {$inner_left - 0.1}] [expr {$y + 3.015}] [expr {$inner_left + 0.5}] [expr {$y + 3.34}]
    rect via1 [expr {$inner_left + 0.05}] [expr {$y + 3.08}] [expr {$inner_left + 0.4}] [expr {$y + 3.28}]

    place $cell_end MREP_$replica $replica_x $y $cell_offset
    rect metal1 [expr {$replica_x - 0.525}] [expr {$y + 3.055}] [expr {$replica_x + 0.525}] [expr {$y + 3.265}]
    incr replica
    rect metal2 [expr {$replica_x - 0.41}] [expr {$y + 3.015}] [expr {$replica_x + 0.41}] [expr {$y + 3.34}]
    rect metal2 [expr {$replica_x - 0.1}] [expr {$y + 2.69}] [expr {$replica_x + 0.1}] [expr {$y + 3.09}]
    rect via2 [expr {$replica_x - 0.1}] [expr {$y + 3.08}] [expr {$replica_x + 0.1}] [expr {$y + 3.28}]
    foreach dx {-0.62 0.62} {
        rect metal2 [expr {$replica_x + $dx - 0.1}] [expr {$y - 3.19}] [expr {$replica_x + $dx + 0.1}] [expr {$y - 2.79}]
    }
    rect metal2 [expr {$replica_x - 0.72}] [expr {$y - 3.39}] [expr {$replica_x + 1.4}] [expr {$y - 3.09}]
}

set vcm_bottom [expr {-$row_y + 3.03}]
set vcm_top    [expr {$row_y + 3.33}]
rect metal3 [expr {$replica_x - 0.2}] $vcm_bottom [expr {$replica_x + 0.2}] $vcm_top
rect metal2 [expr {$replica_x + 1.1}] [expr {-$row_y - 3.39}] [expr {$replica_x + 1.4}] [expr {$row_y - 3.09}]

# ------------------------------------------------------------------------------
# Switch copy
# ------------------------------------------------------------------------------
# MSR drains (second and fourth strips) go to CSR below, its sources to the
# well tie above, and its gate to VSS over the tie on Metal2.

place $cell_switch MSR $switch_x 0 -$cell_offset
foreach dx {-1.02 0 1.02} {
    rect metal2 [expr {$switch_x + $dx - 0.1}] 2.6 [expr {$switch_x + $dx + 0.1}] 3.3
}
rect metal2 [expr {$switch_x - 1.12}] 3.0 $inner_right 3.3
rect metal1 [expr {$inner_right - 0.5}] 3.0 [expr {$inner_right + 0.1}] 3.3
rect via1 [expr {$inner_right - 0.45}] 3.05 [expr {$inner_right - 0.1}] 3.25

foreach dx {-0.51 0.51} {
    rect metal2 [expr {$switch_x + $dx - 0.1}] -3.3 [expr {$switch_x + $dx + 0.1}] -2.6
}
rect metal2 [expr {$replica_x + 1.1}] -3.3 [expr {$switch_x + 0.61}] -3.0

rect metal1 [expr {$switch_x + 0.9}] -3.025 [expr {$switch_x + 1.9}] -2.865
rect metal1 [expr {$switch_x + 1.3}] -3.3 [expr {$switch_x + 1.9}] -2.865
rect via1 [expr {$switch_x + 1.4}] -3.2 [expr {$switch_x + 1.8}] -2.95
rect metal2 [expr {$switch_x + 1.35}] -3.3 $sub_right -2.865
rect metal1 [expr {$sub_right - 0.6}] -3.3 [expr {$sub_right + 0.1}] -2.865
rect via1 [expr {$sub_right - 0.5}] -3.2 [expr {$sub_right - 0.1}] -2.95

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

foreach net {SA SB GA GB CS1 CS2} {
    set x $join_x($net)
    pin $net metal4 [expr {$x - 0.2}] -0.3 [expr {$x + 0.2}] 0.3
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
