ea transconductance with the output held
* corner.spice in the run folder picks the models and vdd
.include corner.spice
.include ../../cells/tetrel_ea.spice
.param vref=0.6 eset=0.75

* supply and bias references
vdd vin 0 {vdd}
ipbias pbias 0 1u
XMPBIAS pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
inbias vin nbias 1u
XMNBIAS nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference carries the signal, divider tap at dc
vref inp 0 dc {vref} ac 1
vtap tap 0 {vref}
rtap tap inn 60k

* output held at a mid-range level, so i(vout) is the short-circuit current
vout e 0 {eset}

xea vin 0 inp inn e nbias pbias tetrel_ea

.control
set num_threads=1
save i(vout)
ac dec 20 1 10meg
let gm = i(vout)
let gm_mag = mag(gm)
meas ac gm_low find gm_mag at=10
let gm_eff_us = gm_low*1e6
echo "gm_eff_us = $&gm_eff_us"
let phase_deg = 180/pi*cph(gm)
meas ac phase_100k_deg find phase_deg at=100k
meas ac phase_1meg_deg find phase_deg at=1meg
meas ac phase_min_deg min phase_deg from=1 to=1meg
meas ac f_45deg_hz when phase_deg=-45
let gain_db = db(gm_mag/gm_low)
meas ac gain_1meg_db find gain_db at=1meg
.endc
.end
