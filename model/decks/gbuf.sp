model block: gate buffer, e to vset
.include header.spice
.include cells.spice
.include operating.spice

vin vin 0 {vdd}
vnb nbias 0 {nbias}
ve e 0 {e_op}
vsense vset load 0
iset load 0 0
xdut vin e vset 0 nbias tetrel_gbuf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc ve 0.3 1.7 0.02 iset -2u 2u 1u
let iout = i(vsense)
wrdata gbuf_dc.txt v(vset) v(e) iout
.endc
.end
