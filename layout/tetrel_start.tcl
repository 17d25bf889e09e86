# tetrel_start: one row of devices between two metal3 channels, gates up and sources and drains down
# the long resistors are one array of 25 um bars joined in series, the mims sit under it
# spines on the left join a net's tracks in both channels and carry the ports to the edges

load tetrel_start -force
source layout/draw.tcl

# channels
set top_nets {NBIAS NR ST FBL VREF ST_D PBIAS RATE STB GC GM Z VSET D K}
set bottom_nets {VSS VIN VOUT PG SS_DEG NR VSET ST ST_TAIL ST_FAST ST_D RATE STB BSRC BST E GC GM Z KREF D K FB FBL}
set row_half 3024
set top_base [expr {$row_half + 300}]
set bottom_base [expr {-$row_half - 300}]

proc track {net side} {
    global top_nets bottom_nets top_base bottom_base
    if {$side eq "top"} {
        set y [expr {$top_base + [lsearch -exact $top_nets $net] * 160}]
        return [list $y [expr {$y + 80}]]
    }
    set y [expr {$bottom_base - [lsearch -exact $bottom_nets $net] * 160}]
    return [list [expr {$y - 80}] $y]
}

# a metal2 line from y to the net's track, with its via2
proc reach {net side x y} {
    global users
    lassign [track $net $side] t1 t2
    if {$side eq "top"} {
        r metal2 [expr {$x - 40}] $y [expr {$x + 40}] $t2
    } else {
        r metal2 [expr {$x - 40}] $t1 [expr {$x + 40}] $y
    }
    v via2 [expr {$x - 40}] $t1 [expr {$x + 40}] $t2
    lappend users($net,$side) $x
}

# mos: gencell, strips down to source and drain tracks, gate strap up, ring down to the body
proc mos {name gen w l nf x source drain gate body} {
    set L [expr {round($l * 200)}]
    set W [expr {round($w * 200)}]
    set pitch [expr {$L + 58}]
    if {[string match *pfet* $gen]} {
        lassign {-36 41 114} dy g1 ro
    } elseif {[string match *nvt* $gen]} {
        lassign {-31 32 134} dy g1 ro
    } else {
        lassign {-31 32 114} dy g1 ro
    }
    set half [expr {$nf * $pitch / 2 + $ro}]
    set cx [expr {$x + $half + 70}]
    device $name sky130_fd_pr__$gen w $w l $l nf $nf guard 1 topc 1 botc 0 viagl 100 viagr 100
    place $name $cx 0

    set low [expr {-$W / 2 + $dy}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$cx + ($i * 2 - $nf) * $pitch / 2}]
        v via1 [expr {$xs - 26}] $low [expr {$xs + 26}] [expr {$low + 70}]
        reach [expr {$i % 2 ? $drain : $source}] bottom $xs [expr {$low + 70}]
    }

    set pad [expr {$W / 2 + $dy + $g1}]
    set left [expr {$cx - ($nf - 1) * $pitch / 2 - $L / 2 + 4}]
    r metal1 $left $pad [expr {2 * $cx - $left}] [expr {$pad + 46}]
    v via1 [expr {$cx - 32}] $pad [expr {$cx + 32}] [expr {$pad + 52}]
    reach $gate top $cx [expr {$pad + 52}]

    set xr [expr {$cx - $half}]
    v via1 [expr {$xr - 26}] $low [expr {$xr + 26}] [expr {$low + 70}]
    reach $body bottom $xr [expr {$low + 70}]
    return [expr {$x + 2 * ($half + 70) + 300}]
}

# spine region, ports first
set top_pins {VREF NBIAS PBIAS VSET FB}
set bottom_pins {VIN VOUT PG E VSS}
set internal {NR ST FBL ST_D RATE STB GC GM Z D K}
set x 300
foreach net [concat $top_pins $bottom_pins] {
    set spine($net) [expr {$x + 200}]
    incr x 480
}
foreach net $internal {
    set spine($net) [expr {$x + 40}]
    incr x 160
}
set x [expr {$x + 400}]

# row, the hot sink at the far end from the clamp copy
set x [mos xmss nfet_01v8 5 0.5 4 $x SS_DEG PG ST VSS]
set cx [expr {$x + 470}]
device xrss sky130_fd_pr__res_high_po_2p85 w 2.85 l 3.35 guard 1 viagl 100 viagr 100
place xrss $cx 0
r metal1 [expr {$cx - 398}] 400 [expr {$cx - 281}] 700
v via1 [expr {$cx - 26}] -700 [expr {$cx + 26}] -400
reach SS_DEG bottom $cx -400
v via1 [expr {$cx - 424}] -700 [expr {$cx - 372}] -400
reach VSS bottom [expr {$cx - 398}] -400
set x [expr {$cx + 470 + 300}]

set x [mos xsx nfet_01v8 1 0.5 1 $x VSS ST NR VSS]
set x [mos xrv nfet_01v8 2 1 1 $x VSS VSET NR VSS]
set x [mos xrd nfet_01v8 4 2 2 $x VSS NR NBIAS VSS]
set x [mos xst nfet_01v8 1 4 1 $x VSS ST_TAIL NBIAS VSS]
set x [mos xsf nfet_01v8 5 2 2 $x VSS ST_FAST NBIAS VSS]
set x [mos xsg nfet_01v8 1 0.5 1 $x ST_FAST ST_TAIL ST VSS]
set x [mos xsa nfet_01v8_lvt 1 1 4 $x ST_TAIL ST FBL VSS]
set x [mos xsb nfet_01v8_lvt 1 1 1 $x ST_TAIL ST_D VREF VSS]
set x [mos xsl pfet_01v8 2 1 1 $x VIN ST_D ST_D VIN]
set x [mos xsm pfet_01v8 2 1 1 $x VIN ST ST_D VIN]
set x [mos xsr nfet_01v8 1 2 1 $x VSS ST RATE VSS]
set x [mos xrn nfet_01v8 2 1 1 $x VSS RATE RATE VSS]
set x [mos xrq pfet_01v8 1 4 1 $x VIN RATE PBIAS VIN]
set x [mos xip pfet_01v8 1 4 1 $x VIN STB ST VIN]
set x [mos xin nfet_01v8 2 0.5 1 $x VSS STB ST VSS]
set x [mos xbs pfet_01v8 10 2 4 $x VIN BSRC PBIAS VIN]
set x [mos xbw pfet_01v8 4 0.5 1 $x BSRC BST STB VIN]
set x [mos xbn nfet_03v3_nvt 5 0.9 2 $x E BST GC VSS]
set x [mos xgs pfet_01v8 4 2 1 $x VIN GC PBIAS VIN]
set x [mos xg1 nfet_03v3_nvt 2 0.9 1 $x GM GC GC VSS]
set x [mos xg2 nfet_03v3_nvt 2 0.9 1 $x Z GM GM VSS]
set x [mos xzs nfet_01v8 4 2 1 $x VSS Z NBIAS VSS]
set x [mos xkr pfet_01v8 4 2 1 $x VIN KREF PBIAS VIN]
set x [mos xkw pfet_01v8 1 0.5 1 $x KREF K STB VIN]
set x [mos xkd nfet_01v8 2 2 1 $x VSS D D VSS]
set x [mos xkm nfet_01v8 2 2 1 $x VSS K D VSS]
set x [mos xkn nfet_01v8 2 2 1 $x VSS K K VSS]
set x [mos xko nfet_01v8 10 2 4 $x VSS E K VSS]
set x [mos xrc pfet_01v8_lvt 4 1 1 $x VOUT Z Z VOUT]
set x [mos xkc pfet_01v8_lvt 4 1 1 $x VOUT D VSET VOUT]

# long resistors, xru on bars 0 to 23 and xrl on bars 24 to 43
set xa [expr {$x + 3800}]
device rlong sky130_fd_pr__res_high_po_0p35 w 0.35 l 25 nx 44 guard 1 viagl 100 viagr 100
place rlong $xa 0
proc bar {i} { global xa; expr {$xa + round(($i - 21.5) * 166)} }
foreach {first last} {0 23 24 43} {
    for {set i $first} {$i < $last} {incr i} {
        set y [expr {($i - $first) % 2 ? -2800 : 2600}]
        r metal1 [expr {[bar $i] - 25}] $y [expr {[bar [expr {$i + 1}]] + 25}] [expr {$y + 200}]
    }
}
foreach {i net} {0 VIN 23 NR 24 FB 43 FBL} {
    v via1 [expr {[bar $i] - 26}] -2880 [expr {[bar $i] + 26}] -2520
    reach $net bottom [bar $i] -2520
}
set xg [expr {$xa - 3717}]
v via1 [expr {$xg - 26}] -2880 [expr {$xg + 26}] -2520
reach VSS bottom $xg -2520
set right [expr {$xa + 3717 + 300}]

# mims under the resistors, both plates up through metal4 tabs to landings clear of the capm
set channel_low [expr {[lindex [track [lindex $bottom_nets end] bottom] 0] - 500}]
proc mim {name size cx top_net xt} {
    global channel_low
    set half [expr {round($size * 100) + 40}]
    set cy [expr {$channel_low - 400 - $half}]
    device $name sky130_fd_pr__cap_mim_m3_1 w $size l $size
    place $name $cx $cy
    set edge [expr {$cy + $half}]

    # the landing keeps 1.34 um from the capm
    r metal4 [expr {$xt - 100}] [expr {$edge - 200}] [expr {$xt + 100}] [expr {$edge + 520}]
    r metal3 [expr {$xt - 100}] [expr {$edge + 320}] [expr {$xt + 100}] [expr {$edge + 520}]
    v via3 [expr {$xt - 70}] [expr {$edge + 350}] [expr {$xt + 70}] [expr {$edge + 490}]
    v via2 [expr {$xt - 40}] [expr {$edge + 380}] [expr {$xt + 40}] [expr {$edge + 460}]
    reach $top_net bottom $xt [expr {$edge + 380}]

    # the bottom plate only through the generator's metal4 strip: metal3 near the capm is refused
    set xb [expr {$cx + round($size * 100) + 134}]
    r metal4 [expr {$xb - 70}] [expr {$edge - 100}] [expr {$xb + 70}] [expr {$edge + 520}]
    r metal3 [expr {$xb - 100}] [expr {$edge + 320}] [expr {$xb + 100}] [expr {$edge + 520}]
    v via3 [expr {$xb - 70}] [expr {$edge + 350}] [expr {$xb + 70}] [expr {$edge + 490}]
    v via2 [expr {$xb - 40}] [expr {$edge + 380}] [expr {$xb + 40}] [expr {$edge + 460}]
    reach VOUT bottom $xb [expr {$edge + 380}]
    return [expr {$cy - $half}]
}
set xcr [bar 12]
set low1 [mim xcr 22 $xcr RATE [bar 8]]
set xcl [expr {[bar 43] + 250 - 1134}]
mim xcl 10 $xcl FBL $xcl
set right [expr {max($right, $xcl + 1186 + 300)}]

# tracks
foreach side {top bottom} {
    foreach net [set ${side}_nets] {
        set xs $users($net,$side)
        if {[info exists spine($net)]} { lappend xs $spine($net) }
        lassign [track $net $side] t1 t2
        r metal3 [expr {[tcl::mathfunc::min {*}$xs] - 60}] $t1 [expr {[tcl::mathfunc::max {*}$xs] + 60}] $t2
    }
}

# spines and pins
set top_edge [expr {[lindex [track [lindex $top_nets end] top] 1] + 800}]
set bottom_edge [expr {$low1 - 800}]
foreach net [array names spine] {
    set x $spine($net)
    set ys {}
    foreach side {top bottom} {
        if {[lsearch -exact [set ${side}_nets] $net] >= 0} {
            lassign [track $net $side] t1 t2
            v via2 [expr {$x - 40}] $t1 [expr {$x + 40}] $t2
            lappend ys $t1 $t2
        }
    }
    if {[lsearch -exact $top_pins $net] >= 0} {
        lappend ys [expr {$top_edge - 200}]
        v via2 [expr {$x - 40}] [expr {$top_edge - 240}] [expr {$x + 40}] [expr {$top_edge - 160}]
        pin $net metal3 [expr {$x - 200}] [expr {$top_edge - 400}] [expr {$x + 200}] $top_edge
    }
    if {[lsearch -exact $bottom_pins $net] >= 0} {
        lappend ys [expr {$bottom_edge + 200}]
        v via2 [expr {$x - 40}] [expr {$bottom_edge + 160}] [expr {$x + 40}] [expr {$bottom_edge + 240}]
        pin $net metal3 [expr {$x - 200}] $bottom_edge [expr {$x + 200}] [expr {$bottom_edge + 400}]
    }
    r metal2 [expr {$x - 40}] [tcl::mathfunc::min {*}$ys] [expr {$x + 40}] [tcl::mathfunc::max {*}$ys]
}

finish tetrel_start
quit -noprompt
