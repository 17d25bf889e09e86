ea operating point and offset
* corner.spice in the run folder picks the models, vdd and any mismatch seed
.include corner.spice
.include ../../cells/tetrel_ea.spice
.param vref=0.6 eset=0.75

* supply and bias references
vdd vin 0 {vdd}
vsupply vin supply 0
ipbias pbias 0 1u
XMPBIAS pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
inbias vin nbias 1u
XMNBIAS nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference and divider tap, closed through half of E as in the regulator
vref inp 0 {vref}
btap tap 0 v = {vref} + 0.5*(v(e) - {eset})
rtap tap inn 60k

* gate buffer input
XMFOLLOW vin e vset 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
ifollow vset 0 10u

xea supply 0 inp inn e nbias pbias tetrel_ea

.control
set num_threads=1
save v(e) v(inp) v(inn) i(vsupply) v(xea.tail) v(xea.sourcep) v(xea.foldp) v(xea.foldn) v(xea.mirror) v(xea.loadp) v(xea.loadn) v(xea.ncas) v(xea.pcas) v(xea.nsink) v(vin)
tran 1u 1m
meas tran supply_a avg i(vsupply) from=0.9m to=1m
meas tran inn_v avg v(inn) from=0.9m to=1m
meas tran e_v avg v(e) from=0.9m to=1m
let iq_ua = supply_a*1e6
let vos_mv = (inn_v - v(inp)[0])*1e3
echo "iq_ua = $&iq_ua"
echo "vos_mv = $&vos_mv"
let last = length(v(e)) - 1
let vin_v = v(vin)[last]
let tail_v = v(xea.tail)[last]
let source_v = v(xea.sourcep)[last]
let foldp_v = v(xea.foldp)[last]
let foldn_v = v(xea.foldn)[last]
let mirror_v = v(xea.mirror)[last]
let loadp_v = v(xea.loadp)[last]
let loadn_v = v(xea.loadn)[last]
let ncas_v = v(xea.ncas)[last]
let pcas_v = v(xea.pcas)[last]
let nsink_v = v(xea.nsink)[last]
print vin_v tail_v source_v foldp_v foldn_v mirror_v loadp_v loadn_v ncas_v pcas_v nsink_v
.endc
.end
