model operating point at one load current
.include header.spice
.include ldo.spice
.include operating.spice

vsup vin 0 {vdd}
vref vref 0 {vref}
xldo vin vout vout vref 0 tetrel_ldo
iload vout 0 {iop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let a = v(xldo.xldo.xcore.a)
let e = v(xldo.xldo.xcore.e)
let vset = v(xldo.xldo.xcore.vset)
let gm5 = v(xldo.a_shift)
let pg = v(xldo.pg)
let m = v(xldo.xldo.xcore.m)
let vin = v(vin)
wrdata model_op.txt v(vout) a e vset gm5 pg m vin
.endc
.end
