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
