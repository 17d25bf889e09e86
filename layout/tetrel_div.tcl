# tetrel_div: four 30 kOhm units, top and bottom strings interleaved (t1 b1 t2 b2) between two dummies
# one generator array of six bars in a grounded guard ring; heads joined in metal1 and metal2

load tetrel_div -force
source layout/draw.tcl

device rdiv sky130_fd_pr__res_high_po_0p69 w 0.69 l 63 nx 6 guard 1 viagl 100 viagr 100
place rdiv 0 0

# bar centres, heads at y from 6289 to 6710 (and mirrored)
proc bar {i} { expr {($i * 234) - 585} }
proc head {i side} {
    set x [bar $i]
    if {$side > 0} { return [list [expr {$x - 59}] 6289 [expr {$x + 59}] 6710] }
    return [list [expr {$x - 59}] -6710 [expr {$x + 59}] -6289]
}

# dummies: both heads to the guard ring
foreach side {1 -1} {
    set y1 [expr {$side > 0 ? 6400 : -6600}]
    r metal1 -790 $y1 [expr {[bar 0] - 59}] [expr {$y1 + 200}]
    r metal1 [expr {[bar 5] + 59}] $y1 790 [expr {$y1 + 200}]
}

# top heads: t1 to sns, t2 and b1 to fb, b2 to the right dummy (vss)
r metal1 [expr {[bar 2] + 59}] 6400 [expr {[bar 3] - 59}] 6600
r metal1 [expr {[bar 4] + 59}] 6400 [expr {[bar 5] - 59}] 6600

# bottom heads: t1 and t2 join at t1 (metal2, low), b1 and b2 at b1 (metal2, high)
r metal2 [expr {[bar 1] - 59}] -6690 [expr {[bar 3] + 59}] -6570
v via1 [expr {[bar 1] - 30}] -6680 [expr {[bar 1] + 30}] -6580
v via1 [expr {[bar 3] - 30}] -6680 [expr {[bar 3] + 30}] -6580
r metal2 [expr {[bar 2] - 59}] -6430 [expr {[bar 4] + 59}] -6310
v via1 [expr {[bar 2] - 30}] -6420 [expr {[bar 2] + 30}] -6320
v via1 [expr {[bar 4] - 30}] -6420 [expr {[bar 4] + 30}] -6320

# ports up in metal2, spread out in metal3
foreach {name i x2 y2} {SNS 1 -1000 7000 FB 2 -117 7600 VSS 4 900 7000} {
    set x [bar $i]
    v via1 [expr {$x - 30}] 6420 [expr {$x + 30}] 6580
    r metal2 [expr {$x - 50}] 6410 [expr {$x + 50}] 7000
    stack $x 6920 2 3
    r metal3 [expr {min($x, $x2) - 80}] 6840 [expr {max($x, $x2) + 80}] 7000
    r metal3 [expr {$x2 - 80}] 6840 [expr {$x2 + 80}] $y2
    pin $name metal3 [expr {$x2 - 200}] $y2 [expr {$x2 + 200}] [expr {$y2 + 400}]
}

finish tetrel_div
quit -noprompt
