* tetrel_ea error amplifier
.subckt tetrel_ea VIN VSS INP INN E NBIAS PBIAS

* tail
XMT TAIL PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three pbias units

* degenerated cross-quad pair
* one tail feeds the centre tap, so its noise and mismatch stay common mode
* the pair well sits on TAIL to keep body effect out of the ss_cold headroom
XRDP TAIL SOURCEP VSS sky130_fd_pr__res_high_po w=1.41 l=73.78 $ 17.3 kohm sets gm_eff, 1.41 is the narrowest kit width that matches as well as w=1
XRDN TAIL SOURCEN VSS sky130_fd_pr__res_high_po w=1.41 l=73.78 $ sets gm_eff
XMPA FOLDP INP SOURCEP TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ offset and flicker
XMPB FOLDP INP SOURCEP TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNA FOLDN INN SOURCEN TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNB FOLDN INN SOURCEN TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMDA TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ dummies
XMDB TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMDC TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMDD TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folding sinks, two degenerated units a side
XMSP1 FOLDP NSINK SINKSOURCEP1 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSP2 FOLDP NSINK SINKSOURCEP2 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSN1 FOLDN NSINK SINKSOURCEN1 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSN2 FOLDN NSINK SINKSOURCEN2 VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRSP1 SINKSOURCEP1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=212 $ sink noise
XRSP2 SINKSOURCEP2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=212
XRSN1 SINKSOURCEN1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=212
XRSN2 SINKSOURCEN2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=212

* cascodes
XMCP MIRROR NCAS FOLDP VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCN E NCAS FOLDN VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMQP MIRROR PCAS LOADP VIN sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMQN E PCAS LOADN VIN sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* mirror loads, two degenerated units a side
XMLP1 LOADP MIRROR LOADSOURCEP1 VIN sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 400 um2 a side
XMLP2 LOADP MIRROR LOADSOURCEP2 VIN sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMLN1 LOADN MIRROR LOADSOURCEN1 VIN sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMLN2 LOADN MIRROR LOADSOURCEN2 VIN sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRLP1 VIN LOADSOURCEP1 VSS sky130_fd_pr__res_high_po w=0.35 l=267 $ load noise
XRLP2 VIN LOADSOURCEP2 VSS sky130_fd_pr__res_high_po w=0.35 l=267
XRLN1 VIN LOADSOURCEN1 VSS sky130_fd_pr__res_high_po w=0.35 l=267
XRLN2 VIN LOADSOURCEN2 VSS sky130_fd_pr__res_high_po w=0.35 l=267

* sink gate, one replica unit
XMBG NSINK PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRG NSINK NSINK REPLICASOURCE VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRRG REPLICASOURCE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=212

* nmos cascode gate
XMBC NCAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRC NCAS NCAS NCASSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink drain margin
XRRC NCASSOURCE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=212

* pmos cascode gate
XRRQ VIN PCASSOURCE VSS sky130_fd_pr__res_high_po w=0.35 l=220 $ load drop and drain margin
XMRQ PCAS PCAS PCASSOURCE VIN sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode replica
XMBQ PCAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* c_set
XCSET E VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=138 $ 250 pf

.ends tetrel_ea
