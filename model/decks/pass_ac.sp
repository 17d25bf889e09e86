model block: pass gate capacitances at the operating point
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
op
alter vpg ac = 1
ac dec 10 1k 100meg
let ig = i(vpg)
let id = i(vout)
wrdata pass_ac.txt ig id
alter vpg ac = 0
alter vout ac = 1
ac dec 10 1k 100meg
let ig = i(vpg)
let id = i(vout)
wrdata pass_out.txt ig id
.endc
.end
