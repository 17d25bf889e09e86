ea slew rate on c_set
* corner.spice in the run folder picks the models and vdd
.include corner.spice
.include ../../cells/tetrel_ea.spice
.param vref=0.6 eset=0.75 swing=0.15

* supply and bias references
vdd vin 0 {vdd}
ipbias pbias 0 1u
XMPBIAS pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
inbias vin nbias 1u
XMNBIAS nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference steps by twice the linear range, loop closed through half of E
vref inp 0 pulse({vref - swing} {vref + swing} 100u 1u 1u 400u 1m)
btap tap 0 v = {vref} + 0.5*(v(e) - {eset})
rtap tap inn 60k

* gate buffer input
XMFOLLOW vin e vset 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
ifollow vset 0 10u

xea vin 0 inp inn e nbias pbias tetrel_ea

.control
set num_threads=1
save v(e)
tran 0.2u 1m
let slope = deriv(v(e))
meas tran rise_slope max slope from=100u to=500u
meas tran fall_slope min slope from=500u to=1m
let rise_v_per_ms = rise_slope/1e3
let fall_v_per_ms = -fall_slope/1e3
echo "rise_v_per_ms = $&rise_v_per_ms"
echo "fall_v_per_ms = $&fall_v_per_ms"
meas tran e_low_v avg v(e) from=80u to=100u
meas tran e_high_v avg v(e) from=480u to=500u
meas tran settled when v(e)=0.99*e_high_v+0.01*e_low_v rise=1 from=100u
let settle_rise_us = (settled - 100e-6)*1e6
echo "settle_rise_us = $&settle_rise_us"
.endc
.end
