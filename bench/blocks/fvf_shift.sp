tetrel flipped voltage follower: level shift and pass-gate sink at a fixed operating point
vin vin 0 {vdd}
vout vout 0 1.2
vset vset 0 0.64
va a 0 0.7
vpg pg 0 0.6

* bias units as the bias block gives them
ipbias pbias 0 1u
xmpbias pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
inbias vin nbias 1u
xmnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xfvf vin vout vset a a_shift a_shift vout pg 0 nbias pbias tetrel_fvf

.control
set num_threads=1
op
let shift = v(a_shift) - v(a)
let sink = 1e6 * i(vpg)
let mc = -1e6 * i(va)
print shift sink mc
echo "shift_v = $&shift"
echo "pg_sink_ua = $&sink"
echo "a_current_ua = $&mc"
.endc
.end
