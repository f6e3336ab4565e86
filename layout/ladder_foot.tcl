# ------------------------------------------------------------------------------
# ladder_foot.tcl  fifty ladder units below the slice column
# ------------------------------------------------------------------------------

# Fixed seed, so that the generated cells keep their names from run to run.
random seed 1
drc off
cellname rename (UNNAMED) ladder_foot
set out [lindex $argv end]
if {![string match *.gds $out]} { error "usage: magic ... ladder_foot.tcl OUT.gds" }

# ------------------------------------------------------------------------------
# Size table
# ------------------------------------------------------------------------------
# Unit, strap and pitch are the slice's (slice.tcl prints its pitch), so that
# each unit with its link to the next equals one pitch of the column.
set unit_w       20.1
set unit_l       1
set pitch        31.58
set column_pitch 21.1
set rows         10
set columns      5

# Bottom folds run through a bar below the last row.
set fold_bar     10

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Column 0 lies under the slices' ladder strap and its top edge at y = 0, so
# the foot placed at the column's origin continues the ladder. The chain runs
# down column 0 from FOOT and folds from column to column towards -x, leaving
# the column's through-lines free to leave downwards. Columns 1 and 3 run up,
# 2 and 4 down, and VSS leaves at the bottom of column 4.
set strap_metals {m1 m2 m3 m4 m5}
set via_reach    2
set unit_x0      [expr {($column_pitch - $unit_w) / 2}]
set bottom       [expr {-$rows * $pitch}]

proc column_x {c} { return [expr {-$c * $::column_pitch}] }

# ------------------------------------------------------------------------------
# Units and their straps, each row as the slice draws it
# ------------------------------------------------------------------------------
# Strap metals and vias exactly as in slice.tcl: Via1 stops short of the
# contact rows, the upper vias run over them as one array each, and every
# array ends 2 um past its contact row.
# Each unit takes the schematic's name, RU1 at FOOT to RU50 at VSS.
for {set c 0} {$c < $columns} {incr c} {
    set x [column_x $c]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$bottom + $r * $pitch}]
        set n [expr {$c * $rows + ($c % 2 ? $r + 1 : $rows - $r)}]
        lassign [place rppd RU$n [expr {$x + $unit_x0}] [expr {$y + 1.2}] \
            w $unit_w l $unit_l bar 0 guard 0] ux0 uy0 ux1 uy1
        set sx0 [expr {$ux0 + 0.02}]
        set sx1 [expr {$ux1 - 0.02}]
        set top [expr {$y + $pitch}]
        foreach m $strap_metals {
            rect $m $sx0 $y $sx1 [expr {$uy0 + 0.33}]
            rect $m $sx0 [expr {$uy1 - 0.33}] $sx1 $top
        }
        set via_top [expr {$uy1 + $via_reach}]
        rect via1 [expr {$sx0 + 0.1}] [expr {$y + 0.1}] [expr {$sx1 - 0.1}] [expr {$uy0 - 0.1}]
        rect via1 [expr {$sx0 + 0.1}] [expr {$uy1 + 0.1}] [expr {$sx1 - 0.1}] $via_top
        foreach v {via2 via3 via4} {
            rect $v [expr {$sx0 + 0.1}] [expr {$y + 0.1}] [expr {$sx1 - 0.1}] [expr {$uy0 + 0.31}]
            rect $v [expr {$sx0 + 0.1}] [expr {$uy1 - 0.31}] [expr {$sx1 - 0.1}] $via_top
        }
        dict set strap $c [list $sx0 $sx1]
        if {$r == 0} { set low_top [expr {$uy0 + 0.33}] }
        if {$r == $rows - 1} { set high_bottom [expr {$uy1 - 0.33}] }
    }
}

# ------------------------------------------------------------------------------
# Folds and the VSS end
# ------------------------------------------------------------------------------
# A top fold joins the upper straps of two top units across the gap, a bottom
# fold the lower straps of two bottom units through the bar below them. A
# fold is five metals in parallel between the straps' own arrays, so it
# needs no vias of its own.
proc join_straps {x0 x1 y0 y1} {
    foreach m $::strap_metals { rect $m $x0 $y0 $x1 $y1 }
}

set bar_bottom [expr {$bottom - $fold_bar}]
for {set c 0} {$c < $columns - 1} {incr c} {
    set x0 [lindex [dict get $strap [expr {$c + 1}]] 0]
    set x1 [lindex [dict get $strap $c] 1]
    if {$c % 2 == 0} {
        join_straps $x0 $x1 $bar_bottom $low_top
    } else {
        join_straps $x0 $x1 $high_bottom 0
    }
}

# The last unit's lower strap is VSS, as a slice's TAP_DN is, so that both
# ends of the foot meet their nets as the slice's ends do. A substrate tap
# below it ties the units' body to VSS.
lassign [dict get $strap [expr {$columns - 1}]] vx0 vx1
rect m1 $vx0 [expr {$bottom - 1.6}] $vx1 $bottom
rect psd [expr {$vx0 + 0.3}] [expr {$bottom - 1.4}] [expr {$vx1 - 0.3}] [expr {$bottom - 0.9}]
rect psc [expr {$vx0 + 0.4}] [expr {$bottom - 1.3}] [expr {$vx1 - 0.4}] [expr {$bottom - 1.0}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
lassign [dict get $strap 0] fx0 fx1
pin FOOT m4 [expr {($fx0 + $fx1) / 2}] -0.5 1
pin VSS  m4 [expr {($vx0 + $vx1) / 2}] [expr {$bottom + 0.5}] 2

# ------------------------------------------------------------------------------
# Outline and output
# ------------------------------------------------------------------------------
select top cell
lassign [box values] x0 y0 x1 y1
puts "ladder_foot size [expr {$x1 - $x0}] x [expr {$y1 - $y0}] um, [expr {$rows * $columns}] units"
gds write $out
quit -noprompt
