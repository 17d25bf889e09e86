* tetrel_comp
.subckt tetrel_comp A PG VOUT VSS

* miller with nulling resistor, a to vout
XRz A X VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kOhm, limits the gain from vout to a at high frequency
XCa1 X VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 10 x 20 pF, zero below the 1 uF crossover at 10 mA
XCa2 X VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCa3 X VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCa4 X VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCa5 X VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCa6 X VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCa7 X VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCa8 X VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCa9 X VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCa10 X VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* miller around the pass device
XCp PG VOUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, holds the 10 pF load below the mirror and pass-gate poles

* wire loads
Cw_x X VSS 20f
.ends tetrel_comp
