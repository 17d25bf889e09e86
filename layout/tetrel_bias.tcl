# tetrel_bias: beta multiplier, start-up, mirrors, filter chains and capacitors
# capacitors side by side at the bottom, the nfet and pfet rows above them, a metal3 channel with one line
# for each net to their right, then the core resistor and the two filter chains
# the nfet row is XMS2 XMN4 dummy B B A B B dummy, so the unit A sits on the centroid of the four ratio units B

load tetrel_bias -force
source layout/draw.tcl

# nfet row at y 13000, pfet row at y 16100, resistors centred at y 8400
set ny 13000
set py 16100
set ry 8400

# channel lines, one a net
set lines {VSS 11700 VIN 11940 core_n 12180 core_p 12420 start 12660 copy_n 12900 copy_p 13140 core_r 13380}
proc line {net} { dict get $::lines $net }

# a metal2 bar from x to its net's line, with a via2 onto the line
proc bar {net x y1 y2} {
    set lx [line $net]
    r metal2 $x $y1 [expr {$lx + 70}] $y2
    v via2 [expr {$lx - 40}] [expr {$y1 + 10}] [expr {$lx + 40}] [expr {$y2 - 10}]
}

# a via1 on a strip or ring side centred at x; the metal1 runs past the cut's box to keep its enclosure
proc tap {x y1 y2} {
    r metal1 [expr {$x - 30}] [expr {$y1 - 20}] [expr {$x + 30}] [expr {$y2 + 20}]
    v via1 [expr {$x - 30}] $y1 [expr {$x + 30}] $y2
}

proc mos {name gen w l x y} {
    device $name sky130_fd_pr__$gen w $w l $l nf 1 guard 1 viagl 100 viagr 100
    place $name $x $y
}

# nfet row
set n16 {XMS2 XMN4 XD1 XB1 XB2 XMN1 XB3 XB4 XD2}
set i 0
foreach name $n16 {
    set x [expr {643 + 1086 * $i}]
    dict set nx $name $x
    mos $name nfet_01v8 16 4 $x $ny
    incr i
}
set strap1 [expr {$ny + 1625}]
set strap2 [expr {$ny + 1735}]
foreach name $n16 {
    set x [dict get $nx $name]
    set left [expr {$x - 429}]
    set right [expr {$x + 429}]
    if {[string match XD* $name]} {
        r metal1 [expr {$x - 566}] [expr {$ny - 1700}] [expr {$x + 566}] [expr {$ny + 1700}]
        continue
    }
    # gate to the core_n strap
    r metal1 [expr {$x - 150}] [expr {$ny + 1632}] [expr {$x + 150}] [expr {$ny + 1722}]
    v via1 [expr {$x - 120}] [expr {$ny + 1645}] [expr {$x + 120}] [expr {$ny + 1715}]
    switch $name {
        XMS2 {
            tap $left [expr {$ny - 310}] [expr {$ny - 230}]
            r metal1 [expr {$right - 23}] [expr {$ny - 1600}] [expr {$right + 137}] [expr {$ny + 1600}]
        }
        XMN4 {
            r metal1 [expr {$left - 137}] [expr {$ny - 1600}] [expr {$left + 23}] [expr {$ny + 1600}]
            tap $right [expr {$ny - 690}] [expr {$ny - 510}]
        }
        XMN1 {
            r metal1 [expr {$left - 137}] [expr {$ny - 1600}] [expr {$left + 23}] [expr {$ny + 1600}]
            r metal1 [expr {$x + 380}] [expr {$ny + 1590}] [expr {$x + 452}] [expr {$ny + 1700}]
        }
        XB1 - XB3 {
            tap $left [expr {$ny + 510}] [expr {$ny + 690}]
            tap $right [expr {$ny - 80}] [expr {$ny + 80}]
        }
        XB2 - XB4 {
            tap $left [expr {$ny - 80}] [expr {$ny + 80}]
            tap $right [expr {$ny + 510}] [expr {$ny + 690}]
        }
    }
}

# small nfets: XMN3 load diode, XMS3 kick
mos XMN3 nfet_01v8 2 2 10463 $ny
mos XMS3 nfet_01v8 2 2 11149 $ny
r metal1 [expr {10463 - 252}] [expr {$ny + 150}] [expr {10463 - 150}] [expr {$ny + 300}]
r metal1 [expr {10463 - 100}] [expr {$ny + 232}] [expr {10463 + 100}] [expr {$ny + 310}]
v via1 [expr {10463 - 60}] [expr {$ny + 240}] [expr {10463 + 60}] [expr {$ny + 305}]
r metal1 [expr {10463 + 206}] [expr {$ny - 200}] [expr {10463 + 366}] [expr {$ny + 200}]
r metal1 [expr {11149 - 366}] [expr {$ny - 200}] [expr {11149 - 206}] [expr {$ny + 200}]
tap [expr {11149 + 229}] [expr {$ny - 80}] [expr {$ny + 80}]
r metal1 [expr {11149 - 100}] [expr {$ny - 310}] [expr {11149 + 100}] [expr {$ny - 232}]
v via1 [expr {11149 - 60}] [expr {$ny - 305}] [expr {11149 + 60}] [expr {$ny - 240}]

# nfet row bars
r metal2 100 $strap1 [expr {[line core_n] + 70}] $strap2
v via2 [expr {[line core_n] - 40}] [expr {$strap1 + 10}] [expr {[line core_n] + 40}] [expr {$strap2 - 10}]
bar core_p [dict get $nx XB1] [expr {$ny - 100}] [expr {$ny + 100}]
bar core_r [expr {[dict get $nx XB1] - 500}] [expr {$ny + 500}] [expr {$ny + 700}]
bar copy_p [expr {[dict get $nx XMN4] + 300}] [expr {$ny - 700}] [expr {$ny - 500}]
bar start [expr {[dict get $nx XMS2] - 500}] [expr {$ny - 320}] [expr {$ny - 220}]
bar copy_n [expr {10463 - 100}] [expr {$ny + 220}] [expr {$ny + 320}]

# rings down to the vss strap
foreach x [list 100 [expr {100 + 1086 * 9}] 10120 10806 11492] {
    r metal1 [expr {$x - 23}] 11000 [expr {$x + 23}] [expr {$ny - 300}]
}
for {set i 1} {$i < 9} {incr i} {
    set x [expr {100 + 1086 * $i}]
    r metal1 [expr {$x - 23}] 11000 [expr {$x + 23}] [expr {$ny - 1700}]
}
r metal1 77 11000 [expr {[line VSS] + 70}] 11120
v via1 [expr {[line VSS] - 70}] 11010 [expr {[line VSS] + 70}] 11110
v via2 [expr {[line VSS] - 40}] 11010 [expr {[line VSS] + 40}] 11110

# pfet row: XMP3 XMP1 XMP2 abutted, then XMP4 and XMS1, one well on vin
foreach {name x} {XMP3 643 XMP1 1729 XMP2 2815} {
    mos $name pfet_01v8 8 4 $x $py
    r metal1 [expr {$x - 300}] [expr {$py - 905}] [expr {$x + 300}] [expr {$py - 841}]
    v via1 [expr {$x - 200}] [expr {$py - 900}] [expr {$x + 200}] [expr {$py - 846}]
    r metal1 [expr {$x - 566}] [expr {$py - 800}] [expr {$x - 406}] [expr {$py + 800}]
}
tap [expr {643 + 429}] [expr {$py + 580}] [expr {$py + 740}]
tap [expr {1729 + 429}] [expr {$py + 280}] [expr {$py + 440}]
tap [expr {2815 + 429}] [expr {$py - 740}] [expr {$py - 580}]

mos XMP4 pfet_01v8 4 2 3947 $py
r metal1 [expr {3947 - 252}] [expr {$py + 380}] [expr {3947 - 180}] [expr {$py + 487}]
tap [expr {3947 - 229}] [expr {$py - 290}] [expr {$py - 170}]
r metal1 [expr {3947 + 206}] [expr {$py - 400}] [expr {3947 + 366}] [expr {$py + 400}]

mos XMS1 pfet_01v8 0.5 20 6679 $py
tap [expr {6679 - 2029}] [expr {$py - 30}] [expr {$py + 30}]
r metal1 [expr {6679 + 2006}] [expr {$py - 50}] [expr {6679 + 2166}] [expr {$py + 50}]
r metal1 [expr {6679 - 100}] [expr {$py + 91}] [expr {6679 + 100}] [expr {$py + 170}]
v via1 [expr {6679 - 40}] [expr {$py + 100}] [expr {6679 + 40}] [expr {$py + 165}]
r metal2 [expr {6679 - 60}] [expr {$py + 90}] [expr {6679 + 60}] [expr {$py + 460}]

r nwell 50 [expr {$py - 1019}] 8900 [expr {$py + 1019}]

# pfet row bars
bar core_p [expr {643 - 320}] [expr {$py - 915}] [expr {$py - 560}]
bar copy_n [expr {643 + 400}] [expr {$py + 560}] [expr {$py + 760}]
bar core_n [expr {1729 + 400}] [expr {$py + 260}] [expr {$py + 460}]
bar copy_p [expr {3947 - 260}] [expr {$py - 300}] [expr {$py - 160}]
bar start [expr {6679 - 2060}] [expr {$py - 45}] [expr {$py + 45}]

# rings up to the vin strap
foreach {x top} [list 100 900 1186 900 2272 900 3358 900 3604 540 4290 540 4536 190 8822 190] {
    r metal1 [expr {$x - 23}] [expr {$py + $top}] [expr {$x + 23}] 17270
}
r metal1 77 17150 [expr {[line VIN] + 70}] 17270
v via1 [expr {[line VIN] - 70}] 17160 [expr {[line VIN] + 70}] 17260
v via2 [expr {[line VIN] - 40}] 17160 [expr {[line VIN] + 40}] 17260

# channel lines
foreach {net y1 y2} {VSS 8300 11120 VIN 7900 17270 core_n 14625 16560 core_p 12900 15540 start 12680 16140
                     copy_n 13220 16860 copy_p 12300 15940 core_r 13500 15760} {
    set x [line $net]
    r metal3 [expr {$x - 70}] $y1 [expr {$x + 70}] $y2
}

# core resistor: three bars, core_r on the top of the first, vss at the bottom of the last
set rx 14500
device XR sky130_fd_pr__res_high_po_1p41 w 1.41 l 70.96 nx 3 guard 1 viagl 100 viagr 100
place XR $rx $ry
r metal1 [expr {$rx - 247}] [expr {$ry - 7400}] [expr {$rx - 131}] [expr {$ry - 7200}]
r metal1 [expr {$rx + 131}] [expr {$ry + 7200}] [expr {$rx + 247}] [expr {$ry + 7400}]
r metal1 [expr {$rx + 509}] [expr {$ry - 7400}] [expr {$rx + 609}] [expr {$ry - 7200}]
v via1 [expr {$rx - 438}] 15600 [expr {$rx - 318}] 15740
r metal2 [expr {[line core_r] - 70}] 15580 [expr {$rx - 300}] 15760
v via2 [expr {[line core_r] - 40}] 15590 [expr {[line core_r] + 40}] 15750

# filter chains: serpentine, top joints between odd and even bars, bottom joints between even and odd
proc chain {name x nx} {
    set half [expr {($nx - 1) * 83}]
    for {set i 0} {$i < $nx - 1} {incr i} {
        set x1 [expr {$x - $half + 166 * $i + 25}]
        set x2 [expr {$x1 + 116}]
        if {$i % 2 == 0} { r metal1 $x1 [expr {$::ry - 6300}] $x2 [expr {$::ry - 6100}] } else { r metal1 $x1 [expr {$::ry + 6100}] $x2 [expr {$::ry + 6300}] }
    }
}
set nbx 16184
device XRN sky130_fd_pr__res_high_po_0p35 w 0.35 l 60 nx 7 guard 1 viagl 100 viagr 100
place XRN $nbx $ry
chain XRN $nbx 7
set pbx 18209
device XRP sky130_fd_pr__res_high_po_0p35 w 0.35 l 60 nx 9 guard 1 n_guard 1 viagl 100 viagr 100
place XRP $pbx $ry
chain XRP $pbx 9

# copy_n to the top of the first nbias bar
set x [expr {$nbx - 498}]
tap $x 14520 14680
r metal2 [expr {[line copy_n] - 70}] 14500 [expr {$x + 40}] 14700
v via2 [expr {[line copy_n] - 40}] 14510 [expr {[line copy_n] + 40}] 14690

# copy_p to the top of the first pbias bar
set x [expr {$pbx - 664}]
tap $x 14700 14790
r metal2 [expr {[line copy_p] - 70}] 14850 [expr {$x + 40}] 15010
r metal2 [expr {$x - 40}] 14690 [expr {$x + 40}] 15010
v via2 [expr {[line copy_p] - 40}] 14860 [expr {[line copy_p] + 40}] 15000

# resistor rings: vss to the core and nbias rings, vin to the pbias well
r metal2 [expr {[line VSS] - 70}] 8300 [expr {$nbx - 616}] 8500
v via2 [expr {[line VSS] - 40}] 8310 [expr {[line VSS] + 40}] 8490
tap [expr {$rx - 632}] 8320 8480
tap [expr {$nbx - 646}] 8320 8480
r metal2 [expr {[line VIN] - 70}] 7900 [expr {$pbx - 843}] 8100
v via2 [expr {[line VIN] - 40}] 7910 [expr {[line VIN] + 40}] 8090
tap [expr {$pbx - 873}] 7920 8080

# filter capacitors, two units each; top plates reach metal3 pads below the cell through via3
set cy 5000
foreach {name x} {XCN 2500 XCP 7700} {
    device $name sky130_fd_pr__cap_mim_m3_1 w 22.58 l 22.58 nx 1 ny 2
    place $name $x $cy
    r metal4 [expr {$x - 250}] -290 [expr {$x - 40}] 260
    v via3 [expr {$x - 230}] -270 [expr {$x - 60}] -50
}

# bottom plates: vss and vin through metal2 under the plates
r metal2 4640 9000 [expr {[line VSS] + 70}] 9200
v via2 4660 9010 4800 9190
v via2 [expr {[line VSS] - 40}] 9010 [expr {[line VSS] + 40}] 9190
r metal2 9840 8600 [expr {[line VIN] + 70}] 8800
v via2 9860 8610 10000 8790
v via2 [expr {[line VIN] - 40}] 8610 [expr {[line VIN] + 40}] 8790

# nbias and pbias from the chain ends to the top plate pads
set x [expr {$nbx + 498}]
tap $x 2050 2250
r metal2 [expr {$x - 50}] -250 [expr {$x + 50}] 2270
r metal2 2470 -250 [expr {$x + 50}] -100
v via2 2490 -240 2610 -110
set x [expr {$pbx + 664}]
tap $x 2050 2250
r metal2 [expr {$x - 50}] -500 [expr {$x + 50}] 2270
r metal2 7570 -500 [expr {$x + 50}] -350
v via2 7590 -490 7710 -360

# ports on the bottom edge
pin NBIAS metal3 2054 -700 2654 30
pin PBIAS metal3 7154 -700 7754 30
r metal3 400 -300 800 400
pin VSS metal3 400 -700 800 -300
r metal3 9500 -300 9900 400
pin VIN metal3 9500 -700 9900 -300

finish tetrel_bias
quit -noprompt
