tetrel flipped voltage follower: current gain from m5 through the m7 to m8 mirror onto the pass gate
vin vin 0 {vdd}
vout vout 0 1.2
vset vset 0 0.64
va a 0 0.7

* bias units as the bias block gives them
ipbias pbias 0 1u
xmpbias pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
inbias vin nbias 1u
xmnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* m5 driven at two fixed gate-source voltages, its source and well at 1.2 V, the pass gate held at 0.7 V
* inner device names change after extraction, so only port currents are read: the current into SM5 is
* the drain current of m5 (with its well leakage), the current out of PG is what m8 and the floor sink
* less the 70 kOhm from vin. The difference between the two drive points leaves out the bleed, the
* floor, the resistor and the leakage, and their ratio is the mirror's current gain, 4 as drawn.
vsmlo smlo 0 1.2
vgmlo gmlo 0 {1.2 - 0.65}
vpglo pglo 0 0.7
xlo vin vout vset a shlo gmlo smlo pglo 0 nbias pbias tetrel_fvf

vsmhi smhi 0 1.2
vgmhi gmhi 0 {1.2 - 0.75}
vpghi pghi 0 0.7
xhi vin vout vset a shhi gmhi smhi pghi 0 nbias pbias tetrel_fvf

.control
set num_threads=1
op
let m5lo = -i(vsmlo)
let m5hi = -i(vsmhi)
let m8lo = -i(vpglo)
let m8hi = -i(vpghi)
let gain = (m8hi - m8lo) / (m5hi - m5lo)
let m5lo_ua = 1e6 * m5lo
let m5hi_ua = 1e6 * m5hi
print m5lo_ua m5hi_ua gain
echo "gain = $&gain"
.endc
.end
