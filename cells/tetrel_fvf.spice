* tetrel_fvf
.subckt tetrel_fvf VIN VOUT VSET A GM5 SM5 PG VSS NBIAS PBIAS VREF FB

* control transistor, own well on vout
XMc A VSET VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ wide for vset above 0.5 V at ss, -40 C, long for gain at a
XMib A NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ i_b 30 uA, 30 units

* gate drive
XM5 M GM5 SM5 VOUT sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 100 uA at 10 mA with a above 0.2 V
XM7 M M VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ mirror input
XMbl M NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA bleed swallows m5 leakage at ff, 105 C
XM8a PG M VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ ratio 2, saturated with pg at 0.3 V
XM8b PG M VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMfl PG NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ floor 0.12 uA, 50 times it stays well below i_b + divider

* start-up sink, on while fb is more than about 80 mV below vref
* the 8:1 pair offset puts the threshold near 1.04 V, where m5 alone can carry the full load
XSt ST_TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA tail
XSa ST FB ST_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 x wider: sets the offset
XSb ST_D VREF ST_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSl ST_D ST_D VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XSm ST ST_D VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMss PG ST VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the pass gate low

* wire loads
Cw_a A VSS 10f
Cw_m M VSS 10f
Cw_pg PG VSS 20f
Cw_vset VSET VSS 10f
Cw_st ST VSS 5f
.ends tetrel_fvf
