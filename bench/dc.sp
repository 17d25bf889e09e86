tetrel dc: output from a transient, no load and 10 mA
.include ../cells/tetrel_ldo.spice
.param cload=100p

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin_l 10m
lsup vin_l vin 1n
vref vref 0 {vref}
xldo vin vout vout vref 0 tetrel_ldo
cl vout 0 {cload}
il vout 0 pwl(0 0 500u 0 510u {iload})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(xldo.pg) v(xldo.xldo.xcore.vset) v(xldo.xldo.xcore.e) v(xldo.xldo.xcore.a) v(xldo.xldo.xcore.xstart.ss_deg)
tran 0.2u 900u uic
linearize
wrdata dc.txt v(vout) v(xldo.pg) v(xldo.xldo.xcore.vset) v(xldo.xldo.xcore.e) v(xldo.xldo.xcore.a) v(xldo.xldo.xcore.xstart.ss_deg)
.endc
.end
