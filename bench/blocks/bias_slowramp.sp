* bias block start-up on a slow supply ramp
* corner.spice in the run folder picks the models and vdd
.include corner.spice
.include ../../cells/tetrel_bias.spice

* regulator loads
.subckt regulator_loads VIN VSS NBIAS PBIAS DRAIN
XN1 DRAIN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN2 DRAIN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN3 DRAIN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN4 DRAIN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN5 DRAIN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN6 DRAIN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN7 DRAIN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN8 DRAIN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN9 DRAIN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN10 DRAIN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP6 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP8 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP9 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP10 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP11 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP12 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP13 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP14 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP15 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP16 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP17 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP18 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP19 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP20 DRAIN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends regulator_loads

* supply
Vsupply supply 0 pwl(0 0 1m {vdd})
Rsupply supply supply_r 10m
Lsupply supply_r vin 1n
Vblock vin vin_block 0
Emid mid 0 vin 0 0.5

Xbias vin_block 0 nbias pbias tetrel_bias
Xloads vin 0 nbias pbias mid regulator_loads

* unit devices
XUN unit_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vunit_n mid unit_n 0
XUP unit_p pbias vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vunit_p unit_p mid 0

.control
set num_threads=1
save v(vin) i(vunit_n) i(vunit_p) i(vblock) @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id]
tran 1u 1.2m 0 1u uic

meas tran unit_n avg i(vunit_n) from=1.18m to=1.2m
meas tran unit_p avg i(vunit_p) from=1.18m to=1.2m
meas tran supply avg i(vblock) from=1.18m to=1.2m
meas tran kick avg @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id] from=1.18m to=1.2m
let share_n = i(vunit_n) / unit_n
let share_p = i(vunit_p) / unit_p
meas tran start_n find v(vin) when share_n=0.5 cross=1
meas tran start_p find v(vin) when share_p=0.5 cross=1

let unit_n_ua = unit_n * 1e6
let unit_p_ua = unit_p * 1e6
let supply_ua = supply * 1e6
let startup_pa = kick * 1e12
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "supply_ua = $&supply_ua"
echo "startup_pa = $&startup_pa"
echo "start_n_v = $&start_n"
echo "start_p_v = $&start_p"
.endc
.end
