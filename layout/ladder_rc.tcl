# ------------------------------------------------------------------------------
# ladder_rc.tcl  resistance extraction of a column of ladder units
# ------------------------------------------------------------------------------

# Arguments after the script: slice GDS, number of slices, output netlist.
lassign [lrange $argv end-2 end] gds count out

drc off
gds read $gds
load slice
select top cell
lassign [box values] x0 y0 x1 y1
set pitch [expr {$y1 - $y0}]
box -1000um -1000um -1000um -1000um
findlabel VSS
set cut [expr {[lindex [box values] 0] - 0.6}]
if {$cut < 0} { error "no VSS line found in $gds" }

# ------------------------------------------------------------------------------
# Column of abutted slices, cut down to the ladder
# ------------------------------------------------------------------------------
# A count of 0 keeps the bare unit with its contact heads, whose poly contact
# cuts Magic counts again on top of the model's head resistance.
set rows [expr {max($count, 1)}]
cellname create column
load column
for {set i 0} {$i < $rows} {incr i} {
    box 0um [expr {$i * $pitch}]um 0um [expr {$i * $pitch}]um
    getcell slice
}
flatten column_rc$count
load column_rc$count
set far [expr {$rows * $pitch + 10}]
box ${cut}um -10um 1000um ${far}um
erase
box -10um -10um 1000um ${far}um
erase labels

if {$count == 0} {
    box -10um -10um ${cut}um ${far}um
    select area pres
    lassign [select bbox] bx0 by0 bx1 by1
    select clear
    foreach {ex0 ey0 ex1 ey1} [list -10 -10 $cut [expr {$by0 - 0.5}] \
            -10 [expr {$by1 + 0.5}] $cut $far \
            -10 -10 [expr {$bx0 - 0.2}] $far \
            [expr {$bx1 + 0.2}] -10 $cut $far] {
        box ${ex0}um ${ey0}um ${ex1}um ${ey1}um
        erase m1,m2,m3,m4,m5,m6,m7,via1,via2,via3,via4,via5,via6
    }
    set strap_x [expr {($bx0 + $bx1) / 2}]
    set bottom [expr {$by0 - 0.25}]
    set top [expr {$by1 + 0.25}]
    set layer via1
} else {
    set strap_x [expr {$cut / 2}]
    set bottom 0.2
    set top [expr {$rows * $pitch - 0.2}]
    set layer m2
}

# Ends of the column only.
box ${strap_x}um ${bottom}um ${strap_x}um ${bottom}um
label BOTTOM c $layer
port make 1
box ${strap_x}um ${top}um ${strap_x}um ${top}um
label TOP c $layer
port make 2

# ------------------------------------------------------------------------------
# Extraction with wire resistance
# ------------------------------------------------------------------------------
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice lvs
ext2spice extresist on
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $out
puts "pitch $pitch um, $count slices"
quit -noprompt
