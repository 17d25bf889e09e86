* tetrel_fvf
.subckt tetrel_fvf VIN VOUT VSET A GM5 SM5 PG VSS NBIAS PBIAS VREF FB E

* control transistor, own well on vout
XMc A VSET VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ wide for vset above 0.5 V at ss, -40 C, long for gain at a
XMib A NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ i_b 30 uA, 30 units

* preload
* keeps 25 uA more in the pass device at no load, so the pass-gate and mirror poles stay clear of the
* shunt crossover when the load is light
XMpl VOUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 25 units

* gate drive
XM5 M GM5 SM5 VOUT sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.3 mA at 10 mA with a above 0.2 V at ss, -40 C
XM7 M M VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ mirror input, short for low gate load
XMbl M NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA bleed swallows m5 leakage at ff, 105 C
XM8a PG M VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ ratio 2, saturated with pg at 0.35 V
XM8b PG M VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMfl PG NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ floor 0.12 uA, 25 times it stays well below i_b + divider

* start-up sink, on while fb is more than about 45 mV below vref
* the 4:1 pair offset puts the threshold near 1.11 V, where m5 alone can carry the full load
* the tail rises to about 5 uA while the sink is on, so the sink lets go within tens of ns
XSt ST_TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA tail
XSf ST_FAST NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA fast tail
XSg ST_TAIL ST ST_FAST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on with the sink
XSa ST FB ST_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 x wider: sets the offset
XSb ST_D VREF ST_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSl ST_D ST_D VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XSm ST ST_D VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMss PG ST SS_DEG VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pulls the pass gate low
XRss SS_DEG VSS VSS sky130_fd_pr__res_high_po w=2 l=2 $ 0.53 kOhm with its heads: limits the sink at ff, 105 C

* e boost while the sink is on, limited to the e that would hold vout where it is now
* emax = vout - vsg(mc) + vgs(native), from replicas at the current densities of mc and the buffer,
* so the shunt loop takes over at the release without a dip and e cannot wind up
XIp STB ST VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn STB ST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBs BSRC PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 uA boost
XBw BST STB BSRC VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost switch
XBn BST GC E VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as the buffer, 10 uA
XGs GC PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
XG1 GC GC GM VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the buffer density, about 60 mV of margin
XG2 GM GM Z VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRc Z Z VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mc density at 1 uA
XZs Z NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA

* wire loads
Cw_a A VSS 10f
Cw_m M VSS 10f
Cw_pg PG VSS 20f
Cw_vset VSET VSS 10f
Cw_st ST VSS 5f
Cw_gc GC VSS 5f
Cw_z Z VSS 5f
.ends tetrel_fvf
