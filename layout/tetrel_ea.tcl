# tetrel_ea: c_set array on the west, three device bands in the middle, net spines, resistor arrays on the east
# each band is a north row and a south row around a channel of metal2 rails; north rows drop to the upper rails,
# south rows rise to the lower ones, so the metal3 drops of the two rows never meet
# every rail runs east to its net's metal3 spine; resistor heads reach the spines through metal2 fan lines

load tetrel_ea -force
source layout/draw.tcl

# spines: ports at a wide pitch for their pins, then the inner nets
set ports {E INP INN PBIAS NBIAS VIN VSS}
set inner {TAIL SOURCEP SOURCEN FOLDP FOLDN MIRROR LOADP LOADN NSINK NCAS PCAS
    LOADSOURCEP1 LOADSOURCEP2 LOADSOURCEN1 LOADSOURCEN2 SINKSOURCEP1 SINKSOURCEP2 SINKSOURCEN1 SINKSOURCEN2
    REPLICASOURCE NCASSOURCE PCASSOURCE}
set x 20500
foreach net $ports { set spine($net) $x; incr x 600 }
foreach net $inner { set spine($net) $x; incr x 160 }
set spineend $x
foreach net [concat $ports $inner] { set reach($net) {} }

set top 20200
set bottom -20200

# metal1 runs 0.04 um past the cut's box along a strip or a ring side (via.5a)
proc via1 {x y {along v}} {
    if {$along eq "v"} {
        r metal1 [expr {$x - 30}] [expr {$y - 38}] [expr {$x + 30}] [expr {$y + 38}]
    }
    v via1 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
}
proc via2 {x y} { v via2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}] }
proc m3v {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    r metal3 [expr {$x - 40}] [expr {$y1 - 60}] [expr {$x + 40}] [expr {$y2 + 60}]
}
proc m2h {y x1 x2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    r metal2 [expr {$x1 - 60}] [expr {$y - 40}] [expr {$x2 + 60}] [expr {$y + 40}]
}

# mos geometry from the generator: finger pitch l + 0.29 um, ring metal1 0.57 um outside the last strip
proc mosgeom {gen w l nf} {
    set pitch [expr {int(round($l * 200)) + 58}]
    set h [expr {int(round($w * 100))}]
    set g1 [expr {[string match *nfet* $gen] ? 32 : 41}]
    set ringx [expr {$nf * $pitch / 2 + 114}]
    set half [expr {$h + ([string match *nfet* $gen] ? 157 : 166)}]
    return [list $pitch $h $g1 $ringx $half]
}

# one device with its straps: gate over the top pads, source and drain bars, body bar through the ring
# nets are gate source drain body; each distinct net leaves on one metal3 drop to its rail at ry($net)
proc mos {name gen w l nf cx cy dir nets ryname} {
    upvar $ryname ry
    global drops
    lassign [mosgeom $gen $w $l $nf] pitch h g1 ringx half
    device $name sky130_fd_pr__$gen w $w l $l nf $nf guard 1 gtc 0 gbc 0 viagl 100 viagr 100
    place $name $cx $cy
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$cx + (2 * $i - $nf) * $pitch / 2}] }
    set first [lindex $strips 0]
    set last [lindex $strips end]
    set side [expr {$w < 2}]

    set yg [expr {$cy + $h + $g1 + 30}]
    set yb [expr {$cy - $h - $g1 - 30}]
    set ys [expr {$side ? $cy : $cy + $h / 2}]
    set yd [expr {$side ? $cy : $cy - $h / 2}]

    # gate strap
    r metal1 [expr {$first + 33}] [expr {$yg - 30}] [expr {$last - 33}] [expr {$yg + 30}]
    m2h $yg [expr {$cx - $ringx + 20}] [expr {$cx + $ringx - 20}]
    for {set i 0} {$i < $nf} {incr i} {
        via1 [expr {([lindex $strips $i] + [lindex $strips [expr {$i + 1}]]) / 2}] $yg h
    }

    # source and drain bars; a narrow device takes them out to its sides
    if {$side} {
        m2h $ys [expr {$cx - $ringx - 40}] [expr {$first}]
        m2h $yd [expr {$last}] [expr {$cx + $ringx + 40}]
    } else {
        m2h $ys [expr {$first}] [expr {$last}]
        m2h $yd [expr {$first}] [expr {$last}]
    }
    set i 0
    foreach x $strips {
        if {$i % 2 == 0} { via1 $x $ys } else { via1 $x $yd }
        incr i
    }

    # body bar across the ring sides
    m2h $yb [expr {$cx - $ringx + 20}] [expr {$cx + $ringx - 20}]
    via1 [expr {$cx - $ringx}] $yb
    via1 [expr {$cx + $ringx}] $yb

    # drops: source net first and drain net last, so the narrow devices find their bars
    lassign $nets ng ns nd nb
    set order [list $ns]
    foreach net [list $ng $nb] { if {$net ni $order && $net ne $nd} { lappend order $net } }
    if {$nd ni $order} { lappend order $nd }
    set n [llength $order]
    set span [expr {2 * ($ringx - 80)}]
    set step [expr {$n > 1 ? min(200, $span / ($n - 1)) : 0}]
    set x0 [expr {$cx - ($n - 1) * $step / 2}]
    set k 0
    foreach net $order {
        set x [expr {$x0 + $k * $step}]
        incr k
        set ys_net {}
        foreach term {g s d b} y [list $yg $ys $yd $yb] tnet $nets {
            if {$tnet eq $net} { via2 $x $y; lappend ys_net $y }
        }
        set far [expr {$dir < 0 ? [tcl::mathfunc::max {*}$ys_net] : [tcl::mathfunc::min {*}$ys_net]}]
        m3v $x $far $ry($net)
        via2 $x $ry($net)
        lappend drops($ry($net),$net) $x
    }
}

# a row of devices left to right from x0
proc row {x0 cy dir devices ryname} {
    upvar $ryname ry
    set x $x0
    foreach dev $devices {
        lassign $dev name gen w l nf nets
        lassign [mosgeom $gen $w $l $nf] pitch h g1 ringx half
        set cx [expr {$x + $ringx}]
        mos $name $gen $w $l $nf $cx $cy $dir $nets ry
        set x [expr {$cx + $ringx + 400}]
    }
    return $x
}

proc nets_of {devices} {
    set out {}
    foreach dev $devices {
        foreach net [lindex $dev 5] { if {$net ni $out} { lappend out $net } }
    }
    return $out
}

proc rowhalf {devices} {
    set m 0
    foreach dev $devices {
        lassign $dev name gen w l nf
        set m [expr {max($m, [lindex [mosgeom $gen $w $l $nf] 4])}]
    }
    return $m
}

# a band: north row, channel, south row; returns the band's bottom and right edge
proc band {top x0 north south} {
    set halfn [rowhalf $north]
    set halfs [rowhalf $south]
    set yn [expr {$top - $halfn}]
    set y [expr {$yn - $halfn - 300}]
    foreach net [nets_of $north] { set up($net) $y; incr y -160 }
    incr y -160
    foreach net [nets_of $south] { set low($net) $y; incr y -160 }
    set ysouth [expr {$y - 140 - $halfs}]
    set xe [row $x0 $yn -1 $north up]
    set xe [expr {max($xe, [row $x0 $ysouth 1 $south low])}]
    return [list [expr {$ysouth - $halfs}] $xe]
}

# rails from the westmost drop to the spine
proc rails {} {
    global drops spine reach
    foreach key [array names drops] {
        lassign [split $key ,] y net
        set xs [lsort -integer $drops($key)]
        m2h $y [lindex $xs 0] $spine($net)
        via2 $spine($net) $y
        lappend reach($net) $y
    }
    array unset drops
}

# band 1, vin well: loads ABBA over the cascodes, the tail and the bias replicas
# the tail stays one 12 um finger as in the schematic: three 4 um fingers carry about 13 % more and raise gm_eff as much
set b1n {
    {XMLP1 pfet_01v8_lvt 10 5 4 {MIRROR LOADSOURCEP1 LOADP VIN}}
    {XMLN1 pfet_01v8_lvt 10 5 4 {MIRROR LOADSOURCEN1 LOADN VIN}}
    {XMLN2 pfet_01v8_lvt 10 5 4 {MIRROR LOADSOURCEN2 LOADN VIN}}
    {XMLP2 pfet_01v8_lvt 10 5 4 {MIRROR LOADSOURCEP2 LOADP VIN}}
}
set b1s {
    {XMQP pfet_01v8_lvt 8 2 4 {PCAS LOADP MIRROR VIN}}
    {XMRQ pfet_01v8_lvt 10 2 4 {PCAS PCASSOURCE PCAS VIN}}
    {XMQN pfet_01v8_lvt 8 2 4 {PCAS LOADN E VIN}}
    {XMT pfet_01v8 12 2 1 {PBIAS VIN TAIL VIN}}
    {XMBG pfet_01v8 4 2 1 {PBIAS VIN NSINK VIN}}
    {XMBC pfet_01v8 4 2 1 {PBIAS VIN NCAS VIN}}
}
lassign [band 14500 500 $b1n $b1s] b1bottom b1right
r nwell 300 $b1bottom [expr {$b1right - 200}] 14700

# band 2, tail well: the cross-quad, dummies at the row ends
set pair {pfet_01v8_lvt 10 4 4}
set b2n [list \
    [list XMDA {*}$pair {TAIL TAIL TAIL TAIL}] \
    [list XMPA {*}$pair {INP SOURCEP FOLDP TAIL}] \
    [list XMNA {*}$pair {INN SOURCEN FOLDN TAIL}] \
    [list XMDB {*}$pair {TAIL TAIL TAIL TAIL}]]
set b2s [list \
    [list XMDC {*}$pair {TAIL TAIL TAIL TAIL}] \
    [list XMNB {*}$pair {INN SOURCEN FOLDN TAIL}] \
    [list XMPB {*}$pair {INP SOURCEP FOLDP TAIL}] \
    [list XMDD {*}$pair {TAIL TAIL TAIL TAIL}]]
set b2top [expr {$b1bottom - 1400}]
lassign [band $b2top 500 $b2n $b2s] b2bottom b2right
r nwell 300 [expr {$b2bottom - 200}] [expr {$b2right - 200}] [expr {$b2top + 200}]

# band 3: sinks ABBA with their replica, cascodes and bias replicas below
set sink {nfet_01v8 8 4 2}
set b3n [list \
    [list XMSP1 {*}$sink {NSINK SINKSOURCEP1 FOLDP VSS}] \
    [list XMSN1 {*}$sink {NSINK SINKSOURCEN1 FOLDN VSS}] \
    [list XMSN2 {*}$sink {NSINK SINKSOURCEN2 FOLDN VSS}] \
    [list XMSP2 {*}$sink {NSINK SINKSOURCEP2 FOLDP VSS}] \
    [list XMRG {*}$sink {NSINK REPLICASOURCE NSINK VSS}]]
set b3s {
    {XMCP nfet_01v8 8 2 2 {NCAS FOLDP MIRROR VSS}}
    {XMCN nfet_01v8 8 2 2 {NCAS FOLDN E VSS}}
    {XMRC nfet_01v8 1 1 1 {NCAS NCASSOURCE NCAS VSS}}
    {XMBQ nfet_01v8 2 2 1 {NBIAS VSS PCAS VSS}}
}
lassign [band [expr {$b2bottom - 1400}] 500 $b3n $b3s] b3bottom b3right
rails

# resistor arrays, tops aligned; a dummy bar at each end ties the ring to vss
# terminal lists give the top head's net of each bar, bars joined in pairs at the bottom
set rtop 15600
set fan0 [expr {$rtop + 300}]
set fannets {VIN VSS TAIL LOADSOURCEP1 LOADSOURCEN1 LOADSOURCEN2 LOADSOURCEP2
    SINKSOURCEP1 SINKSOURCEN1 SINKSOURCEN2 SINKSOURCEP2 REPLICASOURCE NCASSOURCE PCASSOURCE}
set k 0
foreach net $fannets { set fan($net) [expr {$fan0 + $k * 160}]; incr k }
set ytop [expr {$fan0 + $k * 160}]

proc head {x y net fy} {
    global fanx
    r metal2 [expr {$x - 40}] [expr {$y - 140}] [expr {$x + 40}] [expr {$y + 150}]
    via1 $x [expr {$y - 100}]
    via2 $x [expr {$y + 100}]
    m3v $x [expr {$y + 100}] $fy
    via2 $x $fy
    lappend fanx($fy,$net) $x
}

proc resarray {name gen w l nx cx pitch headw ringin heads joins} {
    global rtop fan
    set lu [expr {int(round($l * 100))}]
    set cy [expr {$rtop - $lu - 530}]
    device $name sky130_fd_pr__$gen w $w l $l nx $nx guard 1 viagl 100 viagr 100
    place $name $cx $cy
    for {set i 0} {$i < $nx} {incr i} { lappend bars [expr {$cx + (2 * $i - $nx + 1) * $pitch / 2}] }
    set yt [expr {$cy + $lu + 200}]
    set ybot [expr {$cy - $lu - 200}]

    # dummies to the ring at both heads
    set b0 [lindex $bars 0]
    set bn [lindex $bars end]
    foreach y [list $yt $ybot] {
        r metal1 [expr {$b0 - $ringin - 20}] [expr {$y - 100}] $b0 [expr {$y + 100}]
        r metal1 $bn [expr {$y - 100}] [expr {$bn + $ringin + 20}] [expr {$y + 100}]
    }

    foreach {i net} $heads { head [lindex $bars $i] $yt $net $fan($net) }
    foreach {a b} $joins {
        r metal1 [expr {[lindex $bars $a] - $headw}] [expr {$ybot - 100}] [expr {[lindex $bars $b] + $headw}] [expr {$ybot + 100}]
    }
    return [list $bars $ybot]
}

set xr [expr {$spineend + 1200}]
lassign [resarray rd res_high_po_1p41 1.41 73.78 4 [expr {$xr + 850}] 378 131 231 {0 VSS 1 TAIL 2 TAIL} {}] rdbars rdbottom
lassign [resarray rc res_high_po_0p35 0.35 110 4 [expr {$xr + 2600}] 166 25 125 {0 VSS 1 VIN 2 PCASSOURCE} {1 2}] rcbars rcbottom
lassign [resarray ra res_high_po_0p35 0.35 106 14 [expr {$xr + 4800}] 166 25 125 \
    {0 VSS 1 VSS 2 SINKSOURCEP1 3 VSS 4 SINKSOURCEN1 5 VSS 6 SINKSOURCEN2 7 VSS 8 SINKSOURCEP2 9 VSS 10 REPLICASOURCE 11 VSS 12 NCASSOURCE} \
    {1 2 3 4 5 6 7 8 9 10 11 12}] rabars rabottom
lassign [resarray rb res_high_po_0p35 0.35 133.5 10 [expr {$xr + 7400}] 166 25 125 \
    {0 VSS 1 VIN 2 LOADSOURCEP1 3 VIN 4 LOADSOURCEN1 5 VIN 6 LOADSOURCEN2 7 VIN 8 LOADSOURCEP2} \
    {1 2 3 4 5 6 7 8}] rbbars rbbottom

# degeneration pair: bottom heads drop to their own fan lines under the array
set k 0
foreach i {1 2} net {SOURCEP SOURCEN} {
    set x [lindex $rdbars $i]
    set fy [expr {$rdbottom - 900 - $k * 160}]
    r metal2 [expr {$x - 40}] [expr {$rdbottom - 150}] [expr {$x + 40}] [expr {$rdbottom + 140}]
    via1 $x [expr {$rdbottom + 100}]
    via2 $x [expr {$rdbottom - 100}]
    m3v $x [expr {$rdbottom - 100}] $fy
    via2 $x $fy
    lappend fanx($fy,$net) $x
    incr k
}

# fan lines west to the spines
foreach key [array names fanx] {
    lassign [split $key ,] y net
    set xs [lsort -integer $fanx($key)]
    m2h $y $spine($net) [lindex $xs end]
    via2 $spine($net) $y
    lappend reach($net) $y
}

# c_set: 23 by 6 units; the generator joins each column, metal4 bars join the columns above and below
set cx -78000
device cset sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 23 ny 6
place cset $cx 0
set edge 18960
for {set i 0} {$i < 23} {incr i} {
    set ux [expr {$cx + ($i - 11) * 6612}]
    r metal4 [expr {$ux - 198}] $edge [expr {$ux - 94}] 19400
    r metal4 [expr {$ux + 3082}] -19400 [expr {$ux + 3186}] -$edge
}
set west [expr {$cx - 11 * 6612 - 198}]
r metal4 $west 19400 -2900 19800
r metal4 $west -19800 [expr {$cx + 11 * 6612 + 3186}] -19400

# e from its spine to the top plates, vss from its spine to the bottom plates
v via3 -3150 19500 -3050 19600
r metal3 -3200 19450 [expr {$spine(E) + 40}] 19650
lappend reach(E) 19550
v via3 -2184 -19750 -2084 -19650
r metal3 -2250 -19800 [expr {$spine(VSS) + 40}] -19600
lappend reach(VSS) -19700

# spines, port spines to the cell edge
foreach net [concat $ports $inner] {
    set ys [lsort -integer $reach($net)]
    if {$ys eq {}} continue
    set y1 [lindex $ys 0]
    set y2 [lindex $ys end]
    set y1 [expr {$y1 - 60}]
    set y2 [expr {$y2 + 60}]
    if {$net eq "VSS"} { set y1 $bottom } elseif {$net in $ports} { set y2 $top }
    r metal3 [expr {$spine($net) - 40}] $y1 [expr {$spine($net) + 40}] $y2
}
foreach net {VIN VSS INP INN E NBIAS PBIAS} {
    set x $spine($net)
    if {$net eq "VSS"} {
        pin $net metal3 [expr {$x - 200}] $bottom [expr {$x + 200}] [expr {$bottom + 400}]
    } else {
        pin $net metal3 [expr {$x - 200}] [expr {$top - 400}] [expr {$x + 200}] $top
    }
}

finish tetrel_ea
quit -noprompt
