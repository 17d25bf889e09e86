* tetrel_comp
.subckt tetrel_comp A PG VOUT VSS

* rc ladder, a to vout
* the gain from vout to a falls from about 35 to 1 in three steps; the ladder still lags about 45 deg to
* 55 deg at the crossovers with 100 nF to 1 uF and with 10 pF at 10 mA
XRz1 A X1 VSS sky130_fd_pr__res_high_po w=2.85 l=9.8 $ 1.26 kOhm with its heads, so gm_c rz1 at 10 mA stays within about a tenth of its value with i_b at 37 uA; its pole with node a sets the 10 mA, 10 pF margin
XCc1 X1 VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=40 $ 73 pF, rz1 cc1 near 1.7 MHz
XRz2 X1 X2 VSS sky130_fd_pr__res_high_po w=0.69 l=14.81 $ 7.5 kOhm, mid-band gain for the load step
XCc2 X2 VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=44 $ 80 pF
XRz3 X2 X3 VSS sky130_fd_pr__res_high_po w=0.69 l=63.4 $ 30 kOhm, third step: its zero near 26 kHz lifts the 100 nF to 1 uF crossovers
XCc3 X3 VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=110 $ 200 pF

* miller around the pass device
XCp PG VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ 5.5 pF, holds 10 pF at 10 mA

* dc load at a
XRa A VSS VSS sky130_fd_pr__res_high_po w=0.69 l=150.16 $ 71 kOhm, dc gain from vout to a near 35
.ends tetrel_comp
