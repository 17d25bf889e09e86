* tetrel_bias beta-multiplier bias
.subckt tetrel_bias VIN VSS NBIAS PBIAS

* beta multiplier
XMN1 core_n core_n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion
XMN2A core_p core_n core_r VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ratio four
XMN2B core_p core_n core_r VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2C core_p core_n core_r VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2D core_p core_n core_r VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP1 core_n core_p VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ headroom at ss cold
XMP2 core_p core_p VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1 core_r core_r1 VSS sky130_fd_pr__res_high_po w=1.41 l=70.96 $ 16.6 kohm a unit sets 1 ua, 1.41 is the narrowest kit width that matches as well as w=1
XR2 core_r1 core_r2 VSS sky130_fd_pr__res_high_po w=1.41 l=70.96
XR3 core_r2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=70.96

* output mirrors
XMP3 copy_n core_p VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of core
XMN3 copy_n copy_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
XMN4 copy_p core_n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of core
XMP4 copy_p copy_p VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit

* start-up
* the pull-up is gated by core_n to weaken it once the core runs
XMS1 start core_n VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up
XMS2 start core_n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sense, beats pull-up
XMS3 core_p start VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ kick

* nbias filter
XRN1 copy_n nbias_1 VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ 2 us with loads
XRN2 nbias_1 nbias_2 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRN3 nbias_2 nbias_3 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRN4 nbias_3 nbias_4 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRN5 nbias_4 nbias_5 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRN6 nbias_5 nbias_6 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRN7 nbias_6 NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=60
XCN NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=22.58 l=22.58 m=2 $ 2.07 pf in two kit units, load gates add 2 pf

* pbias filter
* refer the filter to VIN (resistor well and capacitor) to keep PBIAS tracking the supply in a ramp
XRP1 copy_p pbias_1 VIN sky130_fd_pr__res_high_po w=0.35 l=60 $ 2 us with loads
XRP2 pbias_1 pbias_2 VIN sky130_fd_pr__res_high_po w=0.35 l=60
XRP3 pbias_2 pbias_3 VIN sky130_fd_pr__res_high_po w=0.35 l=60
XRP4 pbias_3 pbias_4 VIN sky130_fd_pr__res_high_po w=0.35 l=60
XRP5 pbias_4 pbias_5 VIN sky130_fd_pr__res_high_po w=0.35 l=60
XRP6 pbias_5 pbias_6 VIN sky130_fd_pr__res_high_po w=0.35 l=60
XRP7 pbias_6 pbias_7 VIN sky130_fd_pr__res_high_po w=0.35 l=60
XRP8 pbias_7 pbias_8 VIN sky130_fd_pr__res_high_po w=0.35 l=60
XRP9 pbias_8 PBIAS VIN sky130_fd_pr__res_high_po w=0.35 l=60
XCP PBIAS VIN sky130_fd_pr__cap_mim_m3_1 w=22.58 l=22.58 m=2 $ 2.07 pf in two kit units, load gates add 1 pf
.ends tetrel_bias
