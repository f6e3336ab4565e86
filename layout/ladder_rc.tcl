# ------------------------------------------------------------------------------
# ladder_rc.tcl  resistance extraction of ladder columns and the foot
# ------------------------------------------------------------------------------

# Arguments after the script: slice GDS and number of slices, or foot GDS and
# the word foot, then the output netlist.
lassign [lrange $argv end-2 end] gds count out

drc off
gds read $gds

# ------------------------------------------------------------------------------
# Column of abutted slices cut down to the ladder, or the drawn foot
# ------------------------------------------------------------------------------
if {$count eq "foot"} {
    # FOOT and VSS lie 0.5 um inside the ends of their straps, as the
    # slice's TAP and TAP_DN do, so TOP and BOTTOM go 0.2 um from the ends
    # as in the column.
    load ladder_foot
    select top cell
    lassign [box values] x0 y0 x1 y1
    set ends {}
    foreach name {FOOT VSS} {
        box -1000um -1000um -1000um -1000um
        findlabel $name
        lassign [box values] x y
        if {$x == -1000} { error "no $name label found in $gds" }
        lappend ends $x $y
    }
    lassign $ends top_x top bottom_x bottom
    set top    [expr {$top + 0.3}]
    set bottom [expr {$bottom - 0.3}]
    flatten foot_rc
    load foot_rc
    box [expr {$x0 - 10}]um [expr {$y0 - 10}]um [expr {$x1 + 10}]um [expr {$y1 + 10}]um
    erase labels
} else {
    load slice
    select top cell
    lassign [box values] x0 y0 x1 y1
    set pitch [expr {$y1 - $y0}]
    box -1000um -1000um -1000um -1000um
    findlabel VSS
    set cut [expr {[lindex [box values] 0] - 0.6}]
    if {$cut < 0} { error "no VSS line found in $gds" }

    cellname create column
    load column
    for {set i 0} {$i < $count} {incr i} {
        box 0um [expr {$i * $pitch}]um 0um [expr {$i * $pitch}]um
        getcell slice
    }
    flatten column_rc$count
    load column_rc$count
    set far [expr {$count * $pitch + 10}]
    box ${cut}um -10um 1000um ${far}um
    erase
    box -10um -10um 1000um ${far}um
    erase labels

    # Ends of the column only
    set top_x    [expr {$cut / 2}]
    set bottom_x $top_x
    set top      [expr {$count * $pitch - 0.2}]
    set bottom   0.2
}

box ${bottom_x}um ${bottom}um ${bottom_x}um ${bottom}um
label BOTTOM c m2
port make 1
box ${top_x}um ${top}um ${top_x}um ${top}um
label TOP c m2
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

# ------------------------------------------------------------------------------
# Contact cuts of the inner units
# ------------------------------------------------------------------------------
# Magic puts its own resistance of every poly contact cut between each unit
# terminal and the strap, on top of the head resistance that the rppd model
# already holds. Sum it over the units with no end of the column, so that the
# deck can take it out of the strap.
set netlist [open $out]
set lines [split [read $netlist] "\n"]
close $netlist
set terminals {}
foreach line $lines {
    if {[regexp {^X\S+ (\S+) (\S+) \S+ rppd } $line -> a b]
            && ![regexp {^(TOP|BOTTOM)\.} $a] && ![regexp {^(TOP|BOTTOM)\.} $b]} {
        dict set terminals $a 0.0
        dict set terminals $b 0.0
    }
}
foreach line $lines {
    if {[regexp {^R\S+ (\S+) (\S+) ([0-9.eE+-]+)} $line -> a b ohm]} {
        foreach node [list $a $b] {
            if {[dict exists $terminals $node]} {
                dict set terminals $node [expr {[dict get $terminals $node] + 1.0 / $ohm}]
            }
        }
    }
}
set cuts 0.0
dict for {node siemens} $terminals {
    if {$siemens <= 0} { error "no contact resistance found at $node" }
    set cuts [expr {$cuts + 1.0 / $siemens}]
}
set units [llength [lsearch -all -regexp $lines { rppd }]]
set inner [expr {[dict size $terminals] / 2}]
if {$inner != $units - 2} { error "found $inner inner units of $units" }
if {$count eq "foot"} {
    puts "foot of $units units, contact cuts of $inner inner units $cuts ohm"
} else {
    if {$units != $count} { error "found $units units in a column of $count" }
    set param [open $out a]
    puts $param ".param cut_ohm_$count = $cuts"
    close $param
    puts "pitch $pitch um, $count slices, contact cuts of $inner inner units $cuts ohm"
}
quit -noprompt
