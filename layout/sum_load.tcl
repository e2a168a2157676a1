# ==============================================================================
# sum_load.tcl    rppd summing load, interleaved between dummies
# ==============================================================================

set load_width      12.0
set load_length     4.9
set segments        2

set segment_width   [expr {$load_width / $segments}]
set row             {VSS SUMP SUMN SUMN SUMP VSS}
set resistor_gap    0.48
set strap_width     1.0
set ring_width      1.0
set ring_gap_top    4.5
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
set pitch     [expr {$segment_width + $resistor_gap}]
set half_pad  [expr {$segment_width / 2.0 - 0.02}]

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
# Substrate tie ring
# ------------------------------------------------------------------------------

set ring_left   [expr {-$half_row - $ring_gap_side}]
set ring_right  [expr {$half_row + $ring_gap_side}]
set ring_bottom [expr {-$half_body - $ring_gap_bottom}]
set ring_top    [expr {$half_body + $ring_gap_top}]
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

# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------
# The bottom ends all go to VSS through one plate into the ring. At the top,
# SUMN bridges the two middle segments and SUMP runs round it from the outer
# pair, so both stay on Metal1.

set pad_inner [expr {$half_body + 0.1}]
rect metal1 [expr {-$half_row}] $ring_bottom $half_row [expr {-$pad_inner}]

set sumn_top    [expr {$half_body + 1.0}]
set sump_bottom [expr {$sumn_top + 1.0}]
set sump_top    [expr {$sump_bottom + $strap_width}]
set sump_x {}
set sumn_x {}
for {set index 0} {$index < [llength $row]} {incr index} {
    set x [segment_x $index]
    switch [lindex $row $index] {
        VSS  { rect metal1 [expr {$x - $half_pad}] $pad_inner [expr {$x + $half_pad}] $ring_top }
        SUMP { lappend sump_x $x }
        SUMN { lappend sumn_x $x }
    }
}

set sumn_left  [expr {[lindex $sumn_x 0] - $half_pad}]
set sumn_right [expr {[lindex $sumn_x end] + $half_pad}]
rect metal1 $sumn_left $pad_inner $sumn_right $sumn_top

set sump_left  [expr {[lindex $sump_x 0] - $strap_width}]
set sump_right [expr {[lindex $sump_x end] + $strap_width}]
foreach x $sump_x {
    rect metal1 [expr {$x - $strap_width}] $pad_inner [expr {$x + $strap_width}] $sump_top
}
rect metal1 $sump_left $sump_bottom $sump_right $sump_top

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin {name x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    label $name c metal1
    select area label
    port make
    select clear
}

pin SUMP -1.0 $sump_bottom 1.0 $sump_top
pin SUMN -1.0 [expr {$half_body + 0.4}] 1.0 $sumn_top
pin VSS  -1.0 [expr {$ring_bottom - $ring_width}] 1.0 $ring_bottom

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
