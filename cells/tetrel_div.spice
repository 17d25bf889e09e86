* tetrel_div
.subckt tetrel_div SNS FB VSS
* four 30 kOhm units, interleaved t1 b1 t2 b2 between two dummies in layout
XRt1 SNS T1 VSS sky130_fd_pr__res_high_po w=0.69 l=63 $ 10 uA at 1.2 V
XRt2 T1 FB VSS sky130_fd_pr__res_high_po w=0.69 l=63
XRb1 FB B1 VSS sky130_fd_pr__res_high_po w=0.69 l=63
XRb2 B1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=63
.ends tetrel_div
