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

* settled state as the starting guess of the dc search
* at ss, -40 C with 10 mA newton, gmin and source stepping fail from the default guess, so the
* supply is stepped on in a 0.6 ms transient and its end state becomes .nodeset lines in a copy
* of this deck; ngspice's shell drops quotes, commas and redirection, hence the plain sed words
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
noise v(vout) vref dec 20 10 100k 1
setplot noise1
wrdata noise.txt all
.endc
.end
