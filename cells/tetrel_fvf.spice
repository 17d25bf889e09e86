* tetrel_fvf
.subckt tetrel_fvf VIN VOUT VSET A GM5 SM5 PG VSS NBIAS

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

* wire loads
Cw_a A VSS 10f
Cw_m M VSS 10f
Cw_pg PG VSS 20f
Cw_vset VSET VSS 10f
.ends tetrel_fvf
