tetrel steps: load steps over the full range with 1 us edges
.include ../cells/tetrel_ldo.spice

vsup sup 0 {vdd}
rsup sup vin_l 10m
lsup vin_l vin 1n
vref vref 0 {vref}
xldo vin vout vout vref 0 tetrel_ldo
cl vout 0 {cload}

* electronic load as in the loop bench: the setting in amperes above 1 V, resistive below
bload vout 0 i = v(setting) * min(1, max(v(vout), 0))

* 0.1 mA to 10 mA, 10 mA to 0, 0 to 10 mA, 10 mA to 5 mA, 5 mA to 0.5 mA
* the rises get 250 us, since at ss_cold the output takes about 120 us to come back within 1 %
vsetting setting 0 pwl(0 0.1m 20u 0.1m 21u 10m 270u 10m 271u 0 370u 0 371u 10m 620u 10m 621u 5m
+ 680u 5m 681u 0.5m)

.control
set num_threads=1
save v(vout) v(xldo.xldo.xcore.xstart.ss_deg)

* settled state at the first load
* the supply is switched on with the load held at 0.1 mA, and the end state becomes .nodeset
* lines in a copy of this deck, whose operating point starts the steps; ngspice's shell drops
* quotes, commas and redirection, hence the plain sed words
alter @vsetting[pwl] = [ 0 1e-4 1 1e-4 ]
tran 1u 0.6m uic
wrnodev settled.ic
shell sed -i -e s/^.ic/.nodeset/ settled.ic
shell cp run.sp settled.sp
shell sed -i -e /^.control/Q -e 1rsettled.ic settled.sp
source settled.sp

* the steps
set wr_singlescale
set wr_vecnames
save v(vout) v(xldo.xldo.xcore.xstart.ss_deg)
tran 20n 740u
linearize
wrdata steps.txt v(vout) v(xldo.xldo.xcore.xstart.ss_deg)
echo 20e-6 270e-6 370e-6 620e-6 680e-6 > step_edges.txt
.endc
.end
