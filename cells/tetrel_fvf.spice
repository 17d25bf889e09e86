* tetrel_fvf
.subckt tetrel_fvf VIN VOUT VSET A A_SHIFT GM5 SM5 PG VSS NBIAS PBIAS

* control transistor, own well on vout
XMc A VSET VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ wide for vset near 0.5 V at ss, -40 C, long for gain at a
XMib A NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ i_b near 48 uA, 40 units; its gm_c sets the drive's gain within a load step

* level shift, a to the m5 gate
* vsd(mc) is vsg(m5) plus about 0.11 V; the shift follows the bias current times a poly resistor, so it
* is largest at ff, 105 C, where m5 needs the least gate drive, and smallest at ss, -40 C
XMsh A_SHIFT PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA, one pbias unit
XRsh A_SHIFT A VSS sky130_fd_pr__res_high_po w=0.69 l=230 $ 109 kOhm
XCsh A_SHIFT A sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ 3.6 pF, over ten times the m5 gate, keeps the shift flat in frequency

* gate drive
* m5 has its well on its own source, so the loop probe that holds SM5 breaks the body path as well
XM5 M GM5 SM5 SM5 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA at 10 mA, ss, -40 C
XM7 M M VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ mirror input, ratio 4 to m8
XMbl M NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA bleed swallows m5 leakage at ff, 105 C
XM8a PG M VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ saturated with pg at 0.35 V
XM8b PG M VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMfl PG NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ floor 0.12 uA

* pass-gate load
* at light load the replica carries a few microamperes and its gm alone puts the pass-gate pole on the
* shunt crossover; the resistor adds 14 uS there and sets the gain from m8 to the pass device
XRpg VIN PG VSS sky130_fd_pr__res_high_po w=0.69 l=148 $ 70 kOhm, 9 uA at tt with no load; 20 kOhm keeps the start-up sink from starting a light load at ss, -40 C

* light-load fold
* two pass units with the drain near 0.6 V, so at light load they carry more of the pass current than the
* diode replica; their current, limited by a pbias source, leaves m through mnm, so pg gains conductance
* through the mirror at light load while m8 carries none of it at 10 mA
XMrf1 D PG SF VIN sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pass unit, tracks the array
XMrf2 D PG SF VIN sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMlf SF PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 40 pbias units; limits the fold to 19 uA at ss_cold, 45 uA at ff_hot
XMnd D D VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ fold diode, near 0.6 V at the limit
XMnm M D VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ all of the fold current out of m

.ends tetrel_fvf
