# drawing helpers for the layout scripts, in magic internal units (5 nm)
# a script sources this file, then places the kit's generators and draws its own wires with these

units internal
snap internal
box 0 0 0 0

proc r {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# a via with its metals, cut arrays come from the contact type
proc v {type x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $type
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
    port make
}

proc device {name gen args} {
    set inst [magic::gencell sky130::$gen $name {*}$args]
    return $name
}

proc place {name x y} {
    # centre of the instance at x y
    select cell $name
    set b [box values]
    set dx [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2}]
    move e $dx
    move n $dy
    select clear
}

proc finish {cell} {
    select top cell
    expand
    file mkdir build/layout
    gds write build/layout/$cell.gds
}
