# ------------------------------------------------------------------------------
# bias_mirror.tcl  bias mirror of the comparator column, drawn in Magic
# ------------------------------------------------------------------------------

# Fixed seed, so that the generated cells keep their names from run to run.
random seed 1
drc off
cellname rename (UNNAMED) bias_mirror
set out [lindex $argv end]
if {![string match *.gds $out]} { error "usage: magic ... bias_mirror.tcl OUT.gds" }

# ------------------------------------------------------------------------------
# Size table
# ------------------------------------------------------------------------------
# Devices in placement order: name, w, l, then the nets of the first column,
# the gate and the second column. Every mirror device is drawn as single
# fingers of the tail's unit finger, interdigitated A B B A between dummies,
# the second half mirrored.
set nrow {
    {dn0    2    0.5  VSS    VSS    VSS}
    {mb1a   2    0.5  IBIAS  IBIAS  VSS}
    {mb2a   2    0.5  VBP    VBN    VSS}
    {mb2b   2    0.5  VSS    VBN    VBP}
    {mb1b   2    0.5  VSS    IBIAS  IBIAS}
    {dn1    2    0.5  VSS    VSS    VSS}
    {mb5    1    4    VBC    VBC    VSS}
}
set prow {
    {dp0    5    0.5  VDD    VDD    VDD}
    {mb3a   5    0.5  VBP    VBP    VDD}
    {mb4a   5    0.5  VBC    VBP    VDD}
    {mb4b   5    0.5  VDD    VBP    VBC}
    {mb3b   5    0.5  VDD    VBP    VBP}
    {dp1    5    0.5  VDD    VDD    VDD}
}

# Capacitors: name, side, top plate and bottom plate
set caps {
    {cbn  18  VBN  VSS}
    {cbc  8   VBC  VSS}
    {cbp  8   VDD  VBP}
}

# Channel tracks counted from each row. The lines that run on to the
# capacitors (VSS, VBC and VBN from the NMOS side, VBP and VDD from the
# PMOS side) lie apart, so that VBP, which follows the rail, couples little
# into VBN and VBC, which hold to VSS.
set ntracks {IBIAS VBN VSS VBP VBC}
set ptracks {VBP VDD VBC}
set pdrops  {VBP VDD}

# ------------------------------------------------------------------------------
# Floorplan in x
# ------------------------------------------------------------------------------
# The bias lines rise on Metal4 at the x of the slice's through-lines, so
# that the mirror sits under the column, right of the ladder foot, and its
# lines run straight up. x = 28.6 stays free of Metal4 for VSENSE.
set ports  {VBN VBP VBC VSS VDD}
set port_x {VBN 22.6 VBP 23.8 VBC 25.0 VSS 26.2 VDD 27.4}
set dev_x0 30.0

set track    0.8   ;# bias lines 0.54 um apart, a third of the coupling at 0.5
set gap      0.4
set cap_gap  1.0   ;# Metal5 plate to a landing pad; TopMetal1 then 1.8 um apart
set pad      1.64  ;# TopMetal1 minimum width (TM1.a)

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

proc move_cell {name dx dy} {
    select cell $name
    if {$dx != 0} { move e ${dx}um }
    if {$dy != 0} { move n ${dy}um }
    select clear
}

# Column and gate positions of a placed single-finger transistor, read from
# the labels of its generated cell.
proc terminals {name} {
    select cell $name
    lassign [box values] ix0 iy0
    select clear
    load [instance list celldef $name]
    select top cell
    lassign [box values] cx0 cy0
    set found {}
    foreach label {D S G} {
        box -1000um -1000um -1000um -1000um
        findlabel $label
        lassign [box values] lx ly
        if {$lx == -1000} { error "$name has no label $label" }
        lappend found [expr {$lx - $cx0 + $ix0}] [expr {$ly - $cy0 + $iy0}]
    }
    load bias_mirror
    return $found
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# A pin is {net kind x y}: a diffusion column (col) leaves its device on
# Metal1, a gate (rise) on Metal3.
set nrail_y 0.65
set nrow_y  2.0
set nrow_top [expr {$nrow_y + [lmax [lmap dev $nrow {expr {[lindex $dev 1] + 0.55}}]]}]
set ntrack {}
foreach net $ntracks { dict set ntrack $net [expr {$nrow_top + 0.7 + [lsearch $ntracks $net] * $track}] }
set ptrack_top [expr {[lmax [dict values $ntrack]] + 0.6 + [llength $ptracks] * $track}]
set ptrack {}
foreach net $ptracks { dict set ptrack $net [expr {$ptrack_top - [lsearch $ptracks $net] * $track}] }
set pbottom [expr {$ptrack_top + 0.7}]

# NMOS tops aligned under the channel, gates contacted below
set npins {}
set x $dev_x0
foreach dev $nrow {
    lassign $dev name w l drain gate source
    lassign [place sg13_lv_nmos $name $x $nrow_y w $w l $l nf 1 guard 0 \
        topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0] x0 y0 x1 y1
    move_cell $name 0 [expr {$nrow_top - $y1}]
    lassign [terminals $name] dx dy sx sy gx gy
    lappend npins [list $drain col $dx $dy] [list $source col $sx $sy]
    rect m1 [expr {$gx - 0.2}] [expr {$gy - 0.72}] [expr {$gx + 0.2}] [expr {$gy + 0.08}]
    rect m2 [expr {$gx - 0.2}] [expr {$gy - 0.72}] [expr {$gx + 0.2}] [expr {$gy - 0.2}]
    stack $gx [expr {$gy - 0.46}] 1 3
    lappend npins [list $gate rise $gx [expr {$gy - 0.65}]]
    set x [expr {$x1 + $gap}]
}
set nrow_x1 [expr {$x - $gap}]

# PMOS bottoms aligned over the channel, gates contacted above
set ppins {}
set x $dev_x0
foreach dev $prow {
    lassign $dev name w l drain gate source
    lassign [place sg13_lv_pmos $name $x 0 w $w l $l nf 1 guard 0 \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0] x0 y0 x1 y1
    move_cell $name 0 [expr {$pbottom - $y0}]
    set prow_top [expr {$pbottom + $y1 - $y0}]
    lassign [terminals $name] dx dy sx sy gx gy
    lappend ppins [list $drain col $dx $dy] [list $source col $sx $sy]
    rect m1 [expr {$gx - 0.2}] [expr {$gy - 0.08}] [expr {$gx + 0.2}] [expr {$gy + 0.72}]
    rect m2 [expr {$gx - 0.2}] [expr {$gy + 0.2}] [expr {$gx + 0.2}] [expr {$gy + 0.72}]
    stack $gx [expr {$gy + 0.46}] 1 3
    lappend ppins [list $gate rise $gx [expr {$gy + 0.65}]]
    set x [expr {$x1 + $gap}]
}
set prow_x1 [expr {$x - $gap}]

# ------------------------------------------------------------------------------
# Well, taps and rails
# ------------------------------------------------------------------------------
set prail_y [expr {$prow_top + 1.2}]
rect nwell [expr {$dev_x0 - 0.8}] [expr {$pbottom - 0.6}] [expr {$prow_x1 + 0.8}] [expr {$prail_y + 0.75}]
rect nsd $dev_x0 [expr {$prail_y - 0.25}] $prow_x1 [expr {$prail_y + 0.25}]
rect nsc [expr {$dev_x0 + 0.1}] [expr {$prail_y - 0.15}] [expr {$prow_x1 - 0.1}] [expr {$prail_y + 0.15}]
hwire m1 $prail_y [expr {[dict get $port_x VDD] - 0.3}] [expr {$dev_x0 + 0.3}] 0.3
stack [dict get $port_x VDD] $prail_y 1 4

rect psd $dev_x0 [expr {$nrail_y - 0.25}] $nrow_x1 [expr {$nrail_y + 0.25}]
rect psc [expr {$dev_x0 + 0.1}] [expr {$nrail_y - 0.15}] [expr {$nrow_x1 - 0.1}] [expr {$nrail_y + 0.15}]
hwire m1 $nrail_y [expr {[dict get $port_x VSS] - 0.3}] [expr {$dev_x0 + 0.3}] 0.3
stack [dict get $port_x VSS] $nrail_y 1 4

# ------------------------------------------------------------------------------
# Resistor and capacitors beside the rows
# ------------------------------------------------------------------------------
# RBN stands upright from the foot of the block, IBIAS at its lower end and
# VBN at its upper end, each reached on Metal3 at the resistor's x.
set res_x [expr {max($nrow_x1, $prow_x1) + 2.0}]
lassign [place rppd rbn $res_x 0 w 0.5 l 20 bar 0 guard 0] x0 y0 x1 y1
move_cell rbn [expr {$res_x - ($x0 + $x1) / 2}] [expr {0.2 - $y0}]
set res_low  [expr {0.2 + 0.19}]
set res_high [expr {0.2 + $y1 - $y0 - 0.19}]
set res_top  [expr {0.2 + $y1 - $y0}]

# CBN left of a column of CBC under CBP. Each top plate lands on TopMetal1
# from a pad at its left, a cap_gap clear of the plates; each bottom plate
# takes its via in the plate's margin.
set cbn_x    [expr {$res_x + 1.0 + $pad + $cap_gap}]
set column_x [expr {$cbn_x + 18 + 1.2 + 2 * $cap_gap + $pad}]
set corner {}
dict set corner cbn [list $cbn_x 0]
dict set corner cbc [list $column_x 0]
dict set corner cbp [list $column_x [expr {8 + 1.2 + 0.8}]]

# A drop is {net x y metal}: a via stack from the net's track at x, on
# Metal3 to y where y is not the track's, then to the metal of the plate or
# the resistor's contact.
set drops {}
foreach cap $caps {
    lassign $cap name side top bottom
    lassign [dict get $corner $name] cx cy
    set plate [expr {$side + 1.2}]
    lassign [place cap_cmim $name $cx $cy w $side l $side] x0 y0 x1 y1
    move_cell $name [expr {$cx - $x0}] [expr {$cy - $y0}]
    set mid [expr {$cy + $plate / 2}]

    # bottom plate through its margin, at its track if the plate spans it
    set ty [dict get [dict merge $ntrack $ptrack] $bottom]
    set by [expr {$ty > $cy + 0.3 && $ty < $cy + $plate - 0.3 ? $ty : $cy + 0.3}]
    lappend drops [list $bottom [expr {$cx + 0.3}] $by 5]

    # top plate through a pad left of the plate
    set lx0 [expr {$cx - $cap_gap - $pad}]
    set ly [expr {$name eq "cbn" ? [dict get $ntrack VBN] : $mid}]
    rect m5 $lx0 [expr {$ly - $pad / 2}] [expr {$lx0 + $pad}] [expr {$ly + $pad / 2}]
    rect m6 $lx0 [expr {$ly - $pad / 2}] [expr {$cx + 1.6}] [expr {$ly + $pad / 2}]
    rect via5 [expr {$lx0 + 0.85}] [expr {$ly - 0.31}] [expr {$lx0 + 1.47}] [expr {$ly + 0.31}]
    lappend drops [list $top [expr {$lx0 + 0.35}] $ly 5]
}
foreach y [list $res_low $res_high] { hwire m2 $y [expr {$res_x - 0.3}] [expr {$res_x + 0.3}] 0.37 }
lappend drops [list IBIAS $res_x $res_low 2] [list VBN $res_x $res_high 2]

# ------------------------------------------------------------------------------
# Pins to tracks
# ------------------------------------------------------------------------------
set reach [pins_to_tracks $npins $ntrack $ppins $ptrack]

foreach drop $drops {
    lassign $drop net dx dy to
    set dir [expr {$net in $pdrops ? -1 : 1}]
    set ty [dict get [expr {$dir < 0 ? $ptrack : $ntrack}] $net]
    if {abs($dy - $ty) < 0.01} {
        stack $dx $ty 2 $to
    } else {
        vwire m3 $dx $dy $ty
        foreach y [list $dy $ty] { hwire m3 $y [expr {$dx - 0.3}] [expr {$dx + 0.3}] }
        stack $dx $ty 2 3
        stack $dx $dy [expr {min($to, 3)}] [expr {max($to, 3)}]
    }
    dict lappend reach "$dir $net" $dx
}

# Tracks, and the through-lines that join both rows' tracks of a net
foreach {dir tracks} [list 1 $ntrack -1 $ptrack] {
    dict for {net ty} $tracks {
        set xs [dict get $reach "$dir $net"]
        if {[dict exists $port_x $net]} {
            set px [dict get $port_x $net]
            stack $px $ty 2 4
            lappend xs $px
        }
        hwire m2 $ty [expr {[lmin $xs] - 0.25}] [expr {[lmax $xs] + 0.25}]
    }
}

set height [snap [expr {max($prail_y + 1.15, $res_top + 0.2, 19.4)}]]
foreach net $ports {
    set w [expr {$net in {VSS VDD} ? 0.8 : 0.5}]
    vwire m4 [dict get $port_x $net] 0 $height $w
}

# IBIAS enters from the foot of the block.
vwire m3 $res_x 0 $res_low

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set ymid [expr {$height / 2}]
pin VDD   m4 [dict get $port_x VDD] $ymid 1
pin VSS   m4 [dict get $port_x VSS] $ymid 2
pin IBIAS m3 $res_x 0.1 3
pin VBN   m4 [dict get $port_x VBN] $ymid 4
pin VBP   m4 [dict get $port_x VBP] $ymid 5
pin VBC   m4 [dict get $port_x VBC] $ymid 6

# ------------------------------------------------------------------------------
# Outline and output
# ------------------------------------------------------------------------------
select top cell
lassign [box values] x0 y0 x1 y1
puts "bias_mirror size [expr {$x1 - $x0}] x [expr {$y1 - $y0}] um, from x = $x0"
gds write $out
quit -noprompt
