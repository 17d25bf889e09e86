tetrel load step: 0.5 mA to 5 mA in 1 us and back 60 us later, 100 pF
.include ../cells/tetrel_ldo.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin_l 10m
lsup vin_l vin 1n
vref vref 0 {vref}
xldo vin vout vout vref 0 tetrel_ldo
cl vout 0 100p
il vout 0 pwl(0 0 400u 0 410u 0.5m 700u 0.5m 701u 5m 760u 5m 761u 0.5m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 20n 820u uic
linearize
wrdata load_step.txt v(vout)
echo 700e-6 > step_start.txt
echo 760e-6 > release_start.txt
.endc
.end
