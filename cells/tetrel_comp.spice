* tetrel_comp
.subckt tetrel_comp A PG VOUT VSS

* rc ladder, a to vout
* the gain from vout to a falls from about 25 to 1.7 in three steps instead of one, which
* keeps its phase lag under 40 deg at every crossover; keep the steps apart when resizing
XRz1 A X1 VSS sky130_fd_pr__res_high_po w=0.69 l=3 $ 1.9 kOhm with its heads, high-frequency gain
XCc1a X1 VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 2 x 20 pF
XCc1b X1 VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XRz2 X1 X2 VSS sky130_fd_pr__res_high_po w=0.69 l=24 $ 12 kOhm, mid-band gain for the load step
XCc2a X2 VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 4 x 20 pF
XCc2b X2 VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCc2c X2 VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCc2d X2 VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XRz3 X2 X3 VSS sky130_fd_pr__res_high_po w=0.69 l=120 $ 57 kOhm
XCc3a X3 VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 7 x 20 pF, low step below the 1 uF crossover
XCc3b X3 VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCc3c X3 VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCc3d X3 VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCc3e X3 VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCc3f X3 VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCc3g X3 VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* miller around the pass device
* kept small: with 0.1 mA the replica puts the pass-gate pole at gm_r / Cp, near 1 MHz
XCp PG VOUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, holds 10 pF at 10 mA

* dc load at a
* sets the dc gain from vout to a near 25, so the ladder's first step stays shallow at 1 uF;
* it draws 3 uA to 7 uA through mc on top of i_b
XRa A VSS VSS sky130_fd_pr__res_high_po w=0.69 l=240 $ 114 kOhm

* wire loads
Cw_x1 X1 VSS 20f
Cw_x2 X2 VSS 20f
Cw_x3 X3 VSS 20f
.ends tetrel_comp
