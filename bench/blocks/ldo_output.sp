tetrel assembled regulator: output at 10 mA
vsup vin 0 pwl(0 0 10u {vdd})
vref vref 0 0.6
xldo vin vout vout vref 0 tetrel_ldo
cl vout 0 100p
il vout 0 pwl(0 0 400u 0 410u 10m)

.control
set num_threads=1
tran 0.2u 700u uic
meas tran vout_v avg v(vout) from=650u to=700u
meas tran iq_ua avg i(vsup) from=300u to=350u
let iq = -1e6 * iq_ua
echo "vout_v = $&vout_v"
echo "supply_ua_no_load = $&iq"
.endc
.end
