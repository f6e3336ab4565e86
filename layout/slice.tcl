# ------------------------------------------------------------------------------
# slice.tcl  comparator slice with ladder unit, drawn in Magic
# ------------------------------------------------------------------------------

# Fixed seed, so that the generated cells keep their names from run to run.
random seed 1
drc off
cellname rename (UNNAMED) slice
set out [lindex $argv end]
if {![string match *.gds $out]} { error "usage: magic ... slice.tcl OUT.gds" }

# ------------------------------------------------------------------------------
# Size table
# ------------------------------------------------------------------------------
# Ladder unit drawn 0.1 um wider than the schematic's, so that with its straps
# to the next slice it equals the schematic unit.
set unit_w     20.1
set unit_l     1

# Devices in placement order: name, w of one finger, l, fingers, then the nets
# of the first column, the gate and the second column, which alternate from
# the left. The input pairs put their tails outside, so that each drain sits
# between its own sources whatever its neighbour.
# Input pairs sit in common centroid between dummies, cascode, mirror and
# decision pairs interdigitated.
set nrow {
    {dn0    10    1    1  VSS      VSS      VSS}
    {mn1a   10    1    2  TAILN    VSENSE   DRAINP}
    {mn2a   10    1    2  TAILN    TAP      DRAINN}
    {mn2b   10    1    2  TAILN    TAP      DRAINN}
    {mn1b   10    1    2  TAILN    VSENSE   DRAINP}
    {dn1    10    1    1  VSS      VSS      VSS}
    {mnc1a  5     0.5  1  LOADP    VBC      DRAINP}
    {mnc2a  5     0.5  1  LOADN    VBC      DRAINN}
    {mnc2b  5     0.5  1  LOADN    VBC      DRAINN}
    {mnc1b  5     0.5  1  LOADP    VBC      DRAINP}
    {mnt    2     0.5  6  TAILN    VBN      VSS}
    {mda1   1     1    1  DECP     DECP     VSS}
    {mdb1   1     1    1  DECN     DECN     VSS}
    {mca    1     1    1  DECP     DECN     VSS}
    {mcb    1     1    1  DECN     DECP     VSS}
    {mdb2   1     1    1  DECN     DECN     VSS}
    {mda2   1     1    1  DECP     DECP     VSS}
    {mnb    1.4   0.35 1  SELFBIAS DECN     SOURCEN}
    {msn    2.1   0.35 1  VSS      SELFBIAS SOURCEN}
    {mno    1.4   0.35 1  SOURCEN  DECP     OUTB}
    {min    0.6   0.13 1  VSS      OUTB     DEC}
    {ln3    0.3   0.13 1  DEC      CLKB     STORE}
    {ln6    0.15  0.13 1  KEEP     CLKN     STORE}
    {ln4    0.3   0.13 1  STOREB   STORE    VSS}
    {ln5    0.15  0.13 1  KEEP     STOREB   VSS}
    {ln7    0.3   0.13 1  THERM    STOREB   VSS}
    {ln1    0.15  0.13 1  CLKN     CLK      VSS}
    {ln2    0.15  0.13 1  CLKB     CLKN     VSS}
}

# PMOS in two wells, each opened by the net that it is tied to.
set prow {
    {well TAILP}
    {dp0    5     0.5  1  TAILP    TAILP    TAILP}
    {mp1a   5     0.5  2  TAILP    VSENSE   DECN}
    {mp2a   5     0.5  2  TAILP    TAP      DECP}
    {mp2b   5     0.5  2  TAILP    TAP      DECP}
    {mp1b   5     0.5  2  TAILP    VSENSE   DECN}
    {dp1    5     0.5  1  TAILP    TAILP    TAILP}
    {well VDD}
    {mpt    5     0.5  4  TAILP    VBP      VDD}
    {mpl1a  2     0.5  1  LOADP    LOADP    VDD}
    {mpm1a  2     0.5  1  DECP     LOADP    VDD}
    {mpl1b  2     0.5  1  LOADP    LOADP    VDD}
    {mpm1b  2     0.5  1  DECP     LOADP    VDD}
    {mpm2a  2     0.5  1  DECN     LOADN    VDD}
    {mpl2a  2     0.5  1  LOADN    LOADN    VDD}
    {mpm2b  2     0.5  1  DECN     LOADN    VDD}
    {mpl2b  2     0.5  1  LOADN    LOADN    VDD}
    {mpb    3     0.18 1  SELFBIAS DECN     SOURCEP}
    {msp    4.2   0.35 1  VDD      SELFBIAS SOURCEP}
    {mpo    3     0.18 1  SOURCEP  DECP     OUTB}
    {mip    0.3   0.13 1  VDD      OUTB     DEC}
    {lp3    0.3   0.13 1  DEC      CLKN     STORE}
    {lp6    0.15  0.13 1  KEEP     CLKB     STORE}
    {lp4    0.6   0.13 1  STOREB   STORE    VDD}
    {lp5    0.15  0.13 1  KEEP     STOREB   VDD}
    {lp7    0.6   0.13 1  THERM    STOREB   VDD}
    {lp1    0.3   0.13 1  CLKN     CLK      VDD}
    {lp2    0.3   0.13 1  CLKB     CLKN     VDD}
}

# Through-lines on Metal4, left to right after the ladder, and the clock's
# beyond the latch, so that its track stays away from the comparator.
# VSENSE comes last, beside VDD only, so that a rail step does not reach the
# bias lines.
set ports {VBN VBP VBC VSS VDD VSENSE}
set clock CLK

# Nets that never take neighbouring tracks where their spans overlap, a group
# each. The coupling between the decision nodes counts twice against the
# decision, and a rail step on VSENSE or TAP would kick them and the shared
# bias lines.
set apart {{DECP DECN VSENSE TAP} {VSENSE TAP VBN VBP VBC}}

# Nets of the channel on each side, which must be those of its devices.
set ntracks {
    VSENSE TAP VSS DRAINP DRAINN TAILN LOADP LOADN VBC VBN
    DEC OUTB SOURCEN DECP SELFBIAS DECN STORE STOREB KEEP CLKN THERM CLK CLKB
}
set ptracks {
    VSENSE TAP VDD TAILP VBP LOADP LOADN
    DEC OUTB SOURCEP DECP SELFBIAS DECN STORE STOREB KEEP CLKN THERM CLK CLKB
}

# ------------------------------------------------------------------------------
# Pitches
# ------------------------------------------------------------------------------
set track      0.5
set gap        0.4
set well_gap   3.6  ;# two wells of different nets 1.8 um apart (NW.b1)
set port_pitch 1.2

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# Column and gate positions of a placed transistor, read from the labels of
# its generated cell.
proc terminals {name nf} {
    select cell $name
    lassign [box values] ix0 iy0
    select clear
    load [instance list celldef $name]
    select top cell
    lassign [box values] cx0 cy0
    set first [expr {$nf == 1 ? "D" : "D0"}]
    set second [expr {$nf == 1 ? "S" : "S1"}]
    set found {}
    foreach label [list $first $second G] {
        box -1000um -1000um -1000um -1000um
        findlabel $label
        lassign [box values] lx ly
        if {$lx == -1000} { error "$name has no label $label" }
        lappend found $lx $ly
    }
    load slice
    lassign $found dx dy sx sy gx gy
    set ox [expr {$ix0 - $cx0}]
    set oy [expr {$iy0 - $cy0}]
    set pitch [expr {$sx - $dx}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$ox + $dx + $k * $pitch}] }
    set centre [expr {$ox + $dx + $nf * $pitch / 2.0}]
    return [list $cols [expr {$oy + $dy}] $centre [expr {$oy + $gy}]]
}

# Track of each net counted from its row, by left edges: a net takes the
# first track whose last span ends a track pitch before its own begins and
# whose neighbouring tracks hold no net of the same group of apart over its
# span.
proc pack {nets spans apart} {
    set items {}
    foreach net $nets { lappend items [list {*}[dict get $spans $net] $net] }
    set rows {}
    set ends {}
    set taken {}
    foreach item [lsort -real -index 0 $items] {
        lassign $item left right net
        for {set row 0} {1} {incr row} {
            if {$row < [llength $ends] && [lindex $ends $row] + 0.8 >= $left} continue
            if {[beside $taken $row $left $right $net $apart]} continue
            break
        }
        while {[llength $ends] <= $row} { lappend ends -1e9 }
        lset ends $row $right
        dict set rows $net $row
        dict lappend taken $row [list $left $right $net]
    }
    return [list $rows [llength $ends]]
}

proc beside {taken row left right net apart} {
    foreach i [list [expr {$row - 1}] [expr {$row + 1}]] {
        if {![dict exists $taken $i]} continue
        foreach span [dict get $taken $i] {
            lassign $span l r other
            if {$other eq $net || $l >= $right || $r <= $left} continue
            foreach group $apart {
                if {$net in $group && $other in $group} { return 1 }
            }
        }
    }
    return 0
}

# ------------------------------------------------------------------------------
# Floorplan in x
# ------------------------------------------------------------------------------
set ladder_width [expr {$unit_w + 1.0}]
set unit_x0      [expr {($ladder_width - $unit_w) / 2}]
set port_x0      [expr {$ladder_width + 1.5}]

# Nets that appear in both rows and are no port join through a Metal3 link.
set nnets {}
foreach dev $nrow { foreach net [lrange $dev 4 6] { if {$net ni $nnets} { lappend nnets $net } } }
set pnets {}
foreach dev $prow {
    if {[lindex $dev 0] eq "well"} continue
    foreach net [lrange $dev 4 6] { if {$net ni $pnets} { lappend pnets $net } }
}
set links {}
foreach net $nnets {
    if {$net in $pnets && $net ni $ports && $net ni [list TAP $clock]} { lappend links $net }
}
set dev_x0 [expr {$port_x0 + [llength $ports] * $port_pitch + 0.6}]

set port_x {}
foreach net $ports { dict set port_x $net [expr {$port_x0 + [lsearch $ports $net] * $port_pitch}] }
dict set port_x TAP [expr {$unit_x0 + $unit_w - 1.0}]

# ------------------------------------------------------------------------------
# NMOS row, tops aligned
# ------------------------------------------------------------------------------
# A pin is {net kind x y}: a diffusion column (col) leaves its device on
# Metal1, a gate or well tap (rise) on Metal3.
set nrail_y 0.65
set nrow_y  2.0
set npins {}
set gaps {}
set x $dev_x0
set nrow_top [expr {$nrow_y + [lmax [lmap dev $nrow {expr {[lindex $dev 1] + 0.55}}]]}]
foreach dev $nrow {
    lassign $dev name w l nf drain gate source
    lassign [place sg13_lv_nmos $name $x $nrow_y w $w l $l nf $nf guard 0 \
        topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0] x0 y0 x1 y1
    set dy [expr {$nrow_top - $y1}]
    select cell $name
    move n ${dy}um
    select clear
    set y1 $nrow_top
    lassign [terminals $name $nf] cols cy gx gy
    foreach cx $cols net [lrange [lrepeat $nf $drain $source] 0 $nf] {
        lappend npins [list $net col $cx $cy]
    }
    rect m1 [expr {$gx - 0.2}] [expr {$gy - 0.72}] [expr {$gx + 0.2}] [expr {$gy + 0.08}]
    rect m2 [expr {$gx - 0.2}] [expr {$gy - 0.72}] [expr {$gx + 0.2}] [expr {$gy - 0.2}]
    stack $gx [expr {$gy - 0.46}] 1 3
    lappend npins [list $gate rise $gx [expr {$gy - 0.65}]]
    lappend gaps [expr {$x1 + $gap / 2}]
    set x [expr {$x1 + $gap}]
}
set nrow_x1 [expr {$x - $gap}]

# ------------------------------------------------------------------------------
# PMOS row, bottoms aligned on the channel once it is known
# ------------------------------------------------------------------------------
set pdevs {}
set wells {}
set x [expr {$dev_x0 - $well_gap + $gap}]
foreach dev $prow {
    if {[lindex $dev 0] eq "well"} {
        if {[llength $wells]} { lset wells end 2 [expr {$x - $gap}] }
        set x [expr {$x - $gap + $well_gap}]
        lappend wells [list [lindex $dev 1] $x $x]
        continue
    }
    lassign $dev name w l nf drain gate source
    lassign [place sg13_lv_pmos $name $x 0 w $w l $l nf $nf guard 0 \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0] x0 y0 x1 y1
    select cell $name
    move s ${y1}um
    select clear
    lappend pdevs [list $name $drain $gate $source [expr {$y0 - $y1}] {*}[terminals $name $nf]]
    lappend gaps [expr {$x1 + $gap / 2}]
    set x [expr {$x1 + $gap}]
}
lset wells end 2 [expr {$x - $gap}]
dict set port_x $clock [expr {max($nrow_x1, $x - $gap) + 1.0}]

# THERM leaves on its Metal2 track at the right edge, towards the encoder.
dict set port_x THERM [expr {[dict get $port_x $clock] + 1.0}]

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
set ppins {}
foreach dev $pdevs {
    lassign $dev name drain gate source bottom cols cy gx gy
    foreach cx $cols net [lrange [lrepeat [llength $cols] $drain $source] 0 [llength $cols]-1] {
        lappend ppins [list $net col $cx $cy]
    }
    lappend ppins [list $gate rise $gx $gy]
}
foreach well $wells { lappend ppins [list [lindex $well 0] rise [expr {[lindex $well 1] - 0.3}] 0] }

foreach {side pins order} [list n $npins $ntracks p $ppins $ptracks] {
    set nets [lsort -unique [lmap pin $pins {lindex $pin 0}]]
    if {$nets ne [lsort $order]} {
        error "tracks {$order} do not match the nets of the row {$nets}"
    }
    set spans {}
    foreach net $nets {
        set xs {}
        foreach pin $pins { if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 2] } }
        if {[dict exists $port_x $net]} { lappend xs [dict get $port_x $net] }
        dict set spans $net [list [lmin $xs] [lmax $xs]]
    }
    set ${side}spans $spans
}

# A link may stand anywhere over the spans of its net in both rows, or a
# little beyond them, and aims where the two spans overlap.
set link_target {}
foreach net $links {
    lassign [dict get $nspans $net] nx0 nx1
    lassign [dict get $pspans $net] px0 px1
    dict set link_target $net [expr {(max($nx0, $px0) + min($nx1, $px1)) / 2}]
    set both [list [expr {min($nx0, $px0) - 1.5}] [expr {max($nx1, $px1) + 1.5}]]
    dict set nspans $net $both
    dict set pspans $net $both
}
lassign [pack $ntracks $nspans $apart] nrows ncount
lassign [pack $ptracks $pspans $apart] prows pcount

set ntrack {}
dict for {net row} $nrows { dict set ntrack $net [expr {$nrow_top + 0.7 + $row * $track}] }
set ptrack_top [expr {$nrow_top + 0.7 + ($ncount + $pcount - 1) * $track + 0.6}]
set ptrack {}
dict for {net row} $prows { dict set ptrack $net [expr {$ptrack_top - $row * $track}] }

set pbottom [expr {$ptrack_top + 0.7}]
set prow_top [expr {$pbottom - [lmin [lmap dev $pdevs {lindex $dev 4}]]}]
set ppins {}
foreach dev $pdevs {
    lassign $dev name drain gate source bottom cols cy gx gy
    set dy [expr {$pbottom - $bottom}]
    select cell $name
    move n ${dy}um
    select clear
    set cy [expr {$cy + $dy}]
    set gy [expr {$gy + $dy}]
    foreach cx $cols net [lrange [lrepeat [llength $cols] $drain $source] 0 [llength $cols]-1] {
        lappend ppins [list $net col $cx $cy]
    }
    rect m1 [expr {$gx - 0.2}] [expr {$gy - 0.08}] [expr {$gx + 0.2}] [expr {$gy + 0.72}]
    rect m2 [expr {$gx - 0.2}] [expr {$gy + 0.2}] [expr {$gx + 0.2}] [expr {$gy + 0.72}]
    stack $gx [expr {$gy + 0.46}] 1 3
    lappend ppins [list $gate rise $gx [expr {$gy + 0.65}]]
}

# ------------------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------------------
set prail_y [expr {$prow_top + 1.2}]
set height  [snap [expr {$prail_y + 0.25 + 0.5 + 0.4}]]

# Each well's tap rises on Metal3 to its net's track in the gap at its left.
foreach well $wells {
    lassign $well net wx0 wx1
    rect nwell [expr {$wx0 - 0.8}] [expr {$pbottom - 0.6}] [expr {$wx1 + 0.8}] [expr {$prail_y + 0.25 + 0.5}]
    rect nsd $wx0 [expr {$prail_y - 0.25}] $wx1 [expr {$prail_y + 0.25}]
    rect nsc [expr {$wx0 + 0.1}] [expr {$prail_y - 0.15}] [expr {$wx1 - 0.1}] [expr {$prail_y + 0.15}]
    set tx [expr {$wx0 - 0.3}]
    rect m1 [expr {$tx - 0.18}] [expr {$prail_y - 0.15}] [expr {$wx0 + 0.3}] [expr {$prail_y + 0.15}]
    stack $tx $prail_y 1 3
    lappend ppins [list $net rise $tx [expr {$prail_y + 0.19}]]
}
rect psd $dev_x0 [expr {$nrail_y - 0.25}] $nrow_x1 [expr {$nrail_y + 0.25}]
rect psc [expr {$dev_x0 + 0.1}] [expr {$nrail_y - 0.15}] [expr {$nrow_x1 - 0.1}] [expr {$nrail_y + 0.15}]
hwire m1 $nrail_y [expr {[dict get $port_x VSS] - 0.3}] [expr {$dev_x0 + 0.3}] 0.3
stack [dict get $port_x VSS] $nrail_y 1 4

# ------------------------------------------------------------------------------
# Pins to tracks
# ------------------------------------------------------------------------------
set reach [pins_to_tracks $npins $ntrack $ppins $ptrack]

# Each link takes the free gap between devices nearest its pins, clear of
# every riser and earlier link within its span and one track beyond.
set risers {}
foreach {pins tracks dir} [list $npins $ntrack 1 $ppins $ptrack -1] {
    foreach pin $pins {
        lassign $pin net kind px py
        if {$kind eq "rise"} {
            set ty [expr {[dict get $tracks $net] + $dir * 0.19}]
            lappend risers [list $px [expr {min($py, $ty)}] [expr {max($py, $ty)}]]
        }
    }
}
set link_x {}
foreach net $links {
    set ly0 [expr {[dict get $ntrack $net] - 0.2 - $track}]
    set ly1 [expr {[dict get $ptrack $net] + 0.2 + $track}]
    lassign [dict get $nspans $net] lo hi
    set target [dict get $link_target $net]
    set best {}
    foreach cx [lsort -real -unique $gaps] {
        if {$cx < $lo || $cx > $hi} continue
        set clear 1
        foreach r $risers {
            lassign $r rx ry0 ry1
            if {abs($rx - $cx) < 0.55 && $ry0 < $ly1 && $ry1 > $ly0} { set clear 0; break }
        }
        if {$clear && ($best eq "" || abs($cx - $target) < abs($best - $target))} { set best $cx }
    }
    if {$best eq ""} { error "no free gap for the link of $net" }
    dict set link_x $net $best
    lappend risers [list $best $ly0 $ly1]
}

foreach net $links {
    set lx [dict get $link_x $net]
    vwire m3 $lx [expr {[dict get $ntrack $net] - 0.19}] [expr {[dict get $ptrack $net] + 0.19}]
    stack $lx [dict get $ntrack $net] 2 3
    stack $lx [dict get $ptrack $net] 2 3
    dict lappend reach "1 $net" $lx
    dict lappend reach "-1 $net" $lx
}

set drawn {}
foreach {dir tracks} [list 1 $ntrack -1 $ptrack] {
    dict for {net ty} $tracks {
        if {[dict exists $port_x $net]} {
            set px [dict get $port_x $net]
            if {$net in [concat $ports $clock]} { stack $px $ty 2 4 }
            dict lappend reach "$dir $net" $px
        }
        set xs [dict get $reach "$dir $net"]
        set tx0 [expr {[lmin $xs] - 0.25}]
        set tx1 [expr {[lmax $xs] + 0.25}]
        foreach other [dict get [dict merge [dict create $ty {}] $drawn] $ty] {
            lassign $other ox0 ox1 onet
            if {$tx0 < $ox1 + 0.3 && $tx1 > $ox0 - 0.3} { error "tracks of $net and $onet overlap" }
        }
        dict lappend drawn $ty [list $tx0 $tx1 $net]
        hwire m2 $ty $tx0 $tx1
    }
}

foreach net [concat $ports $clock] {
    set w [expr {$net in {VSS VDD} ? 0.8 : 0.5}]
    vwire m4 [dict get $port_x $net] 0 $height $w
}

# ------------------------------------------------------------------------------
# Ladder unit and its straps
# ------------------------------------------------------------------------------
# TAP_DN runs from the bottom edge to the lower contact, TAP from the upper
# contact to the top edge, each the width of the unit on Metal1 to Metal5.
set strap_metals {m1 m2 m3 m4 m5}
set strap_vias   {via1 via2 via3 via4}

lassign [place rppd xunit $unit_x0 1.2 w $unit_w l $unit_l bar 0 guard 0] ux0 uy0 ux1 uy1
set sx0 [expr {$ux0 + 0.02}]
set sx1 [expr {$ux1 - 0.02}]
foreach m $strap_metals {
    rect $m $sx0 0 $sx1 [expr {$uy0 + 0.33}]
    rect $m $sx0 [expr {$uy1 - 0.33}] $sx1 $height
}
# Via1 stops short of the contact rows, whose own Via1 the generator draws.
# The upper vias run over them as one array each, since two arrays side by
# side would need the wider spacing of V2.b1. Current changes metal only at
# a contact row, so the arrays end 2 um past it and the rest of the strap is
# five metals in parallel, which keeps the foot's fifty straps cheap in DRC.
set via_reach 2
set via_top   [expr {$uy1 + $via_reach}]
rect via1 [expr {$sx0 + 0.1}] 0.1 [expr {$sx1 - 0.1}] [expr {$uy0 - 0.1}]
rect via1 [expr {$sx0 + 0.1}] [expr {$uy1 + 0.1}] [expr {$sx1 - 0.1}] $via_top
foreach v [lrange $strap_vias 1 end] {
    rect $v [expr {$sx0 + 0.1}] 0.1 [expr {$sx1 - 0.1}] [expr {$uy0 + 0.31}]
    rect $v [expr {$sx0 + 0.1}] [expr {$uy1 - 0.31}] [expr {$sx1 - 0.1}] $via_top
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set ymid [expr {$height / 2}]
set strap_x [expr {($sx0 + $sx1) / 2}]
pin VDD    m4 [dict get $port_x VDD] $ymid 1
pin VSS    m4 [dict get $port_x VSS] $ymid 2
pin VSENSE m4 [dict get $port_x VSENSE] $ymid 3
pin TAP_DN m4 $strap_x 0.5 4
pin TAP    m4 $strap_x [expr {$height - 0.5}] 5
pin VBN    m4 [dict get $port_x VBN] $ymid 6
pin VBP    m4 [dict get $port_x VBP] $ymid 7
pin VBC    m4 [dict get $port_x VBC] $ymid 8
pin CLK    m4 [dict get $port_x CLK] $ymid 9
pin THERM  m2 [dict get $port_x THERM] [dict get $ntrack THERM] 10

# ------------------------------------------------------------------------------
# Outline and output
# ------------------------------------------------------------------------------
select top cell
lassign [box values] x0 y0 x1 y1
puts "slice size [expr {$x1 - $x0}] x [expr {$y1 - $y0}] um, pitch $height um"
gds write $out
quit -noprompt
