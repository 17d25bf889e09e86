# tetrel_pass: pass array of 50 pfet units of 10/0.15 and the two replica units
# three rows of fingers; the replica pair shares one drain strip at the centre of the middle row
# gates strapped above and below every row, vin and vout in metal2 bars, metal3 buses join the rows
# vout leaves from the centre bus

load tetrel_pass -force
source layout/draw.tcl

set pitch 96
set rowpitch 2500
set rows {{a 18 0 s} {b 16 -2500 d} {c 18 -5000 s}}

foreach row $rows {
    lassign $row tag nf cy first
    set name p$tag
    device $name sky130_fd_pr__pfet_01v8 w 10 l 0.15 nf $nf guard 1 gtc 0 gbc 0 viagl 100 viagr 100
    place $name 0 $cy
    set half [expr {$nf * $pitch / 2}]
    set guard [expr {$half + 91}]

    # gate straps, metal1 over the pads and metal2 above
    foreach side {1 -1} {
        set y1 [expr {$cy + $side * 1041}]
        set y2 [expr {$cy + $side * 1130}]
        if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
        r metal1 [expr {-$half + 19}] $y1 [expr {$half - 19}] $y2
        r metal2 [expr {-$guard - 46}] $y1 [expr {$guard + 46}] $y2
        for {set x [expr {-$half + 60}]} {$x < $half - 60} {incr x 192} {
            v via1 $x [expr {$y1 + 18}] [expr {$x + 52}] [expr {$y2 - 18}]
        }
    }

    # vin bar above the row centre, vout bar below
    r metal2 [expr {-$guard - 60}] [expr {$cy + 200}] [expr {$guard + 60}] [expr {$cy + 800}]
    r metal2 [expr {-$guard - 60}] [expr {$cy - 800}] [expr {$guard + 60}] [expr {$cy - 200}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$i * $pitch - $half}]
        set source [expr {($i % 2 == 0) == ($first eq "s")}]
        if {$tag eq "b" && $i == $nf / 2} {
            # replica drain: the strip runs up into the gate strap
            r metal1 [expr {$x - 23}] [expr {$cy + 990}] [expr {$x + 23}] [expr {$cy + 1050}]
            continue
        }
        set y [expr {$source ? $cy + 250 : $cy - 750}]
        r metal1 [expr {$x - 26}] [expr {$y - 20}] [expr {$x + 26}] [expr {$y + 520}]
        v via1 [expr {$x - 26}] $y [expr {$x + 26}] [expr {$y + 500}]
    }
    # guard bars to the vin bar
    foreach s {-1 1} {
        set x [expr {$s * ($guard + 23)}]
        r metal1 [expr {$x - 26}] [expr {$cy + 230}] [expr {$x + 26}] [expr {$cy + 770}]
        v via1 [expr {$x - 26}] [expr {$cy + 250}] [expr {$x + 26}] [expr {$cy + 750}]
    }
}

# one well over the three rows
r nwell -1200 -6400 1200 1400

# metal3 buses: vin left, vout centre, pg right
set top 1130
set bottom -6130
r metal3 -960 $bottom -300 $top
r metal3 -220 $bottom 220 $top
r metal3 300 $bottom 960 $top
foreach row $rows {
    lassign $row tag nf cy first
    v via2 -940 [expr {$cy + 260}] -320 [expr {$cy + 740}]
    v via2 -200 [expr {$cy - 740}] 200 [expr {$cy - 260}]
    foreach side {1 -1} {
        set y1 [expr {$cy + $side * 1045}]
        set y2 [expr {$cy + $side * 1126}]
        if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
        v via2 320 $y1 940 $y2
    }
}

pin VIN metal3 -960 [expr {$top - 200}] -300 $top
pin VOUT metal3 -220 -2700 220 -2300
pin PG metal3 300 [expr {$top - 200}] 960 $top

finish tetrel_pass
quit -noprompt
