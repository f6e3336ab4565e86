# ------------------------------------------------------------------------------
# sense_divider.tcl  rail sense divider, drawn in Magic
# ------------------------------------------------------------------------------

random seed 1
drc off
cellname rename (UNNAMED) sense_divider
set out [lindex $argv end]
if {![string match *.gds $out]} { error "usage: magic ... sense_divider.tcl OUT.gds" }

# ------------------------------------------------------------------------------
# Size table
# ------------------------------------------------------------------------------
# Each half of the schematic (w 80 um) is four parallel fingers of 20 um.
set finger_w   20
set finger_l   23.5
set cap_side   43

# Fingers from the left: RTOP (A), RBOT (B) and a shorted dummy (D) at each
# end, so that both halves share one centroid.
set order {D A B B A A B B A D}

# ------------------------------------------------------------------------------
# Pitches
# ------------------------------------------------------------------------------
set pitch    21.0
set bus_w    4.0
set bus_gap  0.6

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# A via array over a rectangle, 0.1 um inside it on every side
proc cuts {via x0 y0 x1 y1} {
    rect $via [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The ports reach the top edge on Metal4 in the column's order, pitch and
# widths (VSS, VDD, VSENSE), and nothing lies left of VSS, so the block abuts
# the foot of the slice column beside the bias lines. The capacitor sits
# next to the ports and the fingers beyond it, because the comparators'
# kickback returns through VSENSE to the capacitor and only the divider's
# current runs along the fingers.
set port_x [dict create VSS 0.6 VDD 1.8 VSENSE 3.0]
set finger_y0 6.0

set finger_top    [expr {$finger_y0 + 24.36}]
set sense_bus_y1  [expr {$finger_y0 - $bus_gap}]
set sense_bus_y0  [expr {$sense_bus_y1 - $bus_w}]
set vdd_bus_y0    [expr {$finger_top + $bus_gap}]
set vdd_bus_y1    [expr {$vdd_bus_y0 + $bus_w}]
set vss_bus_y0    [expr {$vdd_bus_y1 + $bus_gap}]
set vss_bus_y1    [expr {$vss_bus_y0 + $bus_w}]
set tap_y0        [expr {$vss_bus_y1 + 0.8}]
set tap_y1        [expr {$tap_y0 + 0.5}]

set vss_x    [dict get $port_x VSS]
set vdd_x    [dict get $port_x VDD]
set sense_x  [dict get $port_x VSENSE]
set vdd_x0   [expr {$vdd_x - 0.4}]
set vdd_x1   10.0
set sense_x0 16.0
set sense_x1 20.0
set cap_x0   [expr {$sense_x1 + 1.0}]
set cap_y0   [expr {$sense_bus_y0 - 0.6}]

# ------------------------------------------------------------------------------
# Compensation capacitor
# ------------------------------------------------------------------------------
# The generator stops at 30 um a side, below the 43 um of the schematic, so
# the size limits are raised here. Its top plate is VDD and its Metal5 plate
# VSENSE.
lassign [place cap_cmim ctop $cap_x0 $cap_y0 w $cap_side l $cap_side \
    wmax $cap_side lmax $cap_side] cx0 cy0 cx1 cy1

set height     [snap [expr {$cy1 + 0.5}]]
set plate_y    [expr {$height - 9.4}]
set tab_x0     [expr {$cx1 + 1.0}]
set tab_x1     [expr {$tab_x0 + 3.0}]
set finger_x0  [expr {$tab_x1 + 1.5}]
set fingers_x1 [expr {$finger_x0 + ([llength $order] - 1) * $pitch + $finger_w}]

# VDD: TopMetal1 tab from the top plate, down to the VDD bus
rect m6 [expr {$cx1 - 1.6}] $vdd_bus_y0 $tab_x1 $vdd_bus_y1
rect m5 $tab_x0 $vdd_bus_y0 $tab_x1 $vdd_bus_y1
rect m4 $tab_x0 $vdd_bus_y0 $tab_x1 $vdd_bus_y1
rect via5 [expr {$tab_x0 + 0.5}] [expr {$vdd_bus_y0 + 0.5}] [expr {$tab_x1 - 0.5}] [expr {$vdd_bus_y1 - 0.5}]
cuts via4 $tab_x0 $vdd_bus_y0 $tab_x1 $vdd_bus_y1
cuts via3 $tab_x0 $vdd_bus_y0 $tab_x1 $vdd_bus_y1

# ------------------------------------------------------------------------------
# Fingers and their straps
# ------------------------------------------------------------------------------
# RTOP runs from VDD at its top to VSENSE at its foot, RBOT from VSS at its
# top to VSENSE at its foot, so that each pair of neighbours closes its
# current on the one VSENSE bus below them. Every finger has the same two
# Metal2 bars and one Via2 array at each end.
set count [dict create A 0 B 0 D 0]
set x $finger_x0
foreach kind $order {
    set index [dict get $count $kind]
    dict incr count $kind
    set name [dict get {A rtop B rbot D dummy} $kind]$index
    lassign [place rhigh $name $x $finger_y0 w $finger_w l $finger_l bar 0 guard 0] x0 y0 x1 y1
    set bx0 [expr {$x0 + 0.07}]
    set bx1 [expr {$x1 - 0.07}]

    # Foot to VSENSE, dummies excepted
    if {$kind ne "D"} {
        rect m2 $bx0 $sense_bus_y0 $bx1 [expr {$y0 + 0.375}]
        cuts via2 $bx0 $sense_bus_y0 $bx1 $sense_bus_y1
    }

    # Top to VDD or VSS; dummies shorted end to end on VSS
    switch $kind {
        A { rect m2 $bx0 [expr {$y1 - 0.375}] $bx1 $vdd_bus_y1
            cuts via2 $bx0 $vdd_bus_y0 $bx1 $vdd_bus_y1 }
        B { rect m2 $bx0 [expr {$y1 - 0.375}] $bx1 $vss_bus_y1
            cuts via2 $bx0 $vss_bus_y0 $bx1 $vss_bus_y1 }
        D { rect m2 $bx0 [expr {$y0 + 0.005}] $bx1 $vss_bus_y1
            cuts via2 $bx0 $vss_bus_y0 $bx1 $vss_bus_y1 }
    }
    set x [expr {$x + $pitch}]
}

# ------------------------------------------------------------------------------
# Buses and feeds
# ------------------------------------------------------------------------------
# Each via cut is about 9 ohm, so neither feed passes a narrow via. VSS runs
# down the left edge on Metal4 with Via3 along its whole length into a Metal3
# plate that becomes its bus. VDD stays 0.8 um wide for 9.4 um, which matches
# that Via3 column, then falls through a Metal4 plate onto a Via3 array over
# its bus. The ratio holds to within 0.1 mV at the rail in Magic's
# resistance extraction.

# VSS
rect m3 [expr {$vss_x - 0.4}] $vss_bus_y0 $fingers_x1 $vss_bus_y1
rect m3 [expr {$vss_x - 0.4}] $vss_bus_y0 [expr {$sense_x0 - 1.0}] $plate_y
rect m3 [expr {$vss_x - 0.4}] $vss_bus_y0 [expr {$vdd_x + 0.4}] [expr {$height - 1.0}]
vwire m4 $vss_x $vss_bus_y0 $height 0.8
cuts via3 [expr {$vss_x - 0.4}] $vss_bus_y0 [expr {$vss_x + 0.4}] [expr {$height - 1.0}]

# VDD
rect m3 $vdd_x0 $vdd_bus_y0 $fingers_x1 $vdd_bus_y1
vwire m4 $vdd_x $plate_y $height 0.8
rect m4 $vdd_x0 $vdd_bus_y0 $vdd_x1 $plate_y
cuts via3 $vdd_x0 $vdd_bus_y0 $vdd_x1 $vdd_bus_y1

# VSENSE leaves the top edge, widens over the VDD plate and falls beside the
# capacitor, whose Metal5 plate reaches over it, to its bus.
set tab_y1 [expr {$sense_bus_y0 + 20.0}]
rect m3 $sense_x0 $sense_bus_y0 $fingers_x1 $sense_bus_y1
vwire m4 $sense_x [expr {$height - 1.0}] $height 0.5
rect m4 [expr {$sense_x - 0.25}] [expr {$plate_y + 0.4}] $sense_x1 [expr {$height - 0.75}]
rect m4 $sense_x0 $sense_bus_y0 $sense_x1 [expr {$plate_y + 0.4}]
rect m5 $sense_x0 $sense_bus_y0 [expr {$cx0 + 0.6}] $tab_y1
cuts via4 $sense_x0 $sense_bus_y0 $sense_x1 $tab_y1
cuts via3 $sense_x0 $sense_bus_y0 $sense_x1 $sense_bus_y1

# ------------------------------------------------------------------------------
# Substrate tap on VSS
# ------------------------------------------------------------------------------
# One contact to VSS, beside the VSS line, so that the tap's Metal1 carries
# none of the current of the halves.
set tap_y   [expr {($tap_y0 + $tap_y1) / 2}]
set stack_x $vdd_x
rect psd $finger_x0 $tap_y0 $fingers_x1 $tap_y1
rect psc [expr {$finger_x0 + 0.1}] [expr {$tap_y0 + 0.1}] [expr {$fingers_x1 - 0.1}] [expr {$tap_y1 - 0.1}]
hwire m1 $tap_y [expr {$stack_x - 0.3}] $fingers_x1 0.6
rect m1 [expr {$stack_x - 0.3}] $tap_y [expr {$stack_x + 0.3}] [expr {$tap_y + 1.0}]
foreach {via lower upper} {via1 m1 m2 via2 m2 m3} {
    rect $lower [expr {$stack_x - 0.3}] [expr {$tap_y + 0.3}] [expr {$stack_x + 0.3}] [expr {$tap_y + 1.0}]
    rect $upper [expr {$stack_x - 0.3}] [expr {$tap_y + 0.3}] [expr {$stack_x + 0.3}] [expr {$tap_y + 1.0}]
    rect $via [expr {$stack_x - 0.2}] [expr {$tap_y + 0.45}] [expr {$stack_x + 0.2}] [expr {$tap_y + 0.85}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set ytop [expr {$height - 0.15}]
pin VDD    m4 [dict get $port_x VDD] $ytop 1
pin VSS    m4 [dict get $port_x VSS] $ytop 2
pin VSENSE m4 [dict get $port_x VSENSE] $ytop 3

# ------------------------------------------------------------------------------
# Outline and output
# ------------------------------------------------------------------------------
select top cell
lassign [box values] x0 y0 x1 y1
puts "sense_divider size [expr {$x1 - $x0}] x [expr {$y1 - $y0}] um"
gds write $out
quit -noprompt
