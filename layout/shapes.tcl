proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# A contact or via of its minimum size centred on x y
proc cut {layer x y} {
    set half [dict get {mvndc 0.085 mvpdc 0.085 mvnsc 0.085 mvpsc 0.085 pc 0.085 mcon 0.085 v1 0.13 v2 0.14 v3 0.16} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    label $name c $layer
}
