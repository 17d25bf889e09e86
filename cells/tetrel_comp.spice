* tetrel_comp
.subckt tetrel_comp A PG VOUT VSS

* rc ladder, a to vout
* three steps from 71 kOhm down to Rz1, each a lag-lead pair; the third and lowest keeps the lag of
* the step from 71 kOhm under the crossovers of 100 nF to 1 uF, and the values above it keep the
* magnitude between 100 kHz and 2 MHz at least that of the two-step ladder, which sets the undershoot
XRz1 A X1 VSS sky130_fd_pr__res_high_po w=2.85 l=15.08 $ 1.86 kOhm with its heads, high-frequency gain
XCc1 X1 VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=32 $ 58 pF
XRz2 X1 X2 VSS sky130_fd_pr__res_high_po w=0.69 l=12.89 $ 6.6 kOhm
XCc2 X2 VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=37 $ 68 pF
XRz3 X2 X3 VSS sky130_fd_pr__res_high_po w=0.69 l=39.3 $ 19 kOhm
XCc3 X3 VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=131 $ 239 pF

* miller around the pass device
XCp PG VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ 5.5 pF, holds 10 pF at 10 mA

* dc load at a
XRa A VSS VSS sky130_fd_pr__res_high_po w=0.69 l=150.16 $ 71 kOhm, dc gain from vout to a near 35, which the supply rejection at 1 kHz needs
.ends tetrel_comp
