tetrel output impedance: ac current into the output, loop closed
.include ../cells/tetrel_ldo.spice

vsup sup 0 {vdd}
rsup sup vin_l 10m
lsup vin_l vin 1n
vref vref 0 {vref}
xldo vin vout vout vref 0 tetrel_ldo
cl vout 0 {cload}
bload vout 0 i = {iload} * min(1, max(v(vout), 0))
iz 0 vout dc 0 ac 1

.control
set num_threads=1

* settled state as the starting guess of the dc search, as in the loop bench
tran 1u 0.6m uic
wrnodev settled.ic
shell sed -i -e s/^.ic/.nodeset/ settled.ic
shell cp run.sp settled.sp
shell sed -i -e /^.control/Q -e 1rsettled.ic settled.sp
source settled.sp
set wr_singlescale
set wr_vecnames
op
let a_op = v(xldo.xldo.xcore.a)
let e_op = v(xldo.xldo.xcore.e)
let vset_op = v(xldo.xldo.xcore.vset)
wrdata op.txt v(vout) v(vin) a_op e_op vset_op
ac dec 20 100 1meg
wrdata zout.txt v(vout)
.endc
.end
