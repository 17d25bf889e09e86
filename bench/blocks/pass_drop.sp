tetrel pass array: drop at 10 mA with the gate at 0.3 V
vin vin 0 {vdd}
vpg pg 0 0.3
il vout 0 10m
xpass vin vout pg tetrel_pass

.control
set num_threads=1
op
let drop = v(vin) - v(vout)
let replica = -i(vpg)
print drop replica
echo "drop_v = $&drop"
.endc
.end
