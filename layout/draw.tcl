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

# via stack at a point, from metal n to metal m
proc stack {x y from to} {
    set layers {metal1 metal2 metal3 metal4}
    set vias {via1 via2 via3}
    for {set i $from} {$i < $to} {incr i} {
        r [lindex $layers [expr {$i - 1}]] [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]
        v [lindex $vias [expr {$i - 1}]] [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    }
    r [lindex $layers [expr {$to - 1}]] [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]
}

# via1 on a 0.23 um source or drain stripe
proc strip {x y} {
    r metal1 [expr {$x - 26}] [expr {$y - 150}] [expr {$x + 26}] [expr {$y + 150}]
    v via1 [expr {$x - 26}] [expr {$y - 120}] [expr {$x + 26}] [expr {$y + 120}]
    r metal2 [expr {$x - 40}] [expr {$y - 150}] [expr {$x + 40}] [expr {$y + 150}]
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
