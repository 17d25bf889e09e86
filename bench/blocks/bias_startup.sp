* bias block start-up from all nodes at zero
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
Vsupply supply 0 pwl(0 0 10u {vdd})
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
save i(vunit_n) i(vunit_p) i(vblock) v(xbias.start) @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id]
tran 20n 200u 0 100n uic

meas tran unit_n avg i(vunit_n) from=180u to=200u
meas tran unit_p avg i(vunit_p) from=180u to=200u
meas tran supply avg i(vblock) from=180u to=200u
meas tran kick avg @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id] from=180u to=200u
meas tran kick_gate avg v(xbias.start) from=180u to=200u
meas tran peak max i(vblock) from=0 to=40u
let error_n = abs(i(vunit_n) / unit_n - 1)
let error_p = abs(i(vunit_p) / unit_p - 1)
meas tran last_n when error_n=0.01 cross=last
meas tran last_p when error_p=0.01 cross=last

let unit_n_ua = unit_n * 1e6
let unit_p_ua = unit_p * 1e6
let supply_ua = supply * 1e6
let supply_peak_ua = peak * 1e6
let startup_pa = kick * 1e12
let startup_gate_mv = kick_gate * 1e3
let settle_n_us = (last_n - 10u) * 1e6
let settle_p_us = (last_p - 10u) * 1e6
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "supply_ua = $&supply_ua"
echo "supply_peak_ua = $&supply_peak_ua"
echo "startup_pa = $&startup_pa"
echo "startup_gate_mv = $&startup_gate_mv"
echo "settle_n_us = $&settle_n_us"
echo "settle_p_us = $&settle_p_us"
.endc
.end
