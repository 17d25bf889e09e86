tetrel gate buffer: shift from e to vset at 10 uA
vin vin 0 {vdd}
ve e 0 0.8
inbias vin nbias 1u
xmnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbuf vin e vset 0 nbias tetrel_gbuf

.control
set num_threads=1
op
let shift = v(e) - v(vset)
print shift v(vset)
echo "shift_v = $&shift"
.endc
.end
