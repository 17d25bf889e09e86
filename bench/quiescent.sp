tetrel quiescent current: input current with no load, from a transient
.include ../cells/tetrel_ldo.spice

vsup vin 0 pwl(0 0 10u {vdd})
vref vref 0 {vref}
xldo vin vout vout vref 0 tetrel_ldo
cl vout 0 100p

* gear integration: trapezoidal ringing in the supply current of the extracted capacitances is larger than the settling bound
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsup) v(vout)
tran 0.2u 700u uic
linearize
wrdata quiescent.txt i(vsup) v(vout)
.endc
.end
