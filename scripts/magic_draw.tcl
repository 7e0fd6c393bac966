# Drawing helpers shared by the layout scripts (layout/CELL.tcl), sourced
# after `units internal`: coordinates in um in, Magic's internal 5 nm units
# out. Straight boxes and wires, contacts, vias (via1, and via2 and via3 with pads), net and port labels only; each script
# places its own devices and wires.
proc g {v} { return [expr {round($v * 200)}] }
proc um {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }
proc r {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}
# A contact (via) area of w x h centred at x, y.
proc c {type x y {w 0.4} {h 0.4}} {
    r $type [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}
# A via1 with metal1 and metal2 0.05 um past it on every side (via.5a, m2.5).
proc v1 {x y} {
    r m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    c via1 $x $y 0.3 0.3
}
# A via2 with metal2 and metal3 0.1 um past it (0.6 um pads); a via3 likewise
# with metal3 (0.6 um) and metal4 (0.7 um).
proc v2 {x y} {
    r m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    r m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    c via2 $x $y 0.4 0.4
}
proc v3 {x y} {
    r m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    r m4 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    c via3 $x $y 0.4 0.4
}
# Straight wires: horizontal at y and vertical at x, of width w.
proc hw {layer x1 x2 y {w 0.4}} { r $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vw {layer x y1 y2 {w 0.4}} { r $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
# A label of an inner net (for probes: the extracted netlist keeps its name).
proc net_label {name layer x y} {
    box values [g [expr {$x - 0.1}]] [g [expr {$y - 0.1}]] [g [expr {$x + 0.1}]] [g [expr {$y + 0.1}]]
    label $name c $layer
}
# A port: a 0.2 um label box on LAYER at x, y, port number IDX (the
# schematic's order).
proc port_label {name layer x y idx} {
    box values [g [expr {$x - 0.1}]] [g [expr {$y - 0.1}]] [g [expr {$x + 0.1}]] [g [expr {$y + 0.1}]]
    label $name c $layer
    port make $idx
}
