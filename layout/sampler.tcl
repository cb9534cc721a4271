set B build/layout
load kite_sampler
set ports {vdd vss vin vcmt sample sample_t top boot}

source layout/wires.tcl

# WIRE TABLES
# Metal3 tracks from the row up, "-" an empty pitch. TOP, the boosted gates and the boosted
# plates lie nearest the rows and the logic farthest, with the supplies between them. The
# top-plate switch's gate keeps an empty pitch on either side, because it is boosted from a
# capacitor of only 0.1 pF.
set channel(N) {top - gt - vcmt tcbn - vin boot - bcbn bz tz - vdd bbp tbp hm1 hm2 -
                bhold thold bpull tpull sdb tdb sd td s t sb tb sample sample_t}
set channel(P) {boot - bz bcbp - gt - tz tcbp - vdd pm1 pm2 -
                bhold thold bpull tpull sdb tdb sd td s t sb tb sample sample_t}

# Metal4 spines, leftwards from the left edge of the rows and rightwards from the right edge.
# The capacitor plates take the outermost spines, next to their capacitors.
set spines(left) {boot - sample - vin - bcbn bcbp}
set spines(right) {gt - - sample_t - vcmt - vdd vss - tcbn tcbp}

# The logic nets have spines over their own devices, so that their tracks stay short:
# {first and last NMOS of a group} {nets left to right, 0.6 um apart, centred on it}.
set local {
    {bbot bpd} {bz}
    {i1n p1d}  {sb - s - sdb - sd - bhold - bpull}
    {i3n p2d}  {tb - t - tdb - td - thold - tpull}
    {tzd sw}   {tz}
}

# TERMINALS
set pins {}
proc pin {net ch x y} {lappend ::pins [list $net $ch [g $x] [g $y]]}

# A terminal on its row's rail net drops to the rail on Metal1; every other one rises to the
# channel. The generator's Metal2 on a narrow terminal is below the minimum area (M2.d).
proc term {net ch rail x y} {
    if {$net eq [lindex $rail 0]} {
        rect m1 [expr {$x - 0.15}] [lindex $rail 1] [expr {$x + 0.15}] $y
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    } else {
        pin $net $ch $x $y
    }
}

proc jog {net ch x y left} {
    set xg [expr {$left - 0.5}]
    rect m1 [expr {$xg - 0.15}] [expr {$y - 0.08}] $x [expr {$y + 0.08}]
    via via1 $xg $y
    pin $net $ch $xg $y
}

# One device after another from x, gates jogged into the gap on the left, over a tap rail
# of the given {net y}. Returns the right end and the top of the row.
proc mosrow {type x y0 ch rail devices} {
    set top $y0
    foreach {name w l d gate s} $devices {
        if {[info exists ::spaced($name)]} {set x [g [expr {$x + $::spaced($name)}]]}
        lassign [place $type $name $w $l $x $y0] bb pd ps pg
        # below 0.5 um the generator's Metal1 on a terminal is short of M1.d
        if {$w < 0.5} {
            foreach p [list $pd $ps] {
                lassign $p px py
                rect m1 [expr {$px - 0.15}] [lindex $bb 1] [expr {$px + 0.15}] $py
            }
        }
        term $d $ch $rail {*}$pd
        term $s $ch $rail {*}$ps
        jog $gate $ch {*}$pg [lindex $bb 0]
        set ::edges($name) [list [lindex $bb 0] [lindex $bb 2]]
        set x [g [expr {[lindex $bb 2] + 1.0}]]
        set top [expr {max($top, [lindex $bb 3])}]
    }
    return [list $x $top]
}

proc rail {diffusion contact y x1 x2} {
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    rect $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

# NMOS ROW
# Input bootstrap, its logic, the top-plate logic and bootstrap, and the top-plate switch at
# the right end, next to the edge where the array's sheet meets TOP. The top-plate bootstrap
# is moved right under its own NWell, which keeps its boosted gate's tracks short.
array set spaced {tzd 7.6}
set nrail 0.5
lassign [mosrow sg13_lv_nmos 1.0 [expr {$nrail + 0.7}] N [list vss $nrail] {
    bbot 2 0.13 bcbn bhold vss    bin 2 0.13 vin boot bcbn      bzd 0.5 0.13 bz s bcbn
    bzn 0.5 0.13 bz boot bcbn     bpr 2 0.13 boot vdd bbp       bpd 2 0.13 bbp bpull vss
    i1n 0.5 0.13 sb sample vss    i2n 0.5 0.13 s sb vss         d1n 0.5 1 sdb s vss
    d2n 0.5 0.13 sd sdb vss       h1c 1 0.13 bhold s hm1        h1d 1 0.13 hm1 sd vss
    p1c 0.5 0.13 bpull s vss      p1d 0.5 0.13 bpull sd vss
    i3n 0.5 0.13 tb sample_t vss  i4n 0.5 0.13 t tb vss         d3n 0.5 1 tdb t vss
    d4n 0.5 0.13 td tdb vss       h2c 1 0.13 thold t hm2        h2d 1 0.13 hm2 td vss
    p2c 0.5 0.13 tpull t vss      p2d 0.5 0.13 tpull td vss
    tzd 0.5 0.13 tz t tcbn        tbot 0.5 0.13 tcbn thold vss  tpd 0.5 0.13 tbp tpull vss
    tpr 0.5 0.13 gt vdd tbp       tzn 0.5 0.13 tz gt tcbn       tin 0.3 1 vcmt gt tcbn
    sw 1 0.13 top gt vcmt
}] xn ntop
rail psd psc $nrail 0.3 [expr {$xn - 0.8}]
set chan(N) [g [expr {$ntop + 0.8}]]

# PMOS ROW
# Three NWells: the charge and top devices of each bootstrap sit in a well of their own on
# the capacitor's top plate, and the rest in one well on vdd. Each well's tap rail rises to
# its net's track left of the well. Devices in neighbouring wells stand 4 um apart, which
# leaves 2.4 um of PWell between the wells (NW.b1 asks 1.8 um between wells on other nets).
set prail [g [expr {$chan(N) + [llength $channel(N)] * 0.6 + 1.2}]]
set y0 [expr {$prail + 0.8}]
set x 2.5
set ptop $y0
foreach {net devices} {
    bcbp {bch 1 0.13 bcbp boot vdd   btop 4 0.13 boot bz bcbp}
    vdd  {bzu 0.5 0.13 bz s vdd      i1p 1 0.13 sb sample vdd      i2p 1 0.13 s sb vdd
          d1p 0.5 1 sdb s vdd        d2p 1 0.13 sd sdb vdd         h1a 1 0.13 bhold s vdd
          h1b 1 0.13 bhold sd vdd    p1a 1 0.13 pm1 s vdd          p1b 1 0.13 bpull sd pm1
          i3p 1 0.13 tb sample_t vdd i4p 1 0.13 t tb vdd           d3p 0.5 1 tdb t vdd
          d4p 1 0.13 td tdb vdd      h2a 1 0.13 thold t vdd        h2b 1 0.13 thold td vdd
          p2a 1 0.13 pm2 t vdd       p2b 1 0.13 tpull td pm2       tzu 0.5 0.13 tz t vdd}
    tcbp {ttop 1 0.13 gt tz tcbp     tch 0.5 0.13 tcbp gt vdd}
} {
    set start $x
    lassign [mosrow sg13_lv_pmos $start $y0 P [list $net $prail] $devices] x top
    set ptop [expr {max($ptop, $top)}]
    rail nsd nsc $prail [expr {$start - 0.2}] [expr {$x - 1.2}]
    rect m1 [expr {$start - 1.65}] [expr {$prail - 0.13}] $start [expr {$prail + 0.13}]
    via via1 [expr {$start - 1.5}] $prail
    pin $net P [expr {$start - 1.5}] $prail
    set well($net) [list [expr {$start - 0.8}] [expr {$x - 0.2}]]
    set x [g [expr {$x + 3.0}]]
}
set xp [expr {$x - 3.0}]
foreach net {bcbp vdd tcbp} {
    lassign $well($net) x1 x2
    rect nwell $x1 [expr {$prail - 0.65}] $x2 [expr {$ptop + 0.1}]
}
set chan(P) [g [expr {$ptop + 0.8}]]
set right [expr {max($xn, $xp)}]

# SPINE POSITIONS
set k 0
foreach net $spines(right) {
    if {$net ne "-"} {set spx($net) [g [expr {$right + 0.5 + 0.6 * $k}]]; set spy($net) {}}
    incr k
}
set capx [g [expr {$right + 0.5 + 0.6 * $k + 2.0}]]
set k 0
foreach net $spines(left) {
    if {$net ne "-"} {set spx($net) [g [expr {-0.3 - 0.6 * $k}]]; set spy($net) {}}
    incr k
}
set capleft [g [expr {-0.3 - 0.6 * $k - 2.0}]]
foreach {group nets} $local {
    lassign $group first last
    set middle [expr {([lindex $edges($first) 0] + [lindex $edges($last) 1]) / 2.0}]
    set k 0
    foreach net $nets {
        if {$net ne "-"} {
            set spx($net) [g [expr {$middle + 0.6 * ($k - ([llength $nets] - 1) / 2.0)}]]
            set spy($net) {}
        }
        incr k
    }
}

# TOP leaves on TopMetal1 at the right edge, clear of the capacitors' TopMetal1 by more than
# TM1.b, so that the array's sheet can run over the edge.
set edge [g [expr {$capx + 8.0 + 1.2 + 2.5}]]
set spx(top) [expr {$edge - 1.0}]
set spy(top) {}

# TABLE CHECKS
foreach net [lsort -unique [concat $channel(N) $channel(P)]] {
    set count [llength [lmap ch {N P} {if {$net ni $channel($ch)} continue; set ch}]]
    if {$net ne "-" && ($count > 1 || $net in $ports) && ![info exists spx($net)]} {error "no spine for $net"}
}
foreach p $pins {
    lassign $p net ch
    if {$net ni $channel($ch)} {error "no track for $net in channel $ch"}
}

# TRACKS
tracks {N P}

# SUBSTRATE RAIL
rect m1 [expr {$xn - 0.8}] [expr {$nrail - 0.13}] [expr {$spx(vss) + 0.2}] [expr {$nrail + 0.13}]
via via1 $spx(vss) $nrail 0.4 0.4
via via2 $spx(vss) $nrail 0 0.4
via via3 $spx(vss) $nrail 0
lappend spy(vss) $nrail

# TOP PAD
set ytop [lindex $spy(top) 0]
via via4 $spx(top) $ytop 0.6 0
rect m5 [expr {$spx(top) - 0.5}] [expr {$ytop - 0.5}] [expr {$spx(top) + 0.5}] [expr {$ytop + 0.5}]
rect via5 [expr {$spx(top) - 0.31}] [expr {$ytop - 0.31}] [expr {$spx(top) + 0.31}] [expr {$ytop + 0.31}]
rect m6 [expr {$edge - 2.0}] [expr {$ytop - 1.0}] $edge [expr {$ytop + 1.0}]
box [g [expr {$edge - 1.0}]]um [g $ytop]um [g [expr {$edge - 1.0}]]um [g $ytop]um
label top c m6
port make

# CAPACITORS
# Top plates by TopMetal1 and TopVia1, bottom plates on Metal5, each to its spine (side 1: the
# capacitor stands right of its top plate's spine).
proc cap {name w top bottom x y side} {
    global spx spy
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $w l $w wmax 40 lmax 40
    lassign [box values] x1 y1 x2 y2
    set near [expr {$side > 0 ? $x1 : $x2}]
    set yt [expr {$y2 - 1.8}]
    set yb [expr {$y1 + 1.2}]
    rect m6 [expr {$spx($top) - 1.0 * $side}] [expr {$yt - 1.0}] [expr {$near + 2.8 * $side}] [expr {$yt + 1.0}]
    rect m5 [expr {$spx($top) - 0.5}] [expr {$yt - 0.5}] [expr {$spx($top) + 0.5}] [expr {$yt + 0.5}]
    rect via5 [expr {$spx($top) - 0.31}] [expr {$yt - 0.31}] [expr {$spx($top) + 0.31}] [expr {$yt + 0.31}]
    via via4 $spx($top) $yt 0 0
    set ends [list [expr {$spx($bottom) - 0.5}] [expr {$spx($bottom) + 0.5}] [expr {$near + 0.6 * $side}]]
    rect m5 [tcl::mathfunc::min {*}$ends] [expr {$yb - 0.5}] [tcl::mathfunc::max {*}$ends] [expr {$yb + 0.5}]
    via via4 $spx($bottom) $yb 0 0
    lappend spy($top) $yt
    lappend spy($bottom) $yb
}
# Each capacitor stands so that its straps meet the tracks of its plates, which keeps the
# boosted plates' spines short.
proc track {ch net} {expr {$::chan($ch) + 0.3 + 0.6 * [lsearch -exact $::channel($ch) $net]}}
cap cb 18 bcbp bcbn [expr {$capleft - 19.2}] [expr {[track N bcbn] - 1.2}] -1
cap ct 8 tcbp tcbn $capx [expr {[track P tcbp] + 1.8 - 9.2}] 1

# The delay capacitors stand above channel P over their own spines, with their bottom plates
# joined to the vss spine on Metal5.
set y [g [expr {$chan(P) + [llength $channel(P)] * 0.6 + 1.5}]]
foreach {name net} {cd1 sdb  cd2 tdb} {
    cap $name 4 $net vss [expr {$spx($net) + 1.5}] $y 1
}

# SPINES AND PORT LABELS
draw_spines [concat $spines(right) $spines(left) {*}[dict values $local]]

select top cell
gds write $B/kite_sampler.gds
quit -noprompt
