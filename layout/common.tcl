proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc place {device name cx cy args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [expr {$cx - $width / 2.0}] [expr {$cy - $height / 2.0}]
    select clear
    return [list $width $height]
}

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    select area label
    port make
    select clear
}
