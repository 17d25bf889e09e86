ea input-referred noise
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

* reference and divider tap
* the tap closes the loop at dc only, through a very slow low-pass
vref inp 0 dc {vref} ac 1
btap tap 0 v = {vref} + 0.5*(v(slow) - {eset})
rslow e slow 1g noisy=0
cslow slow 0 1
rtap tap inn 60k noisy=0

* gate buffer input
XMFOLLOW vin e vset 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
ifollow vset 0 10u

xea vin 0 inp inn e nbias pbias tetrel_ea

.control
set num_threads=1
noise v(e) vref dec 100 10 10k 1
setplot noise1

* input-referred power densities by group, with their flicker parts
let gain2 = (onoise_spectrum/inoise_spectrum)^2
let pair = (onoise.m.xea.xmpa.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xea.xmpb.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xea.xmna.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xea.xmnb.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_r.xea.xrdp.rbody^2 + onoise_r.xea.xrdp.rhead^2 + onoise_r.xea.xrdn.rbody^2 + onoise_r.xea.xrdn.rhead^2)/gain2
let pair_flicker = (onoise.m.xea.xmpa.msky130_fd_pr__pfet_01v8_lvt.1overf^2 + onoise.m.xea.xmpb.msky130_fd_pr__pfet_01v8_lvt.1overf^2 + onoise.m.xea.xmna.msky130_fd_pr__pfet_01v8_lvt.1overf^2 + onoise.m.xea.xmnb.msky130_fd_pr__pfet_01v8_lvt.1overf^2)/gain2
let tail = (onoise.m.xea.xmt.msky130_fd_pr__pfet_01v8^2)/gain2
let tail_flicker = (onoise.m.xea.xmt.msky130_fd_pr__pfet_01v8.1overf^2)/gain2
let sinks = (onoise.m.xea.xmsp1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xea.xmsp2.msky130_fd_pr__nfet_01v8^2 + onoise.m.xea.xmsn1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xea.xmsn2.msky130_fd_pr__nfet_01v8^2 + onoise_r.xea.xrsp1.rbody^2 + onoise_r.xea.xrsp1.rhead^2 + onoise_r.xea.xrsp2.rbody^2 + onoise_r.xea.xrsp2.rhead^2 + onoise_r.xea.xrsn1.rbody^2 + onoise_r.xea.xrsn1.rhead^2 + onoise_r.xea.xrsn2.rbody^2 + onoise_r.xea.xrsn2.rhead^2)/gain2
let sinks_flicker = (onoise.m.xea.xmsp1.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xea.xmsp2.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xea.xmsn1.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xea.xmsn2.msky130_fd_pr__nfet_01v8.1overf^2)/gain2
let cascodes = (onoise.m.xea.xmcp.msky130_fd_pr__nfet_01v8^2 + onoise.m.xea.xmcn.msky130_fd_pr__nfet_01v8^2 + onoise.m.xea.xmqp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xea.xmqn.msky130_fd_pr__pfet_01v8_lvt^2)/gain2
let cascodes_flicker = (onoise.m.xea.xmcp.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xea.xmcn.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xea.xmqp.msky130_fd_pr__pfet_01v8_lvt.1overf^2 + onoise.m.xea.xmqn.msky130_fd_pr__pfet_01v8_lvt.1overf^2)/gain2
let loads = (onoise.m.xea.xmlp1.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xea.xmlp2.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xea.xmln1.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xea.xmln2.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_r.xea.xrlp1.rbody^2 + onoise_r.xea.xrlp1.rhead^2 + onoise_r.xea.xrlp2.rbody^2 + onoise_r.xea.xrlp2.rhead^2 + onoise_r.xea.xrln1.rbody^2 + onoise_r.xea.xrln1.rhead^2 + onoise_r.xea.xrln2.rbody^2 + onoise_r.xea.xrln2.rhead^2)/gain2
let loads_flicker = (onoise.m.xea.xmlp1.msky130_fd_pr__pfet_01v8_lvt.1overf^2 + onoise.m.xea.xmlp2.msky130_fd_pr__pfet_01v8_lvt.1overf^2 + onoise.m.xea.xmln1.msky130_fd_pr__pfet_01v8_lvt.1overf^2 + onoise.m.xea.xmln2.msky130_fd_pr__pfet_01v8_lvt.1overf^2)/gain2
let bias = (onoise.m.xea.xmbg.msky130_fd_pr__pfet_01v8^2 + onoise.m.xea.xmbc.msky130_fd_pr__pfet_01v8^2 + onoise.m.xea.xmrg.msky130_fd_pr__nfet_01v8^2 + onoise.m.xea.xmrc.msky130_fd_pr__nfet_01v8^2 + onoise.m.xea.xmbq.msky130_fd_pr__nfet_01v8^2 + onoise.m.xea.xmrq.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_r.xea.xrrg.rbody^2 + onoise_r.xea.xrrg.rhead^2 + onoise_r.xea.xrrc.rbody^2 + onoise_r.xea.xrrc.rhead^2 + onoise_r.xea.xrrq.rbody^2 + onoise_r.xea.xrrq.rhead^2)/gain2
let bias_flicker = (onoise.m.xea.xmbg.msky130_fd_pr__pfet_01v8.1overf^2 + onoise.m.xea.xmbc.msky130_fd_pr__pfet_01v8.1overf^2 + onoise.m.xea.xmrg.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xea.xmrc.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xea.xmbq.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xea.xmrq.msky130_fd_pr__pfet_01v8_lvt.1overf^2)/gain2
let total = inoise_spectrum^2
let flicker = pair_flicker + tail_flicker + sinks_flicker + cascodes_flicker + loads_flicker + bias_flicker

* trapezoid from 10 hz to 7 khz, the last step cut at 7 khz
let total_sum = 0
let flicker_sum = 0
let pair_sum = 0
let pair_flicker_sum = 0
let tail_sum = 0
let tail_flicker_sum = 0
let sinks_sum = 0
let sinks_flicker_sum = 0
let cascodes_sum = 0
let cascodes_flicker_sum = 0
let loads_sum = 0
let loads_flicker_sum = 0
let bias_sum = 0
let bias_flicker_sum = 0
let k = 1
while k < length(frequency)
  let f0 = frequency[k-1]
  let f1 = frequency[k]
  if f0 lt 7000
    let df = f1 - f0
    let cut = 1
    if f1 gt 7000
      let cut = (7000 - f0)/df
    end
    let total_sum = total_sum + cut*df*(total[k-1] + (total[k-1] + cut*(total[k] - total[k-1])))/2
    let flicker_sum = flicker_sum + cut*df*(flicker[k-1] + (flicker[k-1] + cut*(flicker[k] - flicker[k-1])))/2
    let pair_sum = pair_sum + cut*df*(pair[k-1] + (pair[k-1] + cut*(pair[k] - pair[k-1])))/2
    let pair_flicker_sum = pair_flicker_sum + cut*df*(pair_flicker[k-1] + (pair_flicker[k-1] + cut*(pair_flicker[k] - pair_flicker[k-1])))/2
    let tail_sum = tail_sum + cut*df*(tail[k-1] + (tail[k-1] + cut*(tail[k] - tail[k-1])))/2
    let tail_flicker_sum = tail_flicker_sum + cut*df*(tail_flicker[k-1] + (tail_flicker[k-1] + cut*(tail_flicker[k] - tail_flicker[k-1])))/2
    let sinks_sum = sinks_sum + cut*df*(sinks[k-1] + (sinks[k-1] + cut*(sinks[k] - sinks[k-1])))/2
    let sinks_flicker_sum = sinks_flicker_sum + cut*df*(sinks_flicker[k-1] + (sinks_flicker[k-1] + cut*(sinks_flicker[k] - sinks_flicker[k-1])))/2
    let cascodes_sum = cascodes_sum + cut*df*(cascodes[k-1] + (cascodes[k-1] + cut*(cascodes[k] - cascodes[k-1])))/2
    let cascodes_flicker_sum = cascodes_flicker_sum + cut*df*(cascodes_flicker[k-1] + (cascodes_flicker[k-1] + cut*(cascodes_flicker[k] - cascodes_flicker[k-1])))/2
    let loads_sum = loads_sum + cut*df*(loads[k-1] + (loads[k-1] + cut*(loads[k] - loads[k-1])))/2
    let loads_flicker_sum = loads_flicker_sum + cut*df*(loads_flicker[k-1] + (loads_flicker[k-1] + cut*(loads_flicker[k] - loads_flicker[k-1])))/2
    let bias_sum = bias_sum + cut*df*(bias[k-1] + (bias[k-1] + cut*(bias[k] - bias[k-1])))/2
    let bias_flicker_sum = bias_flicker_sum + cut*df*(bias_flicker[k-1] + (bias_flicker[k-1] + cut*(bias_flicker[k] - bias_flicker[k-1])))/2
  end
  let k = k + 1
end

let vn_10hz_nv = 1e9*inoise_spectrum[0]
let vn_1k_nv = 1e9*inoise_spectrum[200]
let vn_10k_nv = 1e9*inoise_spectrum[300]
let vn_thermal_1k_nv = 1e9*sqrt(total[200] - flicker[200])
let vn_uvrms = 1e6*sqrt(total_sum)
let flicker_pct = 100*flicker_sum/total_sum
echo "vn_10hz_nv = $&vn_10hz_nv"
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_10k_nv = $&vn_10k_nv"
echo "vn_thermal_1k_nv = $&vn_thermal_1k_nv"
echo "vn_uvrms = $&vn_uvrms"
echo "flicker_pct = $&flicker_pct"

* shares of the integrated noise power and thermal densities at 1 khz
let share_pair_pct = 100*pair_sum/total_sum
let flicker_pair_pct = 100*pair_flicker_sum/total_sum
let thermal_pair_nv = 1e9*sqrt(pair[200] - pair_flicker[200])
echo "share_pair_pct = $&share_pair_pct"
echo "flicker_pair_pct = $&flicker_pair_pct"
echo "thermal_pair_nv = $&thermal_pair_nv"
let share_tail_pct = 100*tail_sum/total_sum
let flicker_tail_pct = 100*tail_flicker_sum/total_sum
let thermal_tail_nv = 1e9*sqrt(tail[200] - tail_flicker[200])
echo "share_tail_pct = $&share_tail_pct"
echo "flicker_tail_pct = $&flicker_tail_pct"
echo "thermal_tail_nv = $&thermal_tail_nv"
let share_sinks_pct = 100*sinks_sum/total_sum
let flicker_sinks_pct = 100*sinks_flicker_sum/total_sum
let thermal_sinks_nv = 1e9*sqrt(sinks[200] - sinks_flicker[200])
echo "share_sinks_pct = $&share_sinks_pct"
echo "flicker_sinks_pct = $&flicker_sinks_pct"
echo "thermal_sinks_nv = $&thermal_sinks_nv"
let share_cascodes_pct = 100*cascodes_sum/total_sum
let flicker_cascodes_pct = 100*cascodes_flicker_sum/total_sum
let thermal_cascodes_nv = 1e9*sqrt(cascodes[200] - cascodes_flicker[200])
echo "share_cascodes_pct = $&share_cascodes_pct"
echo "flicker_cascodes_pct = $&flicker_cascodes_pct"
echo "thermal_cascodes_nv = $&thermal_cascodes_nv"
let share_loads_pct = 100*loads_sum/total_sum
let flicker_loads_pct = 100*loads_flicker_sum/total_sum
let thermal_loads_nv = 1e9*sqrt(loads[200] - loads_flicker[200])
echo "share_loads_pct = $&share_loads_pct"
echo "flicker_loads_pct = $&flicker_loads_pct"
echo "thermal_loads_nv = $&thermal_loads_nv"
let share_bias_pct = 100*bias_sum/total_sum
let flicker_bias_pct = 100*bias_flicker_sum/total_sum
let thermal_bias_nv = 1e9*sqrt(bias[200] - bias_flicker[200])
echo "share_bias_pct = $&share_bias_pct"
echo "flicker_bias_pct = $&flicker_bias_pct"
echo "thermal_bias_nv = $&thermal_bias_nv"
.endc
.end
