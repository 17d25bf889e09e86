# tetrel_start: two rows of devices around a shared middle channel, mims and the lead resistor above,
# the bias detector resistor below, port spines on the west side
# the comparator's output and every other high-impedance net stays in one short stretch of a channel

load tetrel_start -force
source layout/draw.tcl

# channels, nearest the rows first
# names with a suffix are a second track of the same net, for one row only
set channel(low) {NR ST_TAIL ST_FAST SS_DEG PG STB K D E PBIAS VOUT VIN VSS}
set channel(mid) {NBIAS VSET KREF K D VSS:a VIN:a ST ST_TAIL ST_FAST STB PBIAS VSS:b VIN:b RATE ST_D GC GM Z VOUT}
set channel(high) {RATE FBL NBIAS PBIAS VREF ST_D GC GM Z BSRC BST E VIN VOUT FB VSS}

set row_half 1250
set gap 250
set row(a) 0
set base(low) [expr {-$row_half - $gap}]
set base(mid) [expr {$row_half + $gap}]
set row(b) [expr {$base(mid) + [llength $channel(mid)] * 160 - 80 + $gap + $row_half}]
set base(high) [expr {$row(b) + $row_half + $gap}]
set high_top [expr {$base(high) + [llength $channel(high)] * 160 - 80}]
set low_bottom [expr {$base(low) - [llength $channel(low)] * 160 + 80}]

proc track {ch key} {
    global channel base
    set i [lsearch -exact $channel($ch) $key]
    if {$i < 0} { error "no track $key in $ch" }
    if {$ch eq "low"} {
        set y [expr {$base(low) - $i * 160}]
        return [list [expr {$y - 80}] $y]
    }
    set y [expr {$base($ch) + $i * 160}]
    return [list $y [expr {$y + 80}]]
}

# the track a row uses for a net
proc lane {ch net rowname} {
    global channel
    if {[lsearch -exact $channel($ch) $net:$rowname] >= 0} { return $net:$rowname }
    return $net
}

# metal2 from y to the net's track, with its via2
proc vert {ch key x y} {
    global users verticals
    lassign [track $ch $key] t1 t2
    set y1 [expr {min($y, $t1)}]
    set y2 [expr {max($y, $t2)}]
    r metal2 [expr {$x - 40}] $y1 [expr {$x + 40}] $y2
    v via2 [expr {$x - 40}] $t1 [expr {$x + 40}] $t2
    lappend users($ch,$key) $x
    lappend verticals [list [lindex [split $key :] 0] $x $y1 $y2]
}

# a net carried across a row between its two channels
proc cross {net x ch1 ch2} {
    lassign [track $ch1 $net] a1 a2
    vert $ch2 $net $x $a1
    v via2 [expr {$x - 40}] $a1 [expr {$x + 40}] $a2
    global users
    lappend users($ch1,$net) $x
}

# mos in a row: strips to the channel on the strip side, gate strap to the other side
# side 1 has the strips below, side -1 is the device turned upside down
proc mos {name gen w l nf side source drain gate body {joins {}}} {
    global x row rowname
    set cy $row($rowname)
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
    if {$side < 0} {
        select cell $name
        upsidedown
        select clear
    }
    place $name $cx $cy
    if {$rowname eq "a"} {
        lassign {low mid} below above
    } else {
        lassign {mid high} below above
    }
    if {$side > 0} {
        lassign [list $below $above] strip_ch gate_ch
    } else {
        lassign [list $above $below] strip_ch gate_ch
    }

    # strips and ring
    set low [expr {-$W / 2 + $dy}]
    set ya [expr {$cy + $side * $low}]
    set yb [expr {$cy + $side * ($low + 70)}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$cx + ($i * 2 - $nf) * $pitch / 2}]
        v via1 [expr {$xs - 26}] [expr {min($ya, $yb)}] [expr {$xs + 26}] [expr {max($ya, $yb)}]
        set net [expr {$i % 2 ? $drain : $source}]
        vert $strip_ch [lane $strip_ch $net $rowname] $xs $yb
    }
    set xr [expr {$cx - $half}]
    v via1 [expr {$xr - 26}] [expr {min($ya, $yb)}] [expr {$xr + 26}] [expr {max($ya, $yb)}]
    vert $strip_ch [lane $strip_ch $body $rowname] $xr $yb

    # gate strap
    set pad [expr {$W / 2 + $dy + $g1}]
    set left [expr {$cx - ($nf - 1) * $pitch / 2 - $L / 2 + 4}]
    set p1 [expr {$cy + $side * $pad}]
    set p2 [expr {$cy + $side * ($pad + 46)}]
    set p3 [expr {$cy + $side * ($pad + 52)}]
    r metal1 $left [expr {min($p1, $p2)}] [expr {2 * $cx - $left}] [expr {max($p1, $p2)}]
    v via1 [expr {$cx - 32}] [expr {min($p1, $p3)}] [expr {$cx + 32}] [expr {max($p1, $p3)}]
    vert $gate_ch [lane $gate_ch $gate $rowname] $cx $p3

    # joins in the gap to the east
    set g [expr {$x + 2 * ($half + 70)}]
    set k 0
    foreach net $joins {
        cross $net [expr {$g + 150 + 200 * $k}] $below $above
        incr k
    }
    set x [expr {$g + 300 + 200 * $k}]
}

proc span {gen l nf joins} {
    set pitch [expr {round($l * 200) + 58}]
    set ro [expr {[string match *nvt* $gen] ? 134 : 114}]
    expr {2 * ($nf * $pitch / 2 + $ro + 70) + 300 + 200 * $joins}
}

# row b, comparator and rate limit to the west, boost replicas to the east
set rowname b
set x 0
mos xrq pfet_01v8 1 4 1 -1 VIN RATE PBIAS VIN
mos xrn nfet_01v8 2 1 1 1 VSS RATE RATE VSS RATE
mos xsr nfet_01v8 1 2 1 1 VSS ST RATE VSS
mos xsm pfet_01v8 2 1 1 1 VIN ST ST_D VIN
mos xsl pfet_01v8 2 1 1 1 VIN ST_D ST_D VIN ST_D
mos xsb nfet_01v8_lvt 1 1 1 1 ST_TAIL ST_D VREF VSS
set xsa_x $x
mos xsa nfet_01v8_lvt 1 1 4 1 ST_TAIL ST FBL VSS
set xsa_gate [expr {($xsa_x + $x - 300) / 2}]
mos xst nfet_01v8 1 4 1 1 VSS ST_TAIL NBIAS VSS
mos xsf nfet_01v8 5 2 2 1 VSS ST_FAST NBIAS VSS
set left_b $x
set x [expr {$x + 400}]
mos xbs pfet_01v8 10 2 4 -1 VIN BSRC PBIAS VIN
mos xbw pfet_01v8 4 0.5 1 -1 BSRC BST STB VIN
mos xbn nfet_03v3_nvt 5 0.9 2 -1 E BST GC VSS
mos xgs pfet_01v8 4 2 1 1 VIN GC PBIAS VIN
mos xg1 nfet_03v3_nvt 2 0.9 1 1 GM GC GC VSS GC
mos xg2 nfet_03v3_nvt 2 0.9 1 1 Z GM GM VSS GM
mos xzs nfet_01v8 4 2 1 1 VSS Z NBIAS VSS
set xrc_x $x
mos xrc pfet_01v8_lvt 4 1 1 1 VOUT Z Z VOUT Z
set right $x

# row a, bias detector and the comparator's loads to the west, clamp to the east under the boost
set rowname a
set x 0
mos xrv nfet_01v8 2 1 1 -1 VSS VSET NR VSS
mos xrd nfet_01v8 4 2 2 1 VSS NR NBIAS VSS
mos xsx nfet_01v8 1 0.5 1 -1 VSS ST NR VSS
mos xmss nfet_01v8 5 0.5 4 1 SS_DEG PG ST VSS

# sink degeneration, its far head strapped to the ring
set cx [expr {$x + 470}]
device xrss sky130_fd_pr__res_high_po_2p85 w 2.85 l 3.35 guard 1 viagl 100 viagr 100
place xrss $cx 0
r metal1 [expr {$cx - 398}] 400 [expr {$cx - 281}] 700
v via1 [expr {$cx - 26}] -700 [expr {$cx + 26}] -400
vert low SS_DEG $cx -400
v via1 [expr {$cx - 424}] -700 [expr {$cx - 372}] -400
vert low VSS [expr {$cx - 398}] -400
set x [expr {$cx + 470 + 300}]

mos xsg nfet_01v8 1 0.5 1 1 ST_FAST ST_TAIL ST VSS {ST_TAIL ST_FAST}
mos xin nfet_01v8 2 0.5 1 1 VSS STB ST VSS
mos xip pfet_01v8 1 4 1 1 VIN STB ST VIN STB

# the clamp ends under xrc so that xkc sits beside it
set clamp 0
foreach {gen l nf joins} {pfet_01v8 2 1 0 pfet_01v8 0.5 1 0 nfet_01v8 2 4 0 nfet_01v8 2 1 1 nfet_01v8 2 1 0 nfet_01v8 2 1 1} {
    incr clamp [span $gen $l $nf $joins]
}
set x [expr {max($x + 400, $xrc_x - $clamp)}]
mos xkr pfet_01v8 4 2 1 -1 VIN KREF PBIAS VIN
mos xkw pfet_01v8 1 0.5 1 -1 KREF K STB VIN
mos xko nfet_01v8 10 2 4 1 VSS E K VSS
mos xkn nfet_01v8 2 2 1 1 VSS K K VSS K
mos xkm nfet_01v8 2 2 1 -1 VSS K D VSS
mos xkd nfet_01v8 2 2 1 1 VSS D D VSS D
mos xkc pfet_01v8_lvt 4 1 1 1 VOUT D VSET VOUT
set right [expr {max($right, $x)}]

# series resistors of 25 um bars; ends on the channel side, side 1 for a channel below
proc bars {name nx cx cy side first last} {
    device $name sky130_fd_pr__res_high_po_0p35 w 0.35 l 25 nx $nx guard 1 viagl 100 viagr 100
    place $name $cx $cy
    set ch [expr {$side > 0 ? "high" : "low"}]
    for {set i 0} {$i < $nx - 1} {incr i} {
        set y [expr {$cy + $side * ($i % 2 ? -2700 : 2700)}]
        r metal1 [expr {[bar $cx $nx $i] - 25}] [expr {$y - 100}] [expr {[bar $cx $nx [expr {$i + 1}]] + 25}] [expr {$y + 100}]
    }
    set ya [expr {$cy - $side * 2880}]
    set yb [expr {$cy - $side * 2520}]
    set xg [expr {$cx - round(($nx - 1) * 83) - 148}]
    foreach {xe net} [list [bar $cx $nx 0] $first [bar $cx $nx [expr {$nx - 1}]] $last $xg VSS] {
        v via1 [expr {$xe - 26}] [expr {min($ya, $yb)}] [expr {$xe + 26}] [expr {max($ya, $yb)}]
        vert $ch $net $xe $yb
    }
}
proc bar {cx nx i} { expr {$cx + round(($i - ($nx - 1) / 2.0) * 166)} }

# xru below the bias detector
set ru_cy [expr {$low_bottom - 300 - 3082}]
bars xru 24 3477 $ru_cy -1 NR VIN

# xrl above xsa, fb to the west and fbl at its east end
set rl_cy [expr {$high_top + 300 + 3082}]
set rl_cx [expr {$xsa_gate - 1577}]
bars xrl 20 $rl_cx $rl_cy 1 FB FBL

# mims above the channel, both plates down through metal4 tabs to landings clear of the capm
proc mim {name size cx top_net xt} {
    global high_top
    set half [expr {round($size * 100) + 40}]
    set edge [expr {$high_top + 720}]
    set cy [expr {$edge + $half}]
    device $name sky130_fd_pr__cap_mim_m3_1 w $size l $size
    place $name $cx $cy
    set xb [expr {$cx + round($size * 100) + 134}]
    foreach {xp net w4} [list $xt $top_net 100 $xb VOUT 70] {
        set reach [expr {$xp == $xt ? 200 : 100}]
        r metal4 [expr {$xp - $w4}] [expr {$edge - 520}] [expr {$xp + $w4}] [expr {$edge + $reach}]
        r metal3 [expr {$xp - 100}] [expr {$edge - 520}] [expr {$xp + 100}] [expr {$edge - 320}]
        v via3 [expr {$xp - 70}] [expr {$edge - 490}] [expr {$xp + 70}] [expr {$edge - 350}]
        v via2 [expr {$xp - 40}] [expr {$edge - 460}] [expr {$xp + 40}] [expr {$edge - 380}]
        vert high $net $xp [expr {$edge - 380}]
    }
    return [expr {$cy + $half}]
}
set xsr_gate [expr {[span pfet_01v8 4 1 0] + [span nfet_01v8 1 1 1] + [span nfet_01v8 2 1 0] / 2 - 150}]
set cr_cx [expr {$rl_cx - 1778 - 300 - 2386}]
set cr_top [mim xcr 22 $cr_cx RATE $xsr_gate]
set cl_cx [expr {$rl_cx + 1778 + 300 + 1186}]
set cl_top [mim xcl 10 $cl_cx FBL [expr {$cl_cx - 300}]]

# port spines to the west, pins alternating between the top and the bottom edge
set ports {VREF VIN NBIAS VOUT PBIAS PG VSET E FB VSS}
set west [expr {min(0, $cr_cx - 2386) - 600}]
set top_edge [expr {max($rl_cy + 3082, $cr_top) + 400}]
set bottom_edge [expr {$ru_cy - 3082 - 400}]
set i 0
foreach net $ports {
    set xp [expr {$west - ([llength $ports] - 1 - $i) * 240}]
    set ys {}
    foreach ch {low mid high} {
        foreach k $channel($ch) {
            if {[lindex [split $k :] 0] ne $net} continue
            lassign [track $ch $k] t1 t2
            v via2 [expr {$xp - 40}] $t1 [expr {$xp + 40}] $t2
            lappend users($ch,$k) $xp
            lappend ys $t1 $t2
        }
    }
    if {$i % 2 == 0} {
        lappend ys [expr {$top_edge - 200}]
        v via2 [expr {$xp - 40}] [expr {$top_edge - 240}] [expr {$xp + 40}] [expr {$top_edge - 160}]
        pin $net metal3 [expr {$xp - 200}] [expr {$top_edge - 400}] [expr {$xp + 200}] $top_edge
    } else {
        lappend ys [expr {$bottom_edge + 200}]
        v via2 [expr {$xp - 40}] [expr {$bottom_edge + 160}] [expr {$xp + 40}] [expr {$bottom_edge + 240}]
        pin $net metal3 [expr {$xp - 200}] $bottom_edge [expr {$xp + 200}] [expr {$bottom_edge + 400}]
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    r metal2 [expr {$xp - 40}] $y1 [expr {$xp + 40}] $y2
    lappend verticals [list $net $xp $y1 $y2]
    incr i
}

# tracks
foreach ch {low mid high} {
    foreach k $channel($ch) {
        if {![info exists users($ch,$k)]} { error "track $k in $ch has no user" }
        set xs $users($ch,$k)
        lassign [track $ch $k] t1 t2
        r metal3 [expr {[tcl::mathfunc::min {*}$xs] - 60}] $t1 [expr {[tcl::mathfunc::max {*}$xs] + 60}] $t2
    }
}

# two nets' metal2 must not meet
foreach a $verticals {
    foreach b $verticals {
        lassign $a na xa a1 a2
        lassign $b nb xb b1 b2
        if {$na ne $nb && abs($xa - $xb) < 110 && $a1 < $b2 && $b1 < $a2} {
            puts "CLASH $a $b"
        }
    }
}

finish tetrel_start
quit -noprompt
