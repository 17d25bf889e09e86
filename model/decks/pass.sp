model block: pass array and replica
.include header.spice
.include cells.spice
.include operating.spice

vin vin 0 {vdd}
vout vout 0 1.2
vpg pg 0 {pg_op}
xdut vin vout pg tetrel_pass

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gate from off to full drive at drain voltages from near dropout to the whole supply
dc vpg 0 1.8 0.02 vout 0 1.5 0.05
let ip = i(vout)
let ir = i(vpg)
wrdata pass_dc.txt ip ir v(pg) v(vout)
.endc
.end
