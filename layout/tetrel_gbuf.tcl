# tetrel_gbuf: native follower and its sink, each in its own grounded ring

load tetrel_gbuf -force
source layout/draw.tcl

device mn sky130_fd_pr__nfet_03v3_nvt w 10 l 0.9 nf 1 guard 1 viagl 100 viagr 100
place mn -800 0
device ms sky130_fd_pr__nfet_01v8 w 20 l 2 nf 1 guard 1 viagl 100 viagr 100
place ms 800 0

# vset: follower source to sink drain
strip -681 0
strip 571 0
r metal2 -761 -80 651 80

# sink source and both rings to vss
r metal1 1052 -300 1120 300
r metal1 -524 -1150 434 -1050
stack 0 -1100 1 3
r metal3 -80 -1200 1700 -1000
r metal3 1300 -1200 1700 2700
pin VSS metal3 1300 2300 1700 2700

# gates: e on the follower, nbias on the sink
r metal1 -886 1032 -714 1400
stack -800 1320 1 3
r metal3 -1000 1320 -600 2700
pin E metal3 -1000 2300 -600 2700
r metal1 604 2032 996 2400
stack 800 2320 1 3
pin NBIAS metal3 600 2300 1000 2700

# vin on the follower drain, vset up the middle
strip -919 600
r metal2 -1700 520 -839 680
stack -1620 600 2 3
r metal3 -1820 600 -1420 2700
pin VIN metal3 -1820 2300 -1420 2700
stack 0 0 2 3
r metal3 -200 0 200 2700
pin VSET metal3 -200 2300 200 2700

finish tetrel_gbuf
quit -noprompt
