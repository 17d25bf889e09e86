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

# a generated finger row with its straps: every gate joined above and below (metal1, metal2),
# one metal2 bar a strip net across the row, the guard ring on the body net's bar
# strips lists the net of each strip, left to right; returns net bars as {net {y1 y2} ...}
proc fingers {name gen w l nf cx cy strips body} {
    set pitch [expr {max(96, round($l * 200) + 58)}]
    set pad [expr {[string match *pfet* $gen] ? 41 : 32}]
    device $name $gen w $w l $l nf $nf guard 1 gtc 0 gbc 0 viagl 100 viagr 100
    place $name $cx $cy
    set half [expr {$nf * $pitch / 2}]
    set guard [expr {$half + 114}]
    set hw [expr {round($w * 100)}]
    set padw [expr {max(58, round($l * 200) - 8)}]
    set x1 [expr {$cx - $half + $pitch / 2 - $padw / 2}]
    set x2 [expr {$cx + $half - $pitch / 2 + $padw / 2}]

    # gate straps
    foreach side {1 -1} {
        set ya [expr {$cy + $side * ($hw + $pad)}]
        set yb [expr {$cy + $side * ($hw + $pad + 89)}]
        set y1 [expr {min($ya, $yb)}]
        set y2 [expr {max($ya, $yb)}]
        r metal1 $x1 $y1 $x2 $y2
        r metal2 [expr {$cx - $guard - 23}] $y1 [expr {$cx + $guard + 23}] $y2
        for {set x [expr {$x1 + 10}]} {$x + 52 <= $x2 - 10} {incr x 192} {
            v via1 $x [expr {$y1 + 18}] [expr {$x + 52}] [expr {$y2 - 18}]
        }
    }

    # strip bars
    set nets [lsort -unique $strips]
    set n [llength $nets]
    set band [expr {(2 * $hw - 60) / $n}]
    set bars {}
    foreach net $nets {
        set j [lsearch $nets $net]
        set y1 [expr {$cy - $hw + 30 + $j * $band + 30}]
        set y2 [expr {$y1 + $band - 60}]
        r metal2 [expr {$cx - $guard - 60}] $y1 [expr {$cx + $guard + 60}] $y2
        lappend bars $net [list $y1 $y2]
    }
    set i 0
    foreach net $strips {
        set x [expr {$cx - $half + $i * $pitch}]
        lassign [dict get $bars $net] y1 y2
        r metal1 [expr {$x - 26}] [expr {$y1 + 10}] [expr {$x + 26}] [expr {$y2 - 10}]
        v via1 [expr {$x - 26}] [expr {$y1 + 20}] [expr {$x + 26}] [expr {$y2 - 20}]
        incr i
    }
    lassign [dict get $bars $body] y1 y2
    foreach s {-1 1} {
        set x [expr {$cx + $s * $guard}]
        r metal1 [expr {$x - 26}] [expr {$y1 + 10}] [expr {$x + 26}] [expr {$y2 - 10}]
        v via1 [expr {$x - 26}] [expr {$y1 + 20}] [expr {$x + 26}] [expr {$y2 - 20}]
    }
    lappend bars gate [list [expr {$cy + $hw + $pad}] [expr {$cy + $hw + $pad + 89}]]
    lappend bars x [list [expr {$cx - $guard - 60}] [expr {$cx + $guard + 60}]]
    return $bars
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
