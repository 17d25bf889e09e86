tetrel start-up: 10 us input ramp from zero, no load
.include ../cells/tetrel_ldo.spice
.param cload=100p

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin_l 10m
lsup vin_l vin 1n
vref vref 0 {vref}
xldo vin vout vout vref 0 tetrel_ldo
cl vout 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 0.1u 2m uic
linearize
wrdata startup.txt v(vout)
.endc
.end
