tetrel noise: output noise density, 10 Hz to 100 kHz
.include ../cells/tetrel_ldo.spice

vsup sup 0 {vdd}
rsup sup vin_l 10m
lsup vin_l vin 1n
vref vref 0 dc {vref} ac 1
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
noise v(vout) vref dec 20 10 100k 1
setplot noise1
wrdata noise.txt all
.endc
.end
