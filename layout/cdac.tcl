set B build/layout
# The unit is the kit's KLayout PCell (layout/kit_pcells.py mim). Magic's cap_cmim puts its
# TopVia1 cuts on a fixed grid, and at 1.15 um the grid leaves the plate without a cut.
gds readonly true
gds read $B/kite_cdac_unit.gds
load kite_cdac
source layout/wires.tcl
set ports {VDD VSS VIN BOOT SAMPLE TOP VREFP VREFN VDUM D9 D8 D7 D6 D5 D4 D3 D2 D1 D0}

# ARRAY PLAN
set pitch 2.65  ;# 2.35 um Metal5 plate and a 0.3 um gap
# The sheet ends half a gap beyond the edge units' plates, and the dummy ring stands back far
# enough to leave the 1.64 um of TopMetal1 space (TM1.b) between the sheet and the ring's own strip.
set edge 1.325
set ring [expr {$edge + 1.64 + 0.82 + 0.015}]

# Rows from the bottom, mirrored about the centre line; s is the shared row
set lower {9 8 9 7 9 8 9 6 9 8 9 7 9 8 9}
set rows [concat $lower s 5 [lreverse $lower]]
# Shared row, left to right, symmetric but for bit 0 and the dummy unit X in the middle
set left {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 X}
set shared [concat $left 0 [lrange [lreverse $left] 1 end]]
# Metal3 track of each net below its unit's centre. Bit 0 and X share one track, which the two
# nets leave in opposite directions.
array set track {9 -0.86 8 -0.86 7 -0.86 6 -0.86 5 -0.86 4 -0.86 3 -0.43 2 0 1 0.43 0 0.86 X 0.86}

# DRIVER ROW
# {name w l drain gate source}, NMOS and PMOS of a group in one x range, in bit order. The
# dummy unit's group comes first and the common logic last, so that the two nets of the shared
# track leave the array on opposite sides.
set groups {}
lappend groups {msd 0.3 0.13 botd BOOT VIN  mdd 0.3 0.13 botd EN VDUM} {mpd 0.5 0.13 botd ENB VDUM}
foreach {bit wsw wp wn} {9 4 6 2  8 2 3 1  7 1 1.5 0.5  6 0.5 0.8 0.3  5 0.3 0.5 0.3
                         4 0.3 0.5 0.3  3 0.3 0.5 0.3  2 0.3 0.5 0.3  1 0.3 0.5 0.3  0 0.3 0.5 0.3} {
    lappend groups [list ms$bit $wsw 0.13 bot$bit BOOT VIN  mn$bit $wn 0.13 bot$bit db$bit RAILN \
                        mdn$bit 0.3 0.13 db$bit D$bit VSS] \
                   [list mp$bit $wp 0.13 bot$bit db$bit RAILP  mdp$bit 0.6 0.13 db$bit D$bit VDD]
}
lappend groups {msbn 1 0.13 SB SAMPLE VSS  md1n 0.3 2 SBX SB VSS  md2n 0.3 1 SBD SBX VSS
                mean 2 0.13 ENB SB ENX  mebn 2 0.13 ENX SBD VSS  menn 1 0.13 EN ENB VSS
                mrn 6 0.13 RAILN EN VREFN} \
               {msbp 2 0.13 SB SAMPLE VDD  md1p 0.3 1 SBX SB VDD  md2p 0.3 2 SBD SBX VDD
                meap 1 0.13 ENB SB VDD  mebp 1 0.13 ENB SBD VDD  menp 2 0.13 EN ENB VDD
                mrp 20 0.13 RAILP ENB VREFP}

# Metal3 tracks between the rows, bottom to top: channel N takes the NMOS terminals and channel P,
# above it, the PMOS terminals. The slots bot, db and d carry each bit's own nets in its x range.
# A net in both channels is joined by a Metal4 strap.
set channel(N) {VSS VIN BOOT RAILN VREFN - bot db d - SAMPLE SB SBX SBD ENX ENB EN VDUM}
set channel(P) {bot db d - SAMPLE SB SBX SBD ENB EN VDUM - RAILP VREFP VDD}
proc slot {net} {
    if {[regexp {^bot} $net]} {return bot}
    if {[regexp {^db} $net]} {return db}
    if {[regexp {^D[0-9]$} $net]} {return d}
    return $net
}

# TERMINALS
# {net channel x y kind}: m2 rises on Metal2 to the track, m4 drops on Metal4
set pins {}
proc pin {net ch x y {kind m2}} {lappend ::pins [list $net $ch [g $x] [g $y] $kind]}

# Fingers wider than 4 um are split into equal parallel fingers, which LVS merges.
proc mosrow {type y0 x devices} {
    set ch [expr {$type eq "sg13_lv_nmos" ? "N" : "P"}]
    set top $y0
    foreach {name w l d gate s} $devices {
        set n [expr {int(ceil($w / 4.0))}]
        for {set k 0} {$k < $n} {incr k} {
            lassign [place $type ${name}_$k [expr {$w / $n}] $l $x $y0] bb pd ps pg
            # the generator's contact Metal1 on a 0.3 um finger is below the minimum area (M1.d)
            foreach t [list $pd $ps] {
                lassign $t tx ty
                rect m1 [expr {$tx - 0.15}] [expr {$ty - 0.255}] [expr {$tx + 0.15}] [expr {$ty + 0.105}]
            }
            pin $d $ch {*}$pd
            pin $s $ch {*}$ps
            set xg [expr {[lindex $bb 0] - 0.5}]
            rect m1 [expr {$xg - 0.15}] [expr {[lindex $pg 1] - 0.08}] [lindex $pg 0] [expr {[lindex $pg 1] + 0.08}]
            via via1 $xg [lindex $pg 1]
            pin $gate $ch $xg [lindex $pg 1]
            if {$k == 0 && [regexp {^bot} $d] && $type eq "sg13_lv_pmos"} {set ::collector($d) $pd}
            set x [g [expr {[lindex $bb 2] + 1.0}]]
            set top [expr {max($top, [lindex $bb 3])}]
        }
    }
    return [list $x $top]
}

proc rail {diffusion contact y x1 x2 x3} {
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect m1 $x1 [expr {$y - 0.13}] $x3 [expr {$y + 0.13}]
    rect $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

# NMOS row, channel, PMOS row. A finger of at most 4 um stands at most 4.6 um tall, which fixes
# the rows before placing, and each group starts where both rows are free.
set nrail 0.5
set y0n [expr {$nrail + 0.7}]
set chan(N) [g [expr {$y0n + 4.6 + 0.8}]]
set chan(P) [g [expr {$chan(N) + [llength $channel(N)] * 0.6 + 0.6}]]
set prail [g [expr {$chan(P) + [llength $channel(P)] * 0.6 + 1.2}]]
set y0p [g [expr {$prail + 0.8}]]
set x 1.0
set ptop $y0p
foreach {ngroup pgroup} $groups {
    lassign [mosrow sg13_lv_nmos $y0n $x $ngroup] xn top
    if {$top > $y0n + 4.6} {error "NMOS row taller than planned"}
    lassign [mosrow sg13_lv_pmos $y0p $x $pgroup] xp top
    set ptop [expr {max($ptop, $top)}]
    set x [expr {max($xn, $xp)}]
}
set xend $x
rect nwell 0.2 [expr {$prail - 0.65}] [expr {$xend - 0.2}] [expr {$ptop + 0.1}]

# TAP RAILS
# each rail meets its supply track by a rise beyond the last device
set xsupply [g [expr {$xend + 0.3}]]
rail psd psc $nrail 0.8 [expr {$xend - 0.8}] [expr {$xsupply + 0.2}]
rail nsd nsc $prail 0.8 [expr {$xend - 0.8}] [expr {$xsupply + 0.2}]
via via1 $xsupply $nrail 0.4 0.4
pin VSS N $xsupply $nrail
via via1 $xsupply $prail 0.4 0.4
pin VDD P $xsupply $prail

# DELAY CAPACITORS
# top plate by TopMetal1 and TopVia1 to a stack left of the plate, bottom plate on VSS
proc drop {net x y} {
    via via4 $x $y 0.4 0
    pin $net N $x $y m4
}
proc delaycap {name top x y reach} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w 3 l 3
    lassign [box values] x1 y1 x2 y2
    set xt [expr {$x1 - $reach}]
    set yt [expr {($y1 + $y2) / 2}]
    rect m6 [expr {$xt - 1.0}] [expr {$yt - 1.0}] [expr {$x1 + 2.8}] [expr {$yt + 1.0}]
    rect m5 [expr {$xt - 0.5}] [expr {$yt - 0.5}] [expr {$xt + 0.5}] [expr {$yt + 0.5}]
    rect via5 [expr {$xt - 0.31}] [expr {$yt - 0.31}] [expr {$xt + 0.31}] [expr {$yt + 0.31}]
    drop $top $xt $yt
    drop VSS [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
    return $x2
}
set xcap [g [expr {$xsupply + 4.2}]]
# the second stack stands further out, clear of the first one's drop
delaycap cd1 SBX $xcap [expr {$chan(N) + 0.5}] 1.2
set xright [delaycap cd2 SBD $xcap [expr {$chan(N) + 6.5}] 2.4]

# ARRAY
# One kit unit, placed 1024 times with a ring of 132 dummies. The dummies have both plates on
# VSS, so they add nothing to TOP and LVS drops them as shorted devices.
set yarray [g [expr {$ptop + 2.0}]]
set width [expr {31 * $pitch + 2 * $ring}]
set x0 [g [expr {($xend - $width) / 2 + $ring}]]
set y0 [g [expr {$yarray + 7.8 + 1.175 + $ring}]]
proc cx {i} {
    if {$i < 0} {return [g [expr {$::x0 - $::ring}]]}
    if {$i > 31} {return [g [expr {$::x0 + 31 * $::pitch + $::ring}]]}
    g [expr {$::x0 + $i * $::pitch}]
}
proc cy {j} {
    if {$j < 0} {return [g [expr {$::y0 - $::ring}]]}
    if {$j > 31} {return [g [expr {$::y0 + 31 * $::pitch + $::ring}]]}
    g [expr {$::y0 + $j * $::pitch}]
}

# COLLECTORS
# A Metal2 collector crossing the gaps between rows under the sheet coupled about 3 aF to TOP
# in the extraction, so the collectors stand beside the sheet: bit 0 on the right, the others on
# the left. Each rises from its PMOS driver's drain and jogs on its own Metal3 row below the array.
set left [expr {min([cx 0] - $edge - 1.5, [lindex $collector(botd) 0] - 0.8)}]
set n 0
foreach net [lsort -command {apply {{a b} {expr {[lindex $::collector($b) 0] > [lindex $::collector($a) 0] ? 1 : -1}}}} [array names collector]] {
    if {$net eq "bot0"} {
        set xc($net) [g [expr {[cx 31] + $edge + 1.5}]]
    } else {
        set xc($net) [g [expr {$left - 0.6 * $n}]]
        incr n
    }
    set jog($net) [g [expr {$yarray + 0.6 + 0.6 * [llength [array names jog]]}]]
}

# VSS shield on Metal4 under the whole array and the bit lines' exit, open only under plates
set plane [list [g [expr {min([cx -1] - 3.5, [tcl::mathfunc::min {*}[lmap {k v} [array get xc] {set v}]] - 1.0)}]] $yarray \
               [g [expr {max([cx 32], $xc(bot0)) + 1.8}]] [g [expr {[cy 32] + 1.8}]]]
rect m4 {*}$plane
pin VSS N [expr {[lindex $plane 0] + 0.5}] [expr {$yarray + 0.5}] m4

# UNITS
# Every unit has its tap under its own plate, at the plate's lower margin. Its Metal4 island
# climbs to the net's track, and the shield opening around it stays inside the plate. The vias
# follow the opening, because erasing Metal4 also erases a via4 under it.
set units {}
for {set j -1} {$j <= 32} {incr j} {
    for {set i -1} {$i <= 32} {incr i} {
        set x [cx $i]
        set y [cy $j]
        getcell mim_unit child 0 0 parent [g [expr {$x - 0.575}]]um [g [expr {$y - 0.575}]]um
        set tap [expr {$y - 0.86}]
        if {$i < 0 || $i > 31 || $j < 0 || $j > 31} {
            via via4 $x $tap 0 0
            continue
        }
        set bit [lindex $rows $j]
        if {$bit eq "s"} {set bit [lindex $shared $i]}
        set ty [g [expr {$y + $track($bit)}]]
        set top [expr {max($ty + 0.1, $tap + 0.4)}]
        box [g [expr {$x - 0.4}]]um [g [expr {$tap - 0.315}]]um [g [expr {$x + 0.4}]]um [g [expr {$top + 0.215}]]um
        erase m4
        rect m4 [expr {$x - 0.15}] [expr {$tap - 0.1}] [expr {$x + 0.15}] $top
        via via4 $x $tap 0 0
        via via3 $x $ty 0 0
        set net [expr {$bit eq "X" ? "botd" : "bot$bit"}]
        lappend units [list $net $x $ty]
    }
}

# BIT LINES
# One Metal3 track a row and net from its units to the net's collector
foreach {net} [array names collector] {
    set spans {}
    foreach unit $units {
        lassign $unit n x y
        if {$n eq $net} {dict lappend spans $y $x}
    }
    lassign $collector($net) xd yc
    set yj $jog($net)
    set xcol $xc($net)
    rect m2 [expr {$xd - 0.1}] $yc [expr {$xd + 0.1}] [expr {$yj + 0.15}]
    rect m3 [expr {min($xd, $xcol) - 0.15}] [expr {$yj - 0.15}] [expr {max($xd, $xcol) + 0.15}] [expr {$yj + 0.15}]
    via via2 $xd $yj 0 0
    via via2 $xcol $yj 0 0
    set yc [expr {$yj - 0.15}]
    dict for {y xs} $spans {
        lappend xs $xcol
        lappend segments($y) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.1}]
        via via2 $xcol $y 0 0
    }
    set ytop [tcl::mathfunc::max {*}[dict keys $spans]]
    rect m2 [expr {$xcol - 0.1}] $yc [expr {$xcol + 0.1}] [expr {$ytop + 0.15}]
}
foreach y [array names segments] {
    set last -1e9
    foreach s [lsort -real -index 0 $segments($y)] {
        if {[lindex $s 0] < $last + 0.6} {error "bit lines overlap on the track at $y"}
        set last [lindex $s 1]
    }
}

# TOP PLATE SHEET AND DUMMY RING
rect m6 [expr {[cx 0] - $edge}] [expr {[cy 0] - $edge}] [expr {[cx 31] + $edge}] [expr {[cy 31] + $edge}]
box [g [expr {[cx 15] + 1.3}]]um [g [expr {[cy 15] + 1.3}]]um [g [expr {[cx 15] + 1.3}]]um [g [expr {[cy 15] + 1.3}]]um
label TOP c m6
port make
foreach {a b} {-1 -1  -1 32} {
    rect m6 [expr {[cx -1] - 0.82}] [expr {[cy $a] - 0.82}] [expr {[cx 32] + 0.82}] [expr {[cy $a] + 0.82}]
    rect m6 [expr {[cx $a] - 0.82}] [expr {[cy -1] - 0.82}] [expr {[cx $a] + 0.82}] [expr {[cy 32] + 0.82}]
}
rect m6 [expr {[cx 32] - 0.82}] [expr {[cy -1] - 0.82}] [expr {[cx 32] + 0.82}] [expr {[cy 32] + 0.82}]
rect m6 [expr {[cx -1] - 0.82}] [expr {[cy 32] - 0.82}] [expr {[cx 32] + 0.82}] [expr {[cy 32] + 0.82}]
# ring tie to the shield, left of the lower left dummy
set xt [expr {[cx -1] - 2.5}]
set yt [cy -1]
rect m6 [expr {$xt - 1.0}] [expr {$yt - 1.0}] [cx -1] [expr {$yt + 1.0}]
rect m5 [expr {$xt - 0.5}] [expr {$yt - 0.5}] [expr {$xt + 0.5}] [expr {$yt + 0.5}]
rect via5 [expr {$xt - 0.31}] [expr {$yt - 0.31}] [expr {$xt + 0.31}] [expr {$yt + 0.31}]
via via4 $xt $yt 0 0

# TRACKS
# A segment a net and channel, at least 1 um long. A net in both channels spans the union of its
# pins in both, so that a strap can join them. The port label sits at a segment's left end.
foreach p $pins {
    lassign $p net ch px py kind
    if {[slot $net] ni $channel($ch)} {error "no track for $net in channel $ch"}
    lappend pinx($net) $px
    set in($ch,$net) 1
}
foreach ch {N P} {
    set i 0
    foreach name $channel($ch) {
        set y [g [expr {$chan($ch) + 0.3 + 0.6 * $i}]]
        incr i
        if {$name eq "-"} continue
        set order {}
        foreach p $pins {
            lassign $p net c px py kind
            if {$c ne $ch || [slot $net] ne $name} continue
            if {$kind eq "m4"} {
                rect m4 [expr {$px - 0.15}] [expr {min($py, $y) - 0.15}] [expr {$px + 0.15}] [expr {max($py, $y) + 0.15}]
                via via3 $px $y 0.3 0
            } else {
                rect m2 [expr {$px - 0.1}] [expr {min($py, $y) - 0.15}] [expr {$px + 0.1}] [expr {max($py, $y) + 0.15}]
                via via2 $px $y 0 0.3
            }
            if {![info exists seg($ch,$net)]} {
                set x1 [tcl::mathfunc::min {*}$pinx($net)]
                set x2 [expr {max([tcl::mathfunc::max {*}$pinx($net)], $x1 + 1.0)}]
                set seg($ch,$net) [list $x1 $x2 $y]
                lappend order [list $net $x1 $x2]
            }
        }
        if {$order eq {}} {error "track $name in channel $ch has no terminal"}
        set last -1e9
        foreach segment [lsort -real -index 1 $order] {
            lassign $segment net x1 x2
            if {$x1 < $last + 0.6} {error "nets overlap on track $name in channel $ch"}
            set last $x2
            rect m3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
            if {$net in $ports && ![info exists labelled($net)]} {
                set labelled($net) 1
                box [g $x1]um [g $y]um [g $x1]um [g $y]um
                label $net c m3
                port make
            }
        }
    }
}

# STRAPS
# Metal4 from a net's segment in channel N to its segment in channel P, near its left end and
# 0.8 um from every other strap. The shortest segments choose first.
set straps {}
set both {}
foreach key [array names seg N,*] {
    set net [string range $key 2 end]
    if {[info exists seg(P,$net)]} {lappend both [list $net [expr {[lindex $seg(N,$net) 1] - [lindex $seg(N,$net) 0]}]]}
}
foreach entry [lsort -real -index 1 $both] {
    set net [lindex $entry 0]
    lassign $seg(N,$net) a1 a2 yn
    lassign $seg(P,$net) b1 b2 yp
    set x [g [expr {max($a1, $b1)}]]
    while {[llength [lmap s $straps {if {abs($s - $x) < 0.8} {set s} else continue}]]} {set x [g [expr {$x + 0.8}]]}
    if {$x > min($a2, $b2)} {error "no room for the strap of $net"}
    lappend straps $x
    rect m4 [expr {$x - 0.15}] [expr {$yn - 0.15}] [expr {$x + 0.15}] [expr {$yp + 0.15}]
    via via3 $x $yn 0 0
    via via3 $x $yp 0 0
}

select top cell
gds write $B/kite_cdac.gds
quit -noprompt
