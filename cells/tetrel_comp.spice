* tetrel_comp
.subckt tetrel_comp A PG VOUT VSS

* rc ladder, a to vout
* the gain from vout to a falls from about 35 to 1 in two steps; lowering it further at light load
* costs the undershoot, raising it costs the margin with 300 pF to 10 nF
XRz1 A X1 VSS sky130_fd_pr__res_high_po w=2.85 l=15.44 $ 1.9 kOhm with its heads, high-frequency gain
XCc1 X1 VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33 $ 60 pF
XRz2 X1 X2 VSS sky130_fd_pr__res_high_po w=0.69 l=14.81 $ 7.5 kOhm, mid-band gain for the load step
XCc2 X2 VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=44 $ 80 pF

* miller around the pass device
XCp PG VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ 5.5 pF, holds 10 pF at 10 mA

* dc load at a
XRa A VSS VSS sky130_fd_pr__res_high_po w=0.69 l=150.16 $ 71 kOhm, dc gain from vout to a near 35
.ends tetrel_comp
