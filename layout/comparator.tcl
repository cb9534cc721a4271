set B build/layout
gds readonly true
gds read $B/kite_comparator_rhigh.gds
source $B/kite_comparator_rhigh.tcl
load kite_comparator
source layout/wires.tcl

# FLOORPLAN
# Rows from the bottom, each with its wiring channel above it. A row's bulk net runs in a tap
# rail under the row, and its terminals on that net drop to the rail on Metal1. Every other
# terminal rises on Metal2 to its net's Metal3 track in the channel. Nets in more than one
# channel, the rails and the ports run on Metal4 spines, right of the rows or over their devices.
set rows {R PN Q1 Q2 PP LN LP TN TP}
# Left ends. The rows end near x = 57 beside the spines, LP is placed so that the axis between
# its loads lies over the axis of the cross-coupled pair in LN, and the logic rows so that the
# latch clock gate stands over the latch's clock inverters.
array set start {R 33.24 PN 1.0 Q1 43.92 Q2 43.92 PP 15.31 LN 0.93 LP 18.04 TN 9.0 TP 4.4}
# Extra space left of some devices. An input pair unit then couples to its own gate and terminals
# only, which are the same for both sides of the pair, and the latch clock inverters stand clear
# of the n side's output inverter.
array set spaced {ia1 1.0 ib1 1.0 ib2 1.0 ia2 1.0 dl2 1.0 invn1 3.0 invp1 3.0 setn1 3.0 setp1 3.0}
# Mirror images of the n side's devices across the latch's axis
set mirrored {ca2 cb2 dl4 invn2 loadp rstoutp rstxp invp2 setn1 bufn rstn2 setp1 bufp rstp2}
array set railnet {PN VSS Q1 VSS Q2 VSS PP vddpre LN VSS LP vddlat TN VSS TP VDD}

# CHANNEL TRACKS
# Bottom to top, 0.6 um apart; "-" leaves a track empty, and VSS is a shield track. The two sides
# of a preamp pair sit at mirror places between shields, in opposite orders in the channels that they
# share, because a coupling falls only as the inverse of the spacing. The two sides of a latch pair take
# neighbouring tracks, low in the channel so that their rises stay short, and the groups are kept
# several microns apart, because wiring differences of 0.2 to 0.5 fF between the latch sides
# moved the offset by 1 to 2 mV.
array set tracks {
    R  {VSS midp - prep - vddpre - pren - midn VSS}
    PN {SPEED speedb ITAIL pref vddpre VSS - prep - ptail - pren - VSS}
    Q1 {VSS INP - pren - ptail - prep - INN VSS}
    Q2 {VSS INN - prep - ptail - pren - INP VSS}
    PP {SPEED speedb VSS midn - pren - pref - prep - midp VSS}
    LN {VSS - prep - pren - VSS - - - xn|qd - xp|q - qb - COMP - - - - outn - outp - - - - - - - ltail - -
        setp setn - - - - lclk lclkb clkl}
    LP {xp|sq - xn|qd - q - qb - COMP - sqb - outp - outn - - - - setn setp - - - - - - - - - -
        lclk lclkb clkl}
    TN {ITAIL - - PD pdb pdi CLK clkb gs gd DECIDE clklb clkl - - COMP}
    TP {PD pdb pdi clkh CLK clkb DECIDE clklb clkl vddpre vddlat}
}

# SPINES
# Left to right, 0.6 um apart; "-" leaves a pitch empty. The preamp pairs stand in mirror order
# between two VSS shields, the supplies and the shared preamp nets right of them. A VSS entry other
# than the last is a shield spine.
set spines {VSS midn - pren - INP - ptail - INN - prep - midp VSS - - vddlat - - VDD - -
            vddpre pref speedb SPEED ITAIL VSS}
set ports {VDD VSS ITAIL SPEED PD CLK DECIDE INP INN COMP}

# The latch and logic nets have spines of their own over their devices, so that their tracks stay
# short: {first and last device of a group} {nets left to right, 0.6 um apart, centred on it}.
set local {
    {ca1 cb2}     {xn outn - lclk - outp xp}
    {ck1n ck2n}   {clkl lclkb}
    {setn1 rstn1} {qd - q - setn setp - qb - COMP}
    {pdn complow} {PD - pdb - pdi - CLK - clkb - clklb - DECIDE}
}

# PAIRS
# Each track of a pair spans both nets' pins and spines, each rise climbs to the higher of the two
# tracks and each spine spans both spines' ends, so that the two sides carry equal wire.
array set pair {prep pren pren prep xn xp xp xn outn outp outp outn midp midn midn midp
                setp setn setn setp INP INN INN INP sq sqb sqb sq}

# TERMINALS
# A terminal on another net than its row's rail rises to the channel: {net row x y}.
set pins {}
proc term {net row x y} {
    if {$net eq $::railnet($row)} {
        rect m1 [expr {$x - 0.15}] $::rail($row) [expr {$x + 0.15}] $y
        # the generator's Metal2 on a narrow terminal is below the minimum area (M2.d)
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    } else {
        lappend ::pins [list $net $row [g $x] [g $y]]
    }
}
# A gate leaves its top contact on a Metal1 jog to the gap beside the device (side -1: left).
proc gate {net row x y edge side} {
    set xg [g [expr {$edge + 0.5 * $side}]]
    rect m1 [expr {$xg + 0.15 * $side}] [expr {$y - 0.08}] $x [expr {$y + 0.08}]
    if {$net eq $::railnet($row)} {
        rect m1 [expr {$xg - 0.15}] $::rail($row) [expr {$xg + 0.15}] $y
    } else {
        via via1 $xg $y
        term $net $row $xg $y
    }
}

# A row of single-finger devices {name w l drain gate source}, from the tap rail at y. A mirrored
# device has its drain on the right and its gate jog in the gap to its right.
proc mosrow {row type y devices} {
    set ::rail($row) [g $y]
    set y0 [g [expr {$y + ($type eq "sg13_lv_pmos" ? 0.8 : 0.7)}]]
    set x $::start($row)
    set top $y0
    set after 0
    foreach {name w l d gate s} $devices {
        if {[info exists ::spaced($name)]} {set x [g [expr {$x + $::spaced($name)}]]}
        # a plain device after a mirrored one needs a second gap for its own jog
        if {$after && $name ni $::mirrored} {set x [g [expr {$x + 1.0}]]}
        lassign [place $type $name $w $l $x $y0] bb pd ps pg
        foreach t {D S G} p [list $pd $ps $pg] {lassign $p px($t) py($t)}
        set mirror [expr {$name in $::mirrored}]
        if {$mirror} {
            select cell $name
            sideways
            foreach t {D S G} {set px($t) [expr {[lindex $bb 0] + [lindex $bb 2] - $px($t)}]}
        }
        term $d $row $px(D) $py(D)
        term $s $row $px(S) $py(S)
        if {$mirror} {
            gate $gate $row $px(G) $py(G) [lindex $bb 2] 1
        } else {
            gate $gate $row $px(G) $py(G) [lindex $bb 0] -1
        }
        set ::edges($name) [list [lindex $bb 0] [lindex $bb 2]]
        set x [g [expr {[lindex $bb 2] + 1.0}]]
        set after $mirror
        set top [expr {max($top, [lindex $bb 3])}]
    }
    set ::end($row) $x
    set ::chan($row) [g [expr {$top + 0.8}]]
    return [g [expr {$::chan($row) + [llength $::tracks($row)] * 0.6 + 1.0}]]
}

# RESISTOR ROW
# The four rhigh loads side by side, R beside R and 7R outside, the n side mirrored.
set x $start(R)
set rtop 0
foreach {name a b flip} {rslowp midp vddpre 0  rloadp prep midp 0  rloadn pren midn 1  rslown midn vddpre 1} {
    lassign $rcell($name) w h x1 y1 x2 y2
    getcell res_$name child 0 0 parent ${x}um 0um
    if {$flip} {
        sideways
        set x1 [expr {$w - $x1}]
        set x2 [expr {$w - $x2}]
    }
    foreach net [list $a $b] px [list $x1 $x2] py [list $y1 $y2] {
        set px [expr {$x + $px}]
        if {$py > $h - 1.0} {
            via via1 $px $py 0
            lappend pins [list $net R [g $px] [g $py]]
        } else {
            # the lower contact leaves by a jog to the gap on its outer side
            set xg [expr {$flip ? $x + $w + 0.5 : $x - 0.5}]
            rect m1 [expr {$xg + ($flip ? 0.15 : -0.15)}] [expr {$py - 0.08}] $px [expr {$py + 0.08}]
            via via1 $xg $py
            lappend pins [list $net R [g $xg] [g $py]]
        }
    }
    set x [g [expr {$x + $w + 1.0}]]
    set rtop [expr {max($rtop, $h)}]
}
set end(R) $x
set chan(R) [g [expr {$rtop + 0.8}]]
set y [g [expr {$chan(R) + [llength $tracks(R)] * 0.6 + 1.0}]]

# PREAMP TAIL MIRROR AND CLAMPS
# The diode and the bleed reference sit between the tail units; the clamp units alternate.
set y [mosrow PN sg13_lv_nmos $y {
    spn 0.5 0.13 speedb SPEED VSS
    t1 2 4 ptail ITAIL VSS       t2 2 4 ptail ITAIL VSS       t3 2 4 ptail ITAIL VSS
    diode 2 4 ITAIL ITAIL VSS    ref 2 4 pref ITAIL VSS
    t4 2 4 ptail ITAIL VSS       t5 2 4 ptail ITAIL VSS       t6 2 4 ptail ITAIL VSS
    c1a 4 0.5 vddpre prep pren   c2a 4 0.5 vddpre pren prep
    c2b 4 0.5 vddpre pren prep   c1b 4 0.5 vddpre prep pren
}]

# PREAMP INPUT QUAD
# Each device in four 10 um units, A B B A over B A A B, with a dummy at each row end.
# A is XMinp (drain pren), B is XMinn (drain prep).
set y [mosrow Q1 sg13_lv_nmos $y {
    dq1 10 0.5 VSS VSS VSS
    a1 10 0.5 pren INP ptail     b1 10 0.5 prep INN ptail
    b2 10 0.5 prep INN ptail     a2 10 0.5 pren INP ptail
    dq2 10 0.5 VSS VSS VSS
}]
set y [mosrow Q2 sg13_lv_nmos $y {
    dq3 10 0.5 VSS VSS VSS
    b3 10 0.5 prep INN ptail     a3 10 0.5 pren INP ptail
    a4 10 0.5 pren INP ptail     b4 10 0.5 prep INN ptail
    dq4 10 0.5 VSS VSS VSS
}]

# PREAMP PMOS (NWell vddpre)
# The bleed devices in 4 um units either side of the reference diode, all in one orientation.
set y [g [expr {$y + 0.2}]]
set y [mosrow PP sg13_lv_pmos $y {
    spp 1 0.13 speedb SPEED vddpre
    fastp 4 0.13 midp speedb vddpre
    bp1 4 2 prep pref vddpre     bp2 4 2 prep pref vddpre     bp3 4 2 prep pref vddpre
    pd1 5 2 pref pref vddpre     pd2 5 2 pref pref vddpre
    bn1 4 2 pren pref vddpre     bn2 4 2 pren pref vddpre     bn3 4 2 pren pref vddpre
    fastn 4 0.13 midn speedb vddpre
}]

# LATCH NMOS
# StrongARM input pair in 2 um units, D A B B A D, the cross-coupled pair D A B A B D with its
# right half mirrored, then the SR latch at the right end beside the spines. The two output
# inverters stand either side of the cross-coupled pair, the right one mirrored. The cross-coupled
# pair gives up its common centroid so that each output is the exact mirror of the other, because
# the interleaved A B B A left outn 0.2 fF more to the dummies and 0.2 fF less to xn and xp,
# worth about 1 mV of offset. The SR latch is the mirror of itself, q side left, and setn1 stands clear
# of invn2 as invn1 does of ck2n.
set y [mosrow LN sg13_lv_nmos $y {
    ltail 2 0.13 ltail lclk VSS
    dl1 2 0.5 VSS VSS VSS
    ia1 2 0.5 xn prep ltail      ib1 2 0.5 xp pren ltail
    ib2 2 0.5 xp pren ltail      ia2 2 0.5 xn prep ltail
    dl2 2 0.5 VSS VSS VSS
    ck1n 0.5 0.13 lclkb clkl VSS
    ck2n 1 0.13 lclk lclkb VSS
    invn1 0.5 0.13 setp outn VSS
    dl3 2 0.5 VSS VSS VSS
    ca1 2 0.5 outn outp xn       cb1 2 0.5 outp outn xp
    ca2 2 0.5 outn outp xn       cb2 2 0.5 outp outn xp
    dl4 2 0.5 VSS VSS VSS
    invn2 0.5 0.13 setn outp VSS
    setn1 0.5 0.13 q setn VSS    setn2 0.5 0.13 q qb VSS      dumn 0.5 0.13 qd q VSS
    bufn 0.5 0.13 COMP qb VSS    rstn2 0.5 0.13 qb q VSS      rstn1 0.5 0.13 qb setp VSS
}]

# LATCH PMOS (NWell vddlat)
# Resets and loads in mirror image about the axis between the loads.
set y [g [expr {$y + 0.2}]]
set y [mosrow LP sg13_lv_pmos $y {
    ck1p 1 0.13 lclkb clkl vddlat
    ck2p 2 0.13 lclk lclkb vddlat
    invp1 1 0.13 setp outn vddlat
    rstxn 0.5 0.13 xn lclk vddlat      rstoutn 0.5 0.13 outn lclk vddlat
    loadn 2 0.3 outn outp vddlat       loadp 2 0.3 outp outn vddlat
    rstoutp 0.5 0.13 outp lclk vddlat  rstxp 0.5 0.13 xp lclk vddlat
    invp2 1 0.13 setn outp vddlat
    setp1 1 0.13 sq setn vddlat        setp2 1 0.13 q qb sq         dump 1 0.13 qd q vddlat
    bufp 1 0.13 COMP qb vddlat         rstp2 1 0.13 qb q sqb        rstp1 1 0.13 sqb setp vddlat
}]

# LOGIC NMOS
set y [mosrow TN sg13_lv_nmos $y {
    pdn 0.5 0.13 pdb PD VSS            pd2n 0.5 0.13 pdi pdb VSS
    clkn 0.5 0.13 clkb CLK VSS         clkz 0.5 0.13 clkb pdi VSS
    gaten1 0.5 0.13 clklb clkb gs      gaten2 0.5 0.13 gs pdb gd
    gaten3 0.5 0.13 gd DECIDE VSS      clkln 0.5 0.13 clkl clklb VSS
    clamp 0.5 0.13 ITAIL pdi VSS       complow 0.5 0.13 COMP pdi VSS
}]

# LOGIC AND SUPPLY SWITCH PMOS (NWell VDD)
set y [g [expr {$y + 0.2}]]
set y [mosrow TP sg13_lv_pmos $y {
    pdp 1 0.13 pdb PD VDD              pd2p 1 0.13 pdi pdb VDD
    clkh 2 0.13 clkh pdi VDD           clkp 2 0.13 clkb CLK clkh
    gatep1 0.5 0.13 clklb clkb VDD     gatep2 0.5 0.13 clklb pdb VDD
    gatep3 0.5 0.13 clklb DECIDE VDD   clklp 1 0.13 clkl clklb VDD
    hp1 4 0.3 vddpre pdi VDD           hp2 4 0.3 vddpre pdi VDD
    hp3 4 0.3 vddpre pdi VDD
    hl1 4 0.3 vddlat pdi VDD           hl2 4 0.3 vddlat pdi VDD
    hl3 4 0.3 vddlat pdi VDD           hl4 4 0.3 vddlat pdi VDD
}]

# WELLS
foreach row {PP LP TP} {
    rect nwell [expr {$start($row) - 0.8}] [expr {$rail($row) - 0.65}] [expr {$end($row) - 0.2}] [expr {$chan($row) - 0.7}]
}

# SPINE POSITIONS
set right 0
foreach row $rows {set right [expr {max($right, $end($row))}]}
set i 0
set shields {}
foreach net $spines {
    set x [g [expr {$right + 0.5 + 0.6 * $i}]]
    if {$net eq "VSS" && $i < [llength $spines] - 1} {
        lappend shields $x
    } elseif {$net ne "-"} {
        set spx($net) $x
        set spy($net) {}
    }
    incr i
}
foreach {group nets} $local {
    lassign $group first last
    set centre [expr {([lindex $edges($first) 0] + [lindex $edges($last) 1]) / 2}]
    set i 0
    foreach net $nets {
        if {$net ne "-"} {
            set spx($net) [g [expr {$centre + 0.6 * ($i - ([llength $nets] - 1) / 2.0)}]]
            set spy($net) {}
        }
        incr i
    }
}

# TRACKS
# An entry a|b puts two nets on one track, which their spans must leave apart.
foreach row $rows {
    set i 0
    foreach entry $tracks($row) {
        if {$entry ne "VSS"} {
            foreach net [split $entry |] {set trk($row,$net) $i}
        }
        incr i
    }
}
foreach row $rows {
    set i 0
    foreach entry $tracks($row) {
        set y [g [expr {$chan($row) + 0.3 + 0.6 * $i}]]
        incr i
        if {$entry in {- VSS}} continue
        set spans {}
        foreach net [split $entry |] {
            set xs {}
            set paired [expr {[info exists pair($net)] && [info exists trk($row,$pair($net))]}]
            set ytop $y
            if {$paired} {
                set ytop [g [expr {max($y, $chan($row) + 0.3 + 0.6 * $trk($row,$pair($net)))}]]
            }
            foreach p $pins {
                lassign $p pnet prow px py
                if {$pnet ne $net || $prow ne $row} continue
                rect m2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] $ytop
                via via2 $px $y
                lappend xs $px
            }
            if {[info exists spx($net)]} {
                lappend xs $spx($net)
                via via3 $spx($net) $y
                lappend spy($net) $y
            }
            if {[llength $xs] < 2} {error "track $net in channel $row reaches nothing"}
            set span $xs
            if {$paired} {
                foreach p $pins {
                    lassign $p pnet prow px
                    if {$pnet eq $pair($net) && $prow eq $row} {lappend span $px}
                }
                if {[info exists spx($pair($net))]} {lappend span $spx($pair($net))}
            }
            # a track at least 0.6 um long, for the Metal3 minimum area (M3.d)
            set x1 [expr {min([tcl::mathfunc::min {*}$span] - 0.15, [tcl::mathfunc::max {*}$span] - 0.45)}]
            set x2 [expr {max([tcl::mathfunc::max {*}$span] + 0.15, $x1 + 0.6)}]
            foreach {a b} $spans {
                if {$x1 < $b + 1.0 && $x2 > $a - 1.0} {error "track $entry in channel $row: spans meet"}
            }
            lappend spans $x1 $x2
            lappend extent($row,[expr {$i - 1}]) $x1 $x2
            rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        }
    }
}

# OUTPUT INVERTER SHIELDS
# A Metal2 stripe on the row's rail stands outside the gate jog of each output inverter and reaches
# above the outn and outp tracks. Without it outn faced the latch clock inverters and outp the SR
# latch, and the 0.3 fF more from lclk to outn alone moved the offset by 1.4 mV.
foreach {row left right} {LN invn1 invn2 LP invp1 invp2} {
    set top [g [expr {$chan($row) + 0.9 + 0.6 * max($trk($row,outn), $trk($row,outp))}]]
    foreach x [list [expr {[lindex $edges($left) 0] - 1.7}] [expr {[lindex $edges($right) 1] + 1.7}]] {
        set x [g $x]
        rect m2 [expr {$x - 0.1}] [expr {$rail($row) - 0.15}] [expr {$x + 0.1}] $top
        via via1 $x $rail($row) 0.3 0
    }
}

# SHIELD TRACKS
# A VSS entry spans the paired tracks within two places of it and ties to the shield spines that
# it crosses.
set shieldy {}
foreach row $rows {
    set count [llength $tracks($row)]
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $tracks($row) $i] ne "VSS"} continue
        set xs {}
        foreach j [list [expr {$i - 2}] [expr {$i - 1}] [expr {$i + 1}] [expr {$i + 2}]] {
            set entry [lindex $tracks($row) $j]
            if {$j >= 0 && [info exists pair($entry)] && [info exists extent($row,$j)]} {
                lappend xs {*}$extent($row,$j)
            }
        }
        if {![llength $xs]} {error "shield track $i in channel $row has no pair beside it"}
        set y [g [expr {$chan($row) + 0.3 + 0.6 * $i}]]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        set tied 0
        foreach xs $shields {
            if {$xs > $x1 && $xs < $x2} {
                via via3 $xs $y
                incr tied
            }
        }
        if {!$tied} {error "shield track $i in channel $row meets no shield spine"}
        lappend shieldy $y
        rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}
foreach p $pins {
    lassign $p net row
    if {![info exists trk($row,$net)]} {error "no track for $net in channel $row"}
}

# TAP RAILS
# Substrate taps under the NMOS rows and NWell taps under the PMOS rows, each run to its spine.
foreach row [lrange $rows 1 end] {
    set net $railnet($row)
    set yr $rail($row)
    if {$row in {PP LP TP}} {
        set x1 [expr {$start($row) - 0.2}]
        lassign {nsd nsc} d c
    } else {
        set x1 [expr {$start($row) - 0.7}]
        lassign {psd psc} d c
    }
    set x2 [expr {$end($row) - 0.8}]
    rect $d [expr {$x1 - 0.07}] [expr {$yr - 0.15}] [expr {$x2 + 0.07}] [expr {$yr + 0.15}]
    rect $c $x1 [expr {$yr - 0.08}] $x2 [expr {$yr + 0.08}]
    rect m1 $x1 [expr {$yr - 0.13}] [expr {$spx($net) + 0.2}] [expr {$yr + 0.13}]
    set stacks [list $spx($net)]
    if {$net eq "VSS"} {lappend stacks {*}$shields}
    foreach xs $stacks {
        via via1 $xs $yr 0.4 0.4
        via via2 $xs $yr 0 0.4
        via via3 $xs $yr 0
    }
    lappend spy($net) $yr
}

# SPINES AND PORT LABELS
set spined [lsort -unique [lsearch -all -inline -not -exact [concat $spines {*}[dict values $local]] -]]
foreach net $spined {
    if {[llength $spy($net)] < 2 && $net ni $ports} {error "spine $net joins nothing"}
    set ends $spy($net)
    if {[info exists pair($net)]} {lappend ends {*}$spy($pair($net))}
    set y1 [tcl::mathfunc::min {*}$ends]
    set y2 [tcl::mathfunc::max {*}$ends]
    spine $net $spx($net) $y1 $y2 [expr {$net in $ports}]
}
set ends $shieldy
foreach net $spines {
    if {$net ne "-"} {lappend ends {*}$spy($net)}
}
foreach xs $shields {
    spine VSS $xs [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0
}

select top cell
gds write $B/kite_comparator.gds
quit -noprompt
