# tetrel_fvf: mc and its sink below, the drive row above, the fold row at the bottom, resistors and c_sh to the east
# every net runs on a metal4 track in the channel between the rows; metal3 stubs drop onto the device bars

load tetrel_fvf -force
source layout/draw.tcl

# small via pads for 0.45 um metal3 stubs
proc pad2 {x y} {
    r metal2 [expr {$x - 45}] [expr {$y - 45}] [expr {$x + 45}] [expr {$y + 45}]
    v via2 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
    r metal3 [expr {$x - 45}] [expr {$y - 45}] [expr {$x + 45}] [expr {$y + 45}]
}
proc pad3 {x y} {
    r metal3 [expr {$x - 45}] [expr {$y - 45}] [expr {$x + 45}] [expr {$y + 45}]
    v via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    r metal4 [expr {$x - 45}] [expr {$y - 45}] [expr {$x + 45}] [expr {$y + 45}]
}
proc stub {x y1 y2} {
    r metal3 [expr {$x - 45}] [expr {min($y1, $y2)}] [expr {$x + 45}] [expr {max($y1, $y2)}]
}
proc mid {range} { expr {([lindex $range 0] + [lindex $range 1]) / 2} }

# channel tracks
set track [dict create VSS 1400 A 1600 NBIAS 1800 PG 2000 M 2200 VIN 2400 A_SHIFT 2600 D -1600]
set pintop 6600

# mc and its sink
set mc [fingers mc sky130_fd_pr__pfet_01v8_lvt 10 1 12 0 0 {VOUT A VOUT A VOUT A VOUT A VOUT A VOUT A VOUT} VOUT]
set mib [fingers mib sky130_fd_pr__nfet_01v8 10 2 8 4300 0 {VSS A VSS A VSS A VSS A VSS} VSS]

# drive row
set msh [fingers msh sky130_fd_pr__pfet_01v8 4 2 1 -2500 4600 {VIN A_SHIFT} VIN]
set m5 [fingers m5 sky130_fd_pr__pfet_01v8_lvt 10 0.5 4 -800 4600 {SM5 M SM5 M SM5} SM5]
set mir [fingers mir sky130_fd_pr__nfet_01v8 9 0.35 10 1000 4600 {VSS PG VSS PG VSS M VSS PG VSS PG VSS} VSS]
set mbl [fingers mbl sky130_fd_pr__nfet_01v8 2 2 1 2600 4600 {M VSS} VSS]

# floor, too narrow for bars
device mfl sky130_fd_pr__nfet_01v8 w 1 l 8 nf 1 guard 1 gtc 0 gbc 0 viagl 100 viagr 100
place mfl 4300 4600
r metal1 5152 4560 5220 4640
foreach x {3471 5129} {
    r metal1 [expr {$x - 26}] 4510 [expr {$x + 26}] 4690
    v via1 [expr {$x - 26}] 4530 [expr {$x + 26}] 4670
    r metal2 [expr {$x - 40}] 4510 [expr {$x + 40}] 4690
}
r metal1 4460 4732 4540 4960
v via1 4474 4860 4526 4940
r metal2 4455 4850 4545 4950

# fold row
set fold -3400
set mlf [fingers mlf sky130_fd_pr__pfet_01v8 16 2 10 -446 $fold [concat [lrepeat 5 VIN SF] VIN] VIN]
set mnd [fingers mnd sky130_fd_pr__nfet_01v8 8 0.5 8 7360 $fold {VSS D VSS M VSS M VSS D VSS} VSS]

# fold pass units
# draw their straps here, not with fingers: fingers ties the guard to a strip bar, and no strip is on vin.
# at this length the gate contacts alternate ends, so pg drops through both straps
set rf 5900
device mrf sky130_fd_pr__pfet_01v8 w 10 l 0.15 nf 2 guard 1 gtc 0 gbc 0 viagl 100 viagr 100
place mrf $rf $fold
foreach y1 [list [expr {$fold + 1041}] [expr {$fold - 1130}]] {
    set y2 [expr {$y1 + 89}]
    r metal1 [expr {$rf - 77}] $y1 [expr {$rf + 77}] $y2
    r metal2 [expr {$rf - 233}] $y1 [expr {$rf + 233}] $y2
    v via1 [expr {$rf - 67}] [expr {$y1 + 18}] [expr {$rf - 15}] [expr {$y2 - 18}]
}

# bars, sf and vin run on from mlf
set east [lindex [dict get $mlf x] 1]
foreach {net x1 y1 y2 offsets} [list \
        SF $east -940 -354 {-96 96} \
        D [expr {$rf - 270}] -294 292 0 \
        VIN $east 352 938 {-210 210}] {
    r metal2 $x1 [expr {$fold + $y1}] [expr {$rf + 270}] [expr {$fold + $y2}]
    foreach dx $offsets {
        set x [expr {$rf + $dx}]
        r metal1 [expr {$x - 26}] [expr {$fold + $y1 + 10}] [expr {$x + 26}] [expr {$fold + $y2 - 10}]
        v via1 [expr {$x - 26}] [expr {$fold + $y1 + 20}] [expr {$x + 26}] [expr {$fold + $y2 - 20}]
    }
}

# stubs up to the pins
foreach {name x from} [list \
        PBIAS -2800 [mid [dict get $mlf gate]] \
        A_SHIFT -2540 [dict get $track A_SHIFT] \
        VIN -2280 [mid [dict get $mlf VIN]] \
        VOUT -1100 [mid [dict get $mc VOUT]] \
        SM5 -860 [mid [dict get $m5 SM5]] \
        GM5 -380 [mid [dict get $m5 gate]] \
        A -140 [mid [dict get $mc A]] \
        VSET 520 [mid [dict get $mc gate]] \
        PG 1240 [dict get $track PG] \
        NBIAS 4200 [mid [dict get $mib gate]] \
        VSS 5400 [mid [dict get $mib VSS]]] {
    stub $x $from $pintop
    if {$from < 1300 || $from > 3000} { pad2 $x $from }
    if {[dict exists $track $name]} { pad3 $x [dict get $track $name] }
    pin $name metal3 [expr {$x - 45}] [expr {$pintop - 400}] [expr {$x + 45}] $pintop
}
pad2 -2800 [mid [dict get $msh gate]]
pad2 -2540 [mid [dict get $msh A_SHIFT]]
pad2 -2280 [mid [dict get $msh VIN]]
pad2 1240 [mid [dict get $mir PG]]

# stubs to the tracks
foreach {net x from} [list \
        A -1400 [mid [dict get $mc A]] \
        A 3400 [mid [dict get $mib A]] \
        M -620 [mid [dict get $m5 M]] \
        M 760 [mid [dict get $mir gate]] \
        VSS 1000 [mid [dict get $mir VSS]] \
        M 2360 [mid [dict get $mbl M]] \
        NBIAS 2600 [mid [dict get $mbl gate]] \
        VSS 2840 [mid [dict get $mbl VSS]] \
        PG 3471 4600 \
        NBIAS 4500 4900 \
        VSS 5129 4600 \
        PG $rf [expr {$fold - 1085}] \
        D [expr {$rf + 180}] $fold \
        M 6600 [mid [dict get $mnd M]] \
        VSS 6765 [mid [dict get $mnd VSS]] \
        D 7000 [mid [dict get $mnd D]]] {
    set y [dict get $track $net]
    stub $x $from $y
    pad2 $x $from
    pad3 $x $y
}
pad2 760 [mid [dict get $mir M]]
pad2 760 [expr {9200 - [mid [dict get $mir gate]]}]
pad2 2600 [expr {9200 - [mid [dict get $mbl gate]]}]
pad2 $rf [expr {$fold + 1085}]
pad2 7000 [mid [dict get $mnd gate]]

# level-shift resistor, ten bars in series from a_shift to a
device rsh sky130_fd_pr__res_high_po_0p69 w 0.69 l 23 nx 10 guard 1 viagl 100 viagr 100
place rsh 8000 2300
# pass-gate resistor, eight bars in series from vin to pg
device rpg sky130_fd_pr__res_high_po_0p69 w 0.69 l 18.5 nx 8 guard 1 viagl 100 viagr 100
place rpg 11000 2300
foreach {cx nx l} {8000 10 23 11000 8 18.5} {
    set inner [expr {round($l * 100) - 11}]
    set outer [expr {round($l * 100) + 410}]
    for {set i 0} {$i < $nx - 1} {incr i} {
        set side [expr {$i % 2 == 0 ? 1 : -1}]
        set xa [expr {$cx + round(($i - ($nx - 1) / 2.0) * 234)}]
        set y1 [expr {2300 + $side * $inner}]
        set y2 [expr {2300 + $side * $outer}]
        r metal1 [expr {$xa + 59}] [expr {min($y1, $y2) + 100}] [expr {$xa + 175}] [expr {max($y1, $y2) - 100}]
    }
}
foreach {net x head} {A_SHIFT 6947 2710 A 9053 2710 VIN 10181 2260 PG 11819 2260} {
    set y [expr {2300 - $head + 200}]
    r metal1 [expr {$x - 40}] [expr {$y - 60}] [expr {$x + 40}] [expr {$y + 60}]
    v via1 [expr {$x - 26}] [expr {$y - 40}] [expr {$x + 26}] [expr {$y + 40}]
    r metal2 [expr {$x - 45}] [expr {$y - 60}] [expr {$x + 45}] [expr {$y + 60}]
    pad2 $x $y
    stub $x $y [dict get $track $net]
    pad3 $x [dict get $track $net]
}
foreach x {6765 9999} {
    strip $x 1000
    pad2 $x 1000
    stub $x 1000 [dict get $track VSS]
    pad3 $x [dict get $track VSS]
}

# c_sh, top plate a_shift on the track, bottom plate a through a via beside it
device csh sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny 2 bconnect 0
place csh 16000 2300
r metal3 12300 -3900 19186 8500
pad3 12500 [dict get $track A]

# tracks
foreach {net x1 x2} {VSS 1000 9999 A -1400 12500 NBIAS 2600 4500 PG 1240 11819 M -620 6600 VIN -2280 10181 A_SHIFT -2540 13200 D 6080 7000} {
    set y [dict get $track $net]
    r metal4 [expr {$x1 - 45}] [expr {$y - 40}] [expr {$x2 + 45}] [expr {$y + 40}]
}

finish tetrel_fvf
quit -noprompt
