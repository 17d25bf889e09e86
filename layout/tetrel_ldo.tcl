# tetrel_ldo: the eight drawn leaves around one bus channel
# every net has a metal5 line in the channel; metal4 verticals drop from each leaf pin onto it
# leaves below the channel face it with their pins up, leaves above with their pins down

gds readonly true
foreach leaf {tetrel_ea tetrel_gbuf tetrel_fvf tetrel_pass tetrel_div tetrel_bias tetrel_comp tetrel_start} {
    gds read build/layout/$leaf.gds
}
load tetrel_ldo -force
source layout/draw.tcl

proc um {value} { expr {round($value * 200)} }

# leaf origins (um)
set origin [dict create \
    tetrel_ea {0 -103} tetrel_gbuf {200 -17} tetrel_fvf {240 -46} tetrel_pass {350 -12} tetrel_div {375 -42} \
    tetrel_bias {0 54} tetrel_comp {-300 203} tetrel_start {440 102}]
dict for {leaf xy} $origin {
    lassign $xy x y
    box [um $x] [um $y] [um $x] [um $y]
    getcell $leaf child 0 0
}

# leaf pins: net, leaf, centre (um, leaf coordinates), width and height (um)
set pins {
    E tetrel_ea 102.5 100 2 2    VREF tetrel_ea 105.5 100 2 2    FB tetrel_ea 108.5 100 2 2
    PBIAS tetrel_ea 111.5 100 2 2    NBIAS tetrel_ea 114.5 100 2 2    VIN tetrel_ea 117.5 100 2 2
    VSS tetrel_ea 120.5 -100 2 2
    VIN tetrel_gbuf -8.1 12.5 2 2    E tetrel_gbuf -4 12.5 2 2    VSET tetrel_gbuf 0 12.5 2 2
    NBIAS tetrel_gbuf 4 12.5 2 2    VSS tetrel_gbuf 7.5 12.5 2 2
    PBIAS tetrel_fvf -14 32 0.45 2    A_SHIFT tetrel_fvf -12.7 32 0.45 2    VIN tetrel_fvf -11.4 32 0.45 2
    VOUT tetrel_fvf -5.5 32 0.45 2    A_SHIFT tetrel_fvf -1.9 32 0.45 2
    A tetrel_fvf -0.7 32 0.45 2    VSET tetrel_fvf 2.6 32 0.45 2    PG tetrel_fvf 6.2 32 0.45 2
    NBIAS tetrel_fvf 21 32 0.45 2    VSS tetrel_fvf 27 32 0.45 2
    VIN tetrel_pass -3.15 5.15 3.3 1    VOUT tetrel_pass 0 -12.5 2.2 2    PG tetrel_pass 3.15 5.15 3.3 1
    SNS tetrel_div -5 36 2 2    FB tetrel_div -0.585 39 2 2    VSS tetrel_div 4.5 36 2 2
    VSS tetrel_bias 3 -2.5 2 2    NBIAS tetrel_bias 11.77 -2.35 3 2.3    PBIAS tetrel_bias 37.27 -2.35 3 2.3
    VIN tetrel_bias 48.5 -2.5 2 2
    A tetrel_comp -142.5 -102 4 4    VSS tetrel_comp -135 -102 4 4    PG tetrel_comp 101 -150 4 4
    VOUT tetrel_comp 184.5 -45.8 2 2
    VREF tetrel_start -18.655 83.82 0.8 2    NBIAS tetrel_start -16.255 83.82 0.8 2
    PBIAS tetrel_start -13.855 83.82 0.8 2    VSET tetrel_start -11.455 83.82 0.8 2    FB tetrel_start -9.055 83.82 0.8 2
    VIN tetrel_start -17.455 -50.82 0.8 2    VOUT tetrel_start -15.055 -50.82 0.8 2    PG tetrel_start -12.655 -50.82 0.8 2
    E tetrel_start -10.255 -50.82 0.8 2    VSS tetrel_start -7.855 -50.82 0.8 2
}

# channel lines, 1.6 um metal5 at a 3.4 um pitch
set nets {VSS VIN VOUT PG A A_SHIFT VSET E FB VREF SNS NBIAS PBIAS}
set line [dict create]
set k 0
foreach net $nets {
    dict set line $net [expr {4 + 3.4 * $k}]
    dict set span $net [list 700 -700]
    incr k
}

# wide verticals for the supply and output of the pass array
set wide [dict create tetrel_pass,VIN 3 tetrel_pass,VOUT 2]

foreach {net leaf px py w h} $pins {
    lassign [dict get $origin $leaf] ox oy
    set x [expr {$ox + $px}]
    set y [expr {$oy + $py}]
    set ly [dict get $line $net]

    # via3 over the pin, metal4 down or up to the line, via4 there
    set x1 [um [expr {$x - $w / 2.0}]]
    set x2 [um [expr {$x + $w / 2.0}]]
    set y1 [um [expr {$y - $h / 2.0}]]
    set y2 [um [expr {$y + $h / 2.0}]]
    v via3 [expr {$x1 + 10}] [expr {$y1 + 10}] [expr {$x2 - 10}] [expr {$y2 - 10}]
    r metal4 $x1 $y1 $x2 $y2
    set half [expr {[dict exists $wide $leaf,$net] ? [dict get $wide $leaf,$net] / 2.0 : 0.2}]
    set cx [um $x]
    set hw [um $half]
    r metal4 [expr {$cx - $hw}] [expr {min($y1, [um $ly])}] [expr {$cx + $hw}] [expr {max($y2, [um $ly])}]
    set vw [expr {max($hw, 118)}]
    r metal4 [expr {$cx - $vw}] [expr {[um $ly] - 120}] [expr {$cx + $vw}] [expr {[um $ly] + 120}]
    v via4 [expr {$cx - $vw}] [expr {[um $ly] - 118}] [expr {$cx + $vw}] [expr {[um $ly] + 118}]
    lassign [dict get $span $net] lo hi
    dict set span $net [list [expr {min($lo, $x - 1)}] [expr {max($hi, $x + 1)}]]
}

# sm5 joins vout beside it, one via4 on the line for both
lassign [dict get $origin tetrel_fvf] ox oy
v via3 [um [expr {$ox - 4.5}]] [um [expr {$oy + 31.05}]] [um [expr {$ox - 4.1}]] [um [expr {$oy + 32.95}]]
r metal4 [um [expr {$ox - 5.6}]] [um [expr {$oy + 31}]] [um [expr {$ox - 4.05}]] [um [expr {$oy + 33}]]

# top-level ports at the east end of their lines
foreach net {VIN VOUT SNS VREF VSS} {
    lassign [dict get $span $net] lo hi
    dict set span $net [list $lo 700]
}
foreach net $nets {
    lassign [dict get $span $net] lo hi
    set ly [dict get $line $net]
    r metal5 [um $lo] [um [expr {$ly - 0.8}]] [um $hi] [um [expr {$ly + 0.8}]]
}
foreach net {VIN VOUT SNS VREF VSS} {
    set ly [dict get $line $net]
    pin $net metal5 [um 696] [um [expr {$ly - 0.8}]] [um 700] [um [expr {$ly + 0.8}]]
}

finish tetrel_ldo
quit -noprompt
