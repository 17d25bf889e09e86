tetrel ea: dc gain over the output window
.param vref=0.6 step=1m

* supply and bias references
vdd vin 0 {vdd}
ipbias pbias 0 1u
XMPBIAS pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
inbias vin nbias 1u
XMNBIAS nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* two copies, inputs apart by one step, outputs held together
vplus inplus 0 {vref + step/2}
vminus inminus 0 {vref - step/2}
vtap tap 0 {vref}
rtapplus tap innplus 60k
rtapminus tap innminus 60k
xplus vin 0 inplus innplus eplus nbias pbias tetrel_ea
xminus vin 0 inminus innminus eminus nbias pbias tetrel_ea
vout eplus 0 0.75
vjoin eminus eplus 0

.control
set num_threads=1
save i(vout) i(vjoin) v(vin)
dc vout 0.3 1.75 5m
let iplus = i(vout) - i(vjoin)
let iminus = i(vjoin)
let gm = (iplus - iminus)/1m
let imean = (iplus + iminus)/2
let gout = -deriv(imean)
let gain_db = db(abs(gm)/(abs(gout) + 1e-15))
let vtop = v(vin)[0] - 0.45
meas dc gain_min_db min gain_db from=0.5 to=$&vtop
meas dc gain_mid_db find gain_db at=0.75
let gm_abs_us = 1e6 * abs(gm)
meas dc gm_us find gm_abs_us at=0.75
.endc
.end
