tetrel start-up: sink on the pass gate, fb 0.2 V under vref and at vref
vin vin 0 {vdd}

* bias references
ipbias pbias 0 1u
XMPBIAS pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
inbias vin nbias 1u
XMNBIAS nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vref vref 0 {vref}

* low output: fb 0.2 V under vref, the sink is on
* at ff, 105 C the 4:1 pair still balances with fb 0.1 V under vref, so the step is 0.2 V
vonout onout 0 {2 * (vref - 0.2)}
vonfb onfb 0 {vref - 0.2}
vonpg onpg 0 0.5
vone one 0 0.8
vonset onset 0 0.7
xon vin onout onpg one onset onfb vref 0 nbias pbias tetrel_start

* output in regulation: fb at vref, the sink is off
voffout offout 0 {2 * vref}
vofffb offfb 0 {vref}
voffpg offpg 0 0.5
voffe offe 0 0.8
voffset offset 0 0.7
xoff vin offout offpg offe offset offfb vref 0 nbias pbias tetrel_start

.control
set num_threads=1
op
let sink_ma = -1e3 * i(vonpg)
let off_na = -1e9 * i(voffpg)
let deg_v = v(xon.ss_deg)
print sink_ma off_na deg_v v(xon.st) v(xoff.st)
echo "sink_ma = $&sink_ma"
echo "off_na = $&off_na"
echo "deg_v = $&deg_v"
.endc
.end
