# GRID, RECTANGLES AND VIAS
proc g {v} {expr {round($v * 200) / 200.0}}
proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}
# A via of one cut with pads of size p on the metal below and above (p = 0: no pad).
proc via {cut x y {below 0.3} {above 0.3}} {
    set m [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $cut]
    foreach layer $m p [list $below $above] {
        if {$p > 0} {rect $layer [expr {$x - $p / 2}] [expr {$y - $p / 2}] [expr {$x + $p / 2}] [expr {$y + $p / 2}]}
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# KIT DEVICE
# One finger of the kit's MOS generator with its lower left corner at (x, y). Returns the cell's
# box and the D, S and G label positions in the parent.
proc place {type name w l x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name w $w l $l nf 1 botc 0 viagate 0
    set bb [box values]
    select cell $name
    pushstack
    select top cell
    set ll [box values]
    foreach t {D S G} {findlabel $t; set at($t) [lrange [box values] 0 1]}
    popstack
    set dx [expr {[lindex $bb 0] - [lindex $ll 0]}]
    set dy [expr {[lindex $bb 1] - [lindex $ll 1]}]
    set found [list $bb]
    foreach t {D S G} {lappend found [list [expr {[lindex $at($t) 0] + $dx}] [expr {[lindex $at($t) 1] + $dy}]]}
    return $found
}

# METAL4 SPINE
# From y1 to y2 at x, with the port label at its top end where it is a port.
proc spine {net x y1 y2 port} {
    rect m4 [expr {$x - 0.15}] [expr {$y1 - 0.3}] [expr {$x + 0.15}] [expr {$y2 + 0.3}]
    if {$port} {
        rect m4 [expr {$x - 0.15}] [expr {$y2 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
        label $net c m4
        port make
    }
}

# METAL3 TRACKS
# Each channel's nets from its written table, one track a pitch above chan(ch): every terminal
# rises on Metal2 to its track, and a net with a spine meets it by a via. Uses the calling
# script's channel, chan, pins, spx and spy.
proc tracks {channels} {
    upvar #0 channel channel chan chan pins pins spx spx spy spy
    foreach ch $channels {
        set i 0
        foreach net $channel($ch) {
            set y [g [expr {$chan($ch) + 0.3 + 0.6 * $i}]]
            incr i
            if {$net eq "-"} continue
            set xs {}
            foreach p $pins {
                lassign $p pnet c px py
                if {$pnet ne $net || $c ne $ch} continue
                rect m2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] $y
                via via2 $px $y
                lappend xs $px
            }
            if {$xs eq {}} {error "track for $net in channel $ch has no terminal"}
            if {[info exists spx($net)]} {
                lappend xs $spx($net)
                via via3 $spx($net) $y
                lappend spy($net) $y
            }
            rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
        }
    }
}

# SPINES AND PORT LABELS
# Each spine runs between its outermost connections, which the calling script gathers in spy, and
# a port's spine carries its label. "-" in the list is an empty place.
proc draw_spines {nets} {
    upvar #0 spx spx spy spy ports ports
    foreach net $nets {
        if {$net eq "-"} continue
        set y1 [tcl::mathfunc::min {*}$spy($net)]
        set y2 [tcl::mathfunc::max {*}$spy($net)]
        spine $net $spx($net) $y1 $y2 [expr {$net in $ports}]
    }
}
