ea open-loop response on c_set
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

* reference carries the signal
* the tap closes the loop at dc only, through a very slow low-pass
vref inp 0 dc {vref} ac 1
btap tap 0 v = {vref} + 0.5*(v(slow) - {eset})
rslow e slow 1g
cslow slow 0 1
rtap tap inn 60k

* gate buffer input
XMFOLLOW vin e vset 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
ifollow vset 0 10u

xea vin 0 inp inn e nbias pbias tetrel_ea

.control
set num_threads=1
save v(e)
ac dec 20 1m 10meg
let gain_db = db(v(e))
let phase_deg = 180/pi*cph(v(e))
meas ac dc_gain_db find gain_db at=1m
let corner_db = dc_gain_db - 3
meas ac f_pole_hz when gain_db=corner_db
meas ac f_unity_hz when gain_db=0
meas ac phase_unity_deg find phase_deg when gain_db=0
meas ac phase_100k_deg find phase_deg at=100k
meas ac phase_1meg_deg find phase_deg at=1meg
.endc
.end
