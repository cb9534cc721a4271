set B build/layout
gds readonly true
gds read $B/kite_bias_rhigh.gds
source $B/kite_bias_rhigh.tcl
load kite_bias
set ports {vdd vss vrefp vrefn pd speed wake itail vcmt}

source layout/wires.tcl

# WIRE TABLES
# Metal3 tracks from the row up, "-" an empty pitch. The supplies and references lie
# between the analog nets and the logic, so that no logic edge runs beside p, n, x, kick
# or ITAIL. The divider nets, which step when WAKE falls, keep two pitches from the core.
set channel(R) {src foot - - ds0 ds1 ds2 ds3 ds4 dv0 dv1 dv2 dv3 dv4 vcmt}
set channel(N) {foot src kick n p x - - ds4 dv4 vcmt - vrefn vss -
                stiff stiffb wakeb pdi pdb pd spb speed wake}
set channel(P) {itail itf p n kick x - - ds0 dv0 - vdd vrefp -
                nrm stm stiff stiffb wakeb pdi pdb pd spb speed wake}

# Metal4 spines, rightwards from the right edge of the rows and leftwards from the left edge
set spines(right) {src foot kick n p itail x - - ds0 ds4 dv0 dv4 vcmt - vdd vrefn vrefp vss}
set spines(left) {stiff stiffb wakeb pdi pdb pd spb speed wake}

# TERMINALS
set pins {}
proc pin {net ch x y} {lappend ::pins [list $net $ch [g $x] [g $y]]}

proc jog {net ch x y left} {
    set xg [expr {$left - 0.5}]
    rect m1 [expr {$xg - 0.15}] [expr {$y - 0.08}] $x [expr {$y + 0.08}]
    via via1 $xg $y
    pin $net $ch $xg $y
}

# one device after another, gates jogged into the gap on the left
proc mosrow {type y0 ch devices} {
    set x 1.0
    set top $y0
    foreach {name w l d gate s} $devices {
        lassign [place $type $name $w $l $x $y0] bb pd ps pg
        pin $d $ch {*}$pd
        pin $s $ch {*}$ps
        jog $gate $ch {*}$pg [lindex $bb 0]
        set x [g [expr {[lindex $bb 2] + 1.0}]]
        set top [expr {max($top, [lindex $bb 3])}]
    }
    return [list $x $top]
}

proc rail {diffusion contact y x1 x2 x3} {
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect m1 $x1 [expr {$y - 0.13}] $x3 [expr {$y + 0.13}]
    rect $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

# RESISTOR ROW
# kit PCells from layout/kit_pcells.py
set x 1.0
set rtop 0
foreach {name a b} {rcore src foot  rd0 dv0 vcmt  rd1 vcmt dv1  rd2 dv1 dv2  rd3 dv2 dv3  rd4 dv3 dv4
                    rs0 ds0 vcmt  rs1 vcmt ds1  rs2 ds1 ds2  rs3 ds2 ds3  rs4 ds3 ds4} {
    lassign $rcell($name) w h x1 y1 x2 y2
    getcell res_$name child 0 0 parent ${x}um 0um
    foreach net [list $a $b] px [list $x1 $x2] py [list $y1 $y2] {
        set px [expr {$x + $px}]
        if {$py > $h - 1.0} {
            via via1 $px $py 0
            pin $net R $px $py
        } else {
            # lower contact of a straight resistor
            rect m1 [expr {$x - 0.65}] [expr {$py - 0.08}] $px [expr {$py + 0.08}]
            via via1 [expr {$x - 0.5}] $py
            pin $net R [expr {$x - 0.5}] $py
        }
    }
    set x [g [expr {$x + $w + 1.0}]]
    set rtop [expr {max($rtop, $h)}]
}
set right $x

# NMOS ROW
# Core pair as ten units, M1 in the middle of M2's eight. The end dummies have every
# terminal on vss so that LVS drops them.
set chan(R) [g [expr {$rtop + 0.8}]]
set nrail [g [expr {$chan(R) + [llength $channel(R)] * 0.6 + 1.0}]]
lassign [mosrow sg13_lv_nmos [expr {$nrail + 0.7}] N {
    pdn 0.5 0.13 pdb pd vss     pdin 0.5 0.13 pdi pdb vss   spn 0.5 0.13 spb speed vss
    wkn 0.5 0.13 wakeb wake vss sta 0.5 0.13 stiff wakeb vss stb 0.5 0.13 stiff pdi vss
    sbn 0.5 0.13 stiffb stiff vss nra 0.5 0.13 kick x vss   nrb 0.5 0.13 kick pdi vss
    sur 0.5 0.13 x pdi vss      offn 0.5 0.13 n pdi vss
    dummy1 2 2 vss vss vss
    m2_1 2 2 p n src  m2_2 2 2 p n src  m2_3 2 2 p n src  m2_4 2 2 p n src
    m1 2 2 n n vss
    m2_5 2 2 p n src  m2_6 2 2 p n src  m2_7 2 2 p n src  m2_8 2 2 p n src
    dummy2 2 2 vss vss vss
    kick 0.5 1 p kick foot      foot 4 0.13 foot pdb vss
    vclr 1 0.13 vcmt pdi vss    dvn 1 0.13 dv4 pdb vrefn    dsn 4 0.13 ds4 stiff vrefn
}] xn ntop
set right [expr {max($right, $xn)}]

# PMOS ROW
# Devices on gate p as seventeen units: D T a T b T s a t b T T b T a T D, with a = M3,
# b = M4, T = it7, t = it1, s = sus and D a dummy with every terminal on vdd.
set chan(N) [g [expr {$ntop + 0.8}]]
set prail [g [expr {$chan(N) + [llength $channel(N)] * 0.6 + 1.2}]]
lassign [mosrow sg13_lv_pmos [expr {$prail + 0.8}] P {
    pdp 1 0.13 pdb pd vdd       pdip 1 0.13 pdi pdb vdd     spp 1 0.13 spb speed vdd
    wkp 1 0.13 wakeb wake vdd   stc 1 0.13 stm wakeb vdd    std 1 0.13 stiff pdi stm
    sbp 1 0.13 stiffb stiff vdd nrc 1 0.13 nrm x vdd        nrd 1 0.13 kick pdi nrm
    dvp 1 0.13 dv0 pdi vrefp    dsp 12 0.13 ds0 stiffb vrefp offp 0.5 0.13 p pdb vdd
    dummy3 1.07 2 vdd vdd vdd
    it7_1 1.07 2 itf p vdd      m3_1 1.07 2 p p vdd         it7_2 1.07 2 itf p vdd
    m4_1 1.07 2 n p vdd         it7_3 1.07 2 itf p vdd      sus 1.07 2 x p vdd
    m3_2 1.07 2 p p vdd         it1 1.07 2 itail p vdd      m4_2 1.07 2 n p vdd
    it7_4 1.07 2 itf p vdd      it7_5 1.07 2 itf p vdd      m4_3 1.07 2 n p vdd
    it7_6 1.07 2 itf p vdd      m3_3 1.07 2 p p vdd         it7_7 1.07 2 itf p vdd
    dummy4 1.07 2 vdd vdd vdd
    itsw 2 0.13 itail spb itf
}] xp ptop
set right [expr {max($right, $xp)}]
set chan(P) [g [expr {$ptop + 0.8}]]
rect nwell 0.2 [expr {$prail - 0.65}] [expr {$xp - 0.2}] [expr {$ptop + 0.1}]

# SPINE POSITIONS
set k 0
foreach net $spines(right) {
    if {$net ne "-"} {set spx($net) [g [expr {$right + 0.5 + 0.6 * $k}]]; set spy($net) {}}
    incr k
}
set capx [g [expr {$right + 0.5 + 0.6 * $k + 2.0}]]
set k 0
foreach net $spines(left) {
    set spx($net) [g [expr {-0.3 - 0.6 * $k}]]
    set spy($net) {}
    incr k
}

# TABLE CHECKS
foreach net [lsort -unique [concat $channel(R) $channel(N) $channel(P)]] {
    set count [llength [lmap ch {R N P} {if {$net ni $channel($ch)} continue; set ch}]]
    if {$net ne "-" && ($count > 1 || $net in $ports) && ![info exists spx($net)]} {error "no spine for $net"}
}
foreach p $pins {
    lassign $p net ch
    if {$net ni $channel($ch)} {error "no track for $net in channel $ch"}
}

# TRACKS
tracks {R N P}

# TAP RAILS
rail psd psc $nrail 0.3 [expr {$xn - 0.8}] [expr {$spx(vss) + 0.2}]
rail nsd nsc $prail 0.8 [expr {$xp - 0.8}] [expr {$spx(vdd) + 0.2}]
foreach {net y} [list vss $nrail vdd $prail] {
    via via1 $spx($net) $y 0.4 0.4
    via via2 $spx($net) $y 0 0.4
    via via3 $spx($net) $y 0
    lappend spy($net) $y
}

# CAPACITORS
# top plates by TopMetal1 and TopVia1, bottom plates on Metal5
proc cap {name w top y} {
    global capx spx spy
    box ${capx}um ${y}um ${capx}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $w l $w wmax 40 lmax 40
    lassign [box values] x1 y1 x2 y2
    set yt [expr {$y1 + 0.8 + 1.0}]
    set yb [expr {$y2 - 1.2}]
    rect m6 [expr {$spx($top) - 1.0}] [expr {$yt - 1.0}] [expr {$x1 + 2.8}] [expr {$yt + 1.0}]
    rect m5 [expr {$spx($top) - 0.5}] [expr {$yt - 0.5}] [expr {$spx($top) + 0.5}] [expr {$yt + 0.5}]
    rect via5 [expr {$spx($top) - 0.31}] [expr {$yt - 0.31}] [expr {$spx($top) + 0.31}] [expr {$yt + 0.31}]
    via via4 $spx($top) $yt 0 0
    rect m5 [expr {$spx(vss) - 0.5}] [expr {$yb - 0.5}] [expr {$x1 + 0.6}] [expr {$yb + 0.5}]
    via via4 $spx(vss) $yb 0 0
    lappend spy($top) $yt
    lappend spy(vss) $yb
    return $y2
}
set ycap [cap csu 4 x $nrail]
cap cdec 36 vcmt [expr {$ycap + 3.0}]

# SPINES AND PORT LABELS
# Each spine ends at its outermost connection. A logic track crossing a longer ITAIL spine
# put its edges into the start-up bench's current.
draw_spines [concat $spines(right) $spines(left)]

select top cell
gds write $B/kite_bias.gds
quit -noprompt
