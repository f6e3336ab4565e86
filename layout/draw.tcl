# ------------------------------------------------------------------------------
# draw.tcl  drawing helpers shared by the Magic layout scripts
# ------------------------------------------------------------------------------

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    set xa [snap [expr {min($x0, $x1)}]]
    set xb [snap [expr {max($x0, $x1)}]]
    set ya [snap [expr {min($y0, $y1)}]]
    set yb [snap [expr {max($y0, $y1)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc vwire {layer x y0 y1 {w 0.26}} {
    rect $layer [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1
}

proc hwire {layer y x0 x1 {w 0.26}} {
    rect $layer $x0 [expr {$y - $w / 2}] $x1 [expr {$y + $w / 2}]
}

# Vias from one metal up to another at one point. Inner pads are longer in x
# so that every cut has its end-of-line enclosure.
proc stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        if {$m > $from} {
            rect m$m [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
        }
        rect via$m [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

proc place {cell name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$cell $name {*}$args
    select cell $name
    set b [box values]
    select clear
    return $b
}

proc pin {name layer x y index} {
    set xs [snap $x]
    set ys [snap $y]
    box ${xs}um ${ys}um ${xs}um ${ys}um
    label $name c $layer
    port make $index
}

proc lmax {values} { return [tcl::mathfunc::max {*}$values] }

proc lmin {values} { return [tcl::mathfunc::min {*}$values] }

# Each pin of the NMOS row drops onto its net's track above the row, and each
# of the PMOS row onto its track below, a column on Metal1 and a gate on
# Metal3. A pin is {net col|gate x y}. Returns the x of every drop by
# direction and net, for the track wires that join them.
proc pins_to_tracks {npins ntrack ppins ptrack} {
    set reach {}
    foreach {pins tracks dir} [list $npins $ntrack 1 $ppins $ptrack -1] {
        foreach pin $pins {
            lassign $pin net kind px py
            set ty [dict get $tracks $net]
            set end [expr {$ty + $dir * 0.19}]
            if {$kind eq "col"} {
                vwire m1 $px $py $end
                stack $px $ty 1 2
            } else {
                vwire m3 $px $py $end
                stack $px $ty 2 3
            }
            dict lappend reach "$dir $net" $px
        }
    }
    return $reach
}
