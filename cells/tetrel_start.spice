* tetrel_start
.subckt tetrel_start VIN VOUT PG E VSET FB VREF VSS NBIAS PBIAS

* bias detector
* nr stays high until the nbias sink beats the resistor, at about 3/4 of its final current
XRu VIN NR VSS sky130_fd_pr__res_high_po w=0.35 l=600 $ 0.6 MOhm, 3 uA
XRd NR NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA once the bias is up

* held off until the bias is up
* a comparator fired on a settling tail lets go too late, so the sink is held off. Without its
* sink the buffer lets vset ride up with vout through the gate of mc, and at 105 C m5 then lets
* the output follow the input ramp, so vset is pulled down as well.
XSx ST NR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRv VSET NR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator input, lead from vout
XRl FB FBL VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ 500 kOhm
XCl FBL VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 100 ns lead

* comparator, on while fb is more than about 45 mV below vref
* the 4:1 pair offset puts the threshold near 1.11 V, where m5 alone can carry the full load
XSt ST_TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA tail
XSf ST_FAST NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA while the sink is on
XSg ST_TAIL ST ST_FAST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSa ST FBL ST_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 x wider: sets the offset
XSb ST_D VREF ST_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSl ST_D ST_D VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XSm ST ST_D VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink on the pass gate
XMss PG ST SS_DEG VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.45 mA or more at ss, -40 C for the 120 Ohm start-up
XRss SS_DEG VSS VSS sky130_fd_pr__res_high_po w=2.85 l=3.35 $ 0.53 kOhm with its heads: limits the sink at ff, 105 C

* rate limit
* the comparator's pmos mirror lets go slowly, and with a light load the sink would carry the
* output far past the threshold. The sink is cut while vout rises faster than about 0.5 V/us.
XCr RATE VOUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XRq RATE PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.13 uA
XRn RATE RATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rests just under threshold, 0.3 MOhm
XSr ST RATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 nA at rest, under the slow tail

* switch drive
* the boost and the clamp act only while the sink is well on; with the pull-up from pbias
* they also acted with the comparator half on, which left a dc state at 1.03 V at ss, -40 C
XIp STB ST VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn STB ST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* e boost, limited to the e that would hold vout where it is now
* emax = vout - vsg(mc) + vgs(native), from replicas at the current densities of mc and the buffer
XBs BSRC PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 uA boost
XBw BST STB BSRC VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost switch
XBn BST GC E VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as the buffer, 10 uA
XGs GC PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
XG1 GC GC GM VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the buffer density, about 60 mV of margin
XG2 GM GM Z VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRc Z Z VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mc density at 1 uA
XZs Z NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA

* e clamp
* a copy of mc at 1/30 compares vset with vout. The part of the 1 uA reference that it does not
* carry is mirrored 20 times onto e, so e cannot rise far past the value at which mc carries
* i_b, whatever the ea does.
XKr KREF PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
XKw K STB KREF VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp switch
XKc D VSET VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mc density
XKd D D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKm K D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKn K K VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the difference
XKo E K VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 units, 20 uA at most

.ends tetrel_start
