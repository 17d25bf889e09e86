* bias block noise of a unit current mirrored from nbias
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
Vsupply supply 0 {vdd} ac 1
Rsupply supply supply_r 10m
Lsupply supply_r vin 1n
Vblock vin vin_block 0
Emid mid 0 vin 0 0.5

Xbias vin_block 0 nbias pbias tetrel_bias
Xloads vin 0 nbias pbias mid regulator_loads

* unit devices
XUN unit_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vunit_n mid unit_n 0
Hsense sense 0 Vunit_n 1
XUP unit_p pbias vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vunit_p unit_p mid 0

.control
set num_threads=1
noise v(sense) Vsupply dec 10 10 1e6 1

let unit_n_ua = @m.xun.msky130_fd_pr__nfet_01v8[id] * 1e6
let unit_p_ua = @m.xup.msky130_fd_pr__pfet_01v8[id] * 1e6
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
setplot noise1
let own = onoise.m.xun.msky130_fd_pr__nfet_01v8
let noise_10_pa = onoise_spectrum[0] * 1e12
let noise_1k_pa = onoise_spectrum[20] * 1e12
let block_10_pa = sqrt(onoise_spectrum[0]^2 - own[0]^2) * 1e12
let block_1k_pa = sqrt(onoise_spectrum[20]^2 - own[20]^2) * 1e12
let frequency_10 = frequency[0]
let frequency_1k = frequency[20]
echo "frequency_10_hz = $&frequency_10"
echo "frequency_1k_hz = $&frequency_1k"
echo "noise_10_pa = $&noise_10_pa"
echo "noise_1k_pa = $&noise_1k_pa"
echo "block_10_pa = $&block_10_pa"
echo "block_1k_pa = $&block_1k_pa"
.endc
.end
