# tetrel_comp: ladder capacitors over one vout bottom-plate sheet, resistors and the pass-gate capacitor below

load tetrel_comp -force
source layout/draw.tcl

# mim arrays of 30 um units: columns 6612 apart, rows 6320
# top plates (metal4) run the full column; they are joined by a strap along one edge
proc mim {name nx ny cx cy strap} {
    device $name sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx $nx ny $ny bconnect 0
    place $name $cx $cy
    set left [expr {$cx - $nx * 3306 + 199}]
    set right [expr {$cx - $nx * 3306 + 160 + ($nx - 1) * 6612 + 5961}]
    set edge [expr {$cy + $strap * $ny * 3160}]
    set far [expr {$edge + $strap * 400}]
    r metal4 $left [expr {min($edge, $far)}] $right [expr {max($edge, $far)}]
    return [list $left $right [expr {($edge + $far) / 2}]]
}

# ladder capacitors: cc3 (200 pF, x3) above cc2 (80 pF, x2) above cc1 (73 pF, x1), bottom plates on vout
set cc1 [mim cc1 10 4 0 3160 -1]
set cc2 [mim cc2 11 4 0 28840 1]
set cc3 [mim cc3 11 10 0 73880 1]
r metal3 -36246 -9360 36246 105360

# miller capacitor, pg to vout, joined to the sheet
set cp [mim cp 1 3 20146 -19560 -1]
r metal3 16960 -28920 23186 -9300

# resistors: rz3 (30 kOhm as two bars in series), rz2 (7.5 kOhm), rz1 (1.26 kOhm), ra (71 kOhm as five bars in series)
set y0 -14600
device rz3 sky130_fd_pr__res_high_po_0p69 w 0.69 l 31.7 nx 2 guard 1 viagl 100 viagr 100
place rz3 -35000 $y0
device rz2 sky130_fd_pr__res_high_po_0p69 w 0.69 l 14.81 guard 1 viagl 100 viagr 100
place rz2 -33000 $y0
device rz1 sky130_fd_pr__res_high_po_2p85 w 2.85 l 9.8 guard 1 viagl 100 viagr 100
place rz1 -30000 $y0
device ra sky130_fd_pr__res_high_po_0p69 w 0.69 l 30.032 nx 5 guard 1 viagl 100 viagr 100
place ra -26000 $y0

# ra heads: bars 234 apart, heads 2992 to 3413 from the centre
proc rahead {i side} {
    global y0
    set x [expr {-26000 + ($i - 2) * 234}]
    set y [expr {$y0 + $side * 3200}]
    return [list $x $y]
}
foreach {a b side} {0 1 1 1 2 -1 2 3 1 3 4 -1} {
    lassign [rahead $a $side] xa y
    lassign [rahead $b $side] xb y
    r metal1 [expr {$xa + 59}] [expr {$y - 150}] [expr {$xb - 59}] [expr {$y + 150}]
}
lassign [rahead 4 1] x y
r metal1 [expr {$x + 59}] [expr {$y - 150}] [expr {-26000 + 627}] [expr {$y + 150}]

# x1: tops of rz2 and rz1, up to the cc1 strap
set ytop2 [expr {$y0 + 1680}]
set ytop1 [expr {$y0 + 1180}]
stack -33000 $ytop2 1 2
stack -30000 $ytop1 1 2
r metal2 -33080 [expr {$ytop1 - 80}] -29920 [expr {$ytop2 + 80}]
r metal2 -31580 $ytop1 -31420 -9750
stack -31500 -9750 2 4

# x2: bottom of rz2, out to the left and up the side to the cc2 strap
set ybot2 [expr {$y0 - 1680}]
stack -33000 $ybot2 1 2
r metal2 -37080 [expr {$ybot2 - 80}] -32920 [expr {$ybot2 + 80}]
stack -37000 $ybot2 2 4
r metal4 -37200 [expr {$ybot2 - 80}] -36800 [lindex $cc2 2]
r metal4 -37200 [expr {[lindex $cc2 2] - 200}] [lindex $cc2 0] [expr {[lindex $cc2 2] + 200}]

# rz3: bars joined at the top, x2 on the left bar, x3 from the right bar up the far side to the cc3 strap
set ytop3 [expr {$y0 + 3370}]
set ybot3 [expr {$y0 - 3370}]
r metal1 -35058 [expr {$ytop3 - 150}] -34942 [expr {$ytop3 + 150}]
stack -35117 $ybot3 1 2
r metal2 -35197 $ybot3 -35037 $ybot2
stack -34883 $ybot3 1 2
r metal2 -34963 -18780 -34803 $ybot3
r metal2 -37680 -18780 -34803 -18620
stack -37600 -18700 2 4
r metal4 -37800 -18780 -37400 [lindex $cc3 2]
r metal4 -37800 [expr {[lindex $cc3 2] - 200}] [lindex $cc3 0] [expr {[lindex $cc3 2] + 200}]

# a: bottom of rz1 to the first bar of ra
set ybot1 [expr {$y0 - 1180}]
lassign [rahead 0 -1] xa ya
stack -30000 $ybot1 1 2
stack $xa $ya 1 2
r metal2 -30080 [expr {$ybot1 - 80}] [expr {$xa + 80}] [expr {$ybot1 + 80}]
r metal2 [expr {$xa - 80}] $ya [expr {$xa + 80}] $ybot1
r metal2 -28580 -20400 -28420 $ybot1

# vss: guard bars down to a metal1 rail
foreach {x half} {-35000 299 -33000 182 -30000 398 -26000 650} {
    foreach s {-1 1} {
        set g [expr {$x + $s * ($half - 0)}]
        r metal1 [expr {$g - 23}] -19000 [expr {$g + 23}] [expr {$y0}]
    }
}
r metal1 -35600 -19300 -25300 -19000
r metal2 -27080 -20400 -26920 -19000
stack -27000 -19150 1 2

# ports on metal3 along the bottom edge, vout on the sheet
lassign $cp cpleft cpright cpy
r metal4 20100 -30400 20300 $cpy
stack 20200 -30000 3 4
pin PG metal3 19800 -30400 20600 -29600
stack -28500 -20400 2 3
pin A metal3 -28900 -20800 -28100 -20000
stack -27000 -20400 2 3
pin VSS metal3 -27400 -20800 -26600 -20000
r metal3 36246 -9360 37100 -8560
pin VOUT metal3 36700 -9360 37100 -8960

finish tetrel_comp
quit -noprompt
