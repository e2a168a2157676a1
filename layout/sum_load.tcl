# ==============================================================================
# sum_load.tcl    rppd summing load, interleaved between dummies
# ==============================================================================

set load_width      12.0
set load_length     4.9
set segments        2

set segment_width   [expr {$load_width / $segments}]
set row             {VSS SUMP SUMN SUMN SUMP VSS}
set resistor_gap    0.48
set head_length     0.43
set strap_width     2.0   ;# 1.38 mA a segment: 0.69 mA/um, 16 Via2 cuts at 0.087 mA
set head_cap        0.6   ;# 0.46 mA across 0.97 um of Metal2 with the head: 0.47 mA/um
set leg_base        1.0
set dummy_strap     1.0   ;# no current, both ends on the plate
set ring_width      1.0
set ring_gap_top    1.0
set ring_gap_bottom 1.5
set ring_gap_side   1.5

random seed 1
drc off
snap internal
cellname create sum_load
load sum_load

# ------------------------------------------------------------------------------
# Resistor row
# ------------------------------------------------------------------------------
# Every segment is one kit rppd, bar 0 (CntB.h1) and without the generator's
# own guard ring, which leaves no room for the straps.

box 0 0 0 0
magic::gencell sg13g2::rppd segments w $segment_width l $load_length \
    nx [llength $row] m 1 bar 0 guard 0 doports 0
select cell segments
lassign [box values] row_left row_bottom row_right row_top
select clear

set centre_x  [expr {($row_left + $row_right) / 2.0}]
set centre_y  [expr {($row_bottom + $row_top) / 2.0}]
set half_row  [expr {($row_right - $row_left) / 2.0}]
set half_body [expr {$load_length / 2.0}]
set head_end  [expr {$half_body + $head_length}]
set pitch     [expr {$segment_width + $resistor_gap}]
set half_pad  [expr {$segment_width / 2.0 - 0.02}]
set half_wire [expr {$strap_width / 2.0}]

proc rect {layer x1 y1 x2 y2} {
    global centre_x centre_y
    box [expr {$centre_x + $x1}]um [expr {$centre_y + $y1}]um \
        [expr {$centre_x + $x2}]um [expr {$centre_y + $y2}]um
    paint $layer
}

proc segment_x {index} {
    global pitch row
    return [expr {($index - ([llength $row] - 1) / 2.0) * $pitch}]
}

# ------------------------------------------------------------------------------
# SUMP and SUMN straps
# ------------------------------------------------------------------------------
# Each segment has its own strap: a Metal2 leg up from its head, a Via2 array
# at the corner and a Metal3 run to the pin on the centre line. SUMN sits one
# pitch nearer the centre than SUMP, so its legs rise one pitch higher and
# all four paths have the same length, width and cuts. A SUMN path holds one
# pitch more Metal2 and as much less Metal3 than a SUMP path, which the kit
# gives the same sheet resistance.

set pad_inner [expr {$half_body + 0.1}]
set cap_top   [expr {$head_end + $head_cap}]

foreach net {SUMP SUMN} {
    set reach($net) [expr {abs([segment_x [lsearch $row $net]])}]
}
set longest [expr {max($reach(SUMP), $reach(SUMN))}]
foreach net {SUMP SUMN} {
    set bar_bottom($net) [expr {$cap_top + $leg_base + $longest - $reach($net)}]
    set bar_top($net)    [expr {$bar_bottom($net) + $strap_width}]
}

for {set index 0} {$index < [llength $row]} {incr index} {
    set net [lindex $row $index]
    if {$net eq "VSS"} continue
    set x [segment_x $index]
    rect metal2 [expr {$x - $half_pad}] $pad_inner [expr {$x + $half_pad}] $cap_top
    rect metal2 [expr {$x - $half_wire}] $pad_inner [expr {$x + $half_wire}] $bar_top($net)
    rect metal3 [expr {min($x, 0.0) - $half_wire}] $bar_bottom($net) \
        [expr {max($x, 0.0) + $half_wire}] $bar_top($net)
    rect via2 [expr {$x - $half_wire}] $bar_bottom($net) [expr {$x + $half_wire}] $bar_top($net)
}

# ------------------------------------------------------------------------------
# VSS plate
# ------------------------------------------------------------------------------
# The plate collects the bottom heads on Metal2, holds the VSS pin and reaches
# down over the bottom band of the ring. The dummies tie their top heads down
# to it along their outer edges.

set ring_bottom  [expr {-$half_body - $ring_gap_bottom}]
set plate_bottom [expr {$ring_bottom - $ring_width}]
set plate_edge   [expr {abs([segment_x 0]) + $half_pad}]
rect metal2 [expr {-$plate_edge}] $plate_bottom $plate_edge [expr {-$pad_inner}] ;# 1.50 mA a half: 0.62 mA/um over 2.4 um

for {set index 0} {$index < [llength $row]} {incr index} {
    if {[lindex $row $index] ne "VSS"} continue
    set x     [segment_x $index]
    set outer [expr {$x < 0 ? -1 : 1}]
    set edge  [expr {$x + $outer * $half_pad}]
    rect metal2 [expr {min($edge, $edge - $outer * $dummy_strap)}] [expr {-$pad_inner}] \
        [expr {max($edge, $edge - $outer * $dummy_strap)}] $pad_inner
}

# ------------------------------------------------------------------------------
# Substrate tie ring
# ------------------------------------------------------------------------------

set ring_left   [expr {-$half_row - $ring_gap_side}]
set ring_right  [expr {$half_row + $ring_gap_side}]
set ring_top    [expr {$bar_top(SUMN) + $ring_gap_top}]
set tap_width   0.5

foreach {x1 y1 x2 y2} [list \
        [expr {$ring_left - $ring_width}] [expr {$ring_bottom - $ring_width}] $ring_right $ring_bottom \
        $ring_left $ring_top [expr {$ring_right + $ring_width}] [expr {$ring_top + $ring_width}] \
        [expr {$ring_left - $ring_width}] $ring_bottom $ring_left [expr {$ring_top + $ring_width}] \
        $ring_right [expr {$ring_bottom - $ring_width}] [expr {$ring_right + $ring_width}] $ring_top] {
    rect metal1 $x1 $y1 $x2 $y2
}

# Magic sets the cuts only 0.03 um inside a psc area, so the tap diffusion is
# painted wider and the contacts inset to keep Cnt.c and Cnt.g2.

foreach {layer inset} {psd 0.0 psc 0.1} {
    set left   [expr {$ring_left - $ring_width + $inset}]
    set right  [expr {$ring_right + $ring_width - $inset}]
    set bottom [expr {$ring_bottom - $ring_width + $inset}]
    set top    [expr {$ring_top + $ring_width - $inset}]
    set band   [expr {$tap_width - 2 * $inset}]
    rect $layer $left $bottom $right [expr {$bottom + $band}]
    rect $layer $left [expr {$top - $band}] $right $top
    rect $layer $left $bottom [expr {$left + $band}] $top
    rect $layer [expr {$right - $band}] $bottom $right $top
}

# The ring joins the plate through one Via1 array under the pin and nowhere
# else, so no segment current returns through it. The array keeps to the
# inner half of the band, clear of the tap contacts.

rect via1 -1.5 [expr {$ring_bottom - 0.45}] 1.5 $ring_bottom ;# 7 cuts, no current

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

pin SUMP metal3 -$half_wire $bar_bottom(SUMP) $half_wire $bar_top(SUMP) ;# 2.77 mA, half each way
pin SUMN metal3 -$half_wire $bar_bottom(SUMN) $half_wire $bar_top(SUMN) ;# 2.77 mA, half each way
pin VSS  metal2 -1.0 $plate_bottom 1.0 [expr {-$pad_inner}]             ;# 2.99 mA, half each way

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# Magic writes the rppd bodies without EXTBlock (111/0), so extblock.py adds it
# to this GDS before anything reads it.

file mkdir build/layout
select top cell
puts "sum_load bounding box [box values] um"
gds write build/layout/sum_load_magic.gds
quit -noprompt
