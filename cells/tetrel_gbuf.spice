* tetrel_gbuf
.subckt tetrel_gbuf VIN E VSET VSS NBIAS
XMn VIN E VSET VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ native: 0.05 V to 0.21 V shift keeps e mid-range
XMs VSET NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA, 10 units
.ends tetrel_gbuf
