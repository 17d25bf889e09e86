tetrel psrr: output over input ripple
.include ../cells/tetrel_ldo.spice

vsup sup 0 dc {vdd} ac 1
rsup sup vin_l 10m
lsup vin_l vin 1n
vref vref 0 {vref}
xldo vin vout vout vref 0 tetrel_ldo
cl vout 0 {cload}
* electronic load: constant current above 1 V, resistive below, so the transient that finds the
* operating point does not pull an unpowered output negative; its conductance at 1.2 V is zero
bload vout 0 i = {iload} * min(1, max(v(vout), 0))

.control
set num_threads=1

* where newton, gmin and source stepping all fail, the operating point comes from a 0.6 ms
* transient with the supply stepped on; op.txt is checked for the regulated state either way
optran 1 1 1 1u 0.6m 0
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(vout)
ac dec 20 100 1meg
wrdata psrr.txt v(vout) v(vin)
.endc
.end
