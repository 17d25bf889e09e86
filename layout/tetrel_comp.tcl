# tetrel_comp: three ladder capacitors and the pass-gate capacitor over one vout bottom-plate sheet, resistors below

load tetrel_comp -force
source layout/draw.tcl

# mim grid of 30 um units: 15 columns 6612 apart, 14 rows of 6320
# the block is 400 taller than 14 rows so that the two arrays sharing a column keep their top
# plates apart; each array sits on the top or the bottom edge, where its strap runs
set top [expr {14 * 6320 + 400}]
proc column {k} { expr {($k - 7) * 6612} }

proc mim {name first nx ny edge} {
    global top
    device $name sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx $nx ny $ny bconnect 0
    set cx [expr {([column $first] + [column [expr {$first + $nx - 1}]]) / 2}]
    set cy [expr {$edge eq "top" ? $top - $ny * 3160 : $ny * 3160}]
    place $name $cx $cy
}

# top plates run the full column; a strap spans the plates of columns first to last and misses
# the bottom-plate metal4 at each column's right
proc strap {first last y1 y2} {
    r metal4 [expr {[column $first] - 3107}] $y1 [expr {[column $last] + 2815}] $y2
}

# ladder and miller capacitors
mim cc3 0 9 14 top
mim cc3_column 9 1 5 top
mim cc2_column 9 1 9 bottom
mim cc2 10 2 14 bottom
mim cc1 12 2 14 bottom
mim cc1_column 14 1 4 bottom
mim cp 14 1 3 top

# vout sheet, stepped up over cc3 to leave its bottom strap off the sheet
set left [expr {[column 0] - 3186}]
set right [expr {[column 14] + 3186}]
r metal3 $left 520 $right [expr {$top - 120}]
r metal3 [expr {[column 9] - 3186}] 120 $right 520

# straps: x3 along both edges, x2 and x1 along the bottom, pg along the top
strap 0 9 $top [expr {$top + 400}]
strap 0 8 0 400
strap 9 11 -400 0
strap 12 14 -400 0
set xpg [expr {$right + 600}]
r metal4 [expr {[column 14] - 3107}] $top [expr {$xpg + 200}] [expr {$top + 400}]

# resistors: rz3 (19 kOhm), rz2 (6.6 kOhm), rz1 (1.86 kOhm), ra (71 kOhm as five bars in series)
# rz3 stays one bar, since each bar in series adds a head of about 400 Ohm
set y0 -6000
device rz3 sky130_fd_pr__res_high_po_0p69 w 0.69 l 39.3 guard 1 viagl 100 viagr 100
place rz3 8600 $y0
device rz2 sky130_fd_pr__res_high_po_0p69 w 0.69 l 12.89 guard 1 viagl 100 viagr 100
place rz2 13000 $y0
device rz1 sky130_fd_pr__res_high_po_2p85 w 2.85 l 15.08 guard 1 viagl 100 viagr 100
place rz1 31000 $y0
device ra sky130_fd_pr__res_high_po_0p69 w 0.69 l 30.032 nx 5 guard 1 viagl 100 viagr 100
place ra 36000 $y0

# head contacts centred 0.9975 um beyond the body
proc head {l side} {
    global y0
    expr {$y0 + $side * round(($l / 2.0 + 0.9975) * 200)}
}

# ra heads: bars 234 apart
proc rahead {i side} {
    return [list [expr {36000 + ($i - 2) * 234}] [head 30.032 $side]]
}
foreach {a b side} {0 1 1 1 2 -1 2 3 1 3 4 -1} {
    lassign [rahead $a $side] xa y
    lassign [rahead $b $side] xb y
    r metal1 [expr {$xa + 59}] [expr {$y - 150}] [expr {$xb - 59}] [expr {$y + 150}]
}
lassign [rahead 4 1] x y
r metal1 [expr {$x + 59}] [expr {$y - 150}] [expr {36000 + 627}] [expr {$y + 150}]

# x3: top of rz3 up to the bottom strap of cc3
set y [head 39.3 1]
stack 8600 $y 1 2
r metal2 8520 $y 8680 200
stack 8600 200 2 4

# x2: bottoms of rz3 and rz2, up to the cc2 strap
set y3 [head 39.3 -1]
set y2 [head 12.89 -1]
stack 8600 $y3 1 2
stack 13000 $y2 1 2
r metal2 8520 [expr {$y3 - 80}] 13080 [expr {$y3 + 80}]
r metal2 12920 $y3 13080 $y2
r metal2 10920 $y3 11080 -200
stack 11000 -200 2 4

# x1: tops of rz2 and rz1, up to the cc1 strap
set y2 [head 12.89 1]
set y1 [head 15.08 1]
stack 13000 $y2 1 2
stack 31000 $y1 1 2
r metal2 12920 [expr {$y2 - 80}] 31080 [expr {$y2 + 80}]
r metal2 30920 [expr {$y2 - 80}] 31080 -200
stack 31000 -200 2 4

# a: bottom of rz1 to the first bar of ra, then down to the port
set yport -12200
set y1 [head 15.08 -1]
lassign [rahead 0 -1] xa ya
stack 31000 $y1 1 2
stack $xa $ya 1 2
r metal2 30920 [expr {$y1 - 80}] [expr {$xa + 80}] [expr {$y1 + 80}]
r metal2 [expr {$xa - 80}] $yport [expr {$xa + 80}] $y1

# vss: guard bars down to a metal1 rail
foreach {x half} {8600 182 13000 182 31000 398 36000 650} {
    foreach s {-1 1} {
        set g [expr {$x + $s * $half}]
        r metal1 [expr {$g - 23}] -10700 [expr {$g + 23}] $y0
    }
}
r metal1 8300 -11000 38100 -10700
stack 38000 -10850 1 2
r metal2 37920 $yport 38080 -10850

# ports on metal3 along the bottom edge, vout from the sheet's lower left corner
stack $xa $yport 2 3
pin A metal3 [expr {$xa - 400}] [expr {$yport - 400}] [expr {$xa + 400}] [expr {$yport + 400}]
stack 38000 $yport 2 3
pin VSS metal3 37600 [expr {$yport - 400}] 38400 [expr {$yport + 400}]
r metal4 [expr {$xpg - 200}] $yport [expr {$xpg + 200}] [expr {$top + 400}]
stack $xpg $yport 3 4
pin PG metal3 [expr {$xpg - 400}] [expr {$yport - 400}] [expr {$xpg + 400}] [expr {$yport + 400}]
set xv [expr {$left - 1200}]
r metal3 [expr {$xv - 400}] 520 $left 1320
r metal3 [expr {$xv - 400}] $yport [expr {$xv + 400}] 1320
pin VOUT metal3 [expr {$xv - 400}] [expr {$yport - 400}] [expr {$xv + 400}] [expr {$yport + 400}]

finish tetrel_comp
quit -noprompt
