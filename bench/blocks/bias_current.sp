tetrel bias: unit currents on nbias and pbias after a supply ramp
vsupply vin 0 pwl(0 0 100u {vdd})
xbias vin 0 nbias pbias tetrel_bias

* unit devices, drains held at 0.6 V
xun drain_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit_n drain_n 0 0.6
xup drain_p pbias vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vunit_p drain_p 0 0.6

.control
set num_threads=1
save v(vin) i(vunit_n) i(vunit_p) i(vsupply)
tran 50n 300u 0 200n uic

meas tran unit_n avg i(vunit_n) from=280u to=300u
meas tran unit_p avg i(vunit_p) from=280u to=300u
meas tran supply avg i(vsupply) from=280u to=300u
let share_n = i(vunit_n) / unit_n
let share_p = i(vunit_p) / unit_p
meas tran start_n find v(vin) when share_n=0.5 cross=1 td=1u
meas tran start_p find v(vin) when share_p=0.5 cross=1 td=1u
let error_n = abs(share_n - 1)
meas tran last_n when error_n=0.01 cross=last

let unit_n_ua = -unit_n * 1e6
let unit_p_ua = unit_p * 1e6
let supply_ua = -supply * 1e6
let settle_n_us = last_n * 1e6
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "supply_ua = $&supply_ua"
echo "start_n_v = $&start_n"
echo "start_p_v = $&start_p"
echo "settle_n_us = $&settle_n_us"
.endc
.end
