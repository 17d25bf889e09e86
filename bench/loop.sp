tetrel loop: outer loop broken at sns, shunt loop broken at the m5 gate
.include ../cells/tetrel_ldo.spice

vsup vin 0 {vdd}
vref vref 0 {vref}
xldo vin vout sns vref 0 pg pg a gm5 sm5 tetrel_ldo_open
cl vout 0 {cload}
* electronic load: constant current above 1 V, resistive below, so the transient that finds the
* operating point does not pull an unpowered output negative; its conductance at 1.2 V is zero
bload vout 0 i = {iload} * min(1, max(v(vout), 0))

* outer break: driven side vout, loaded side sns
vouter sns vout dc 0 ac 0
iouter 0 sns dc 0 ac 0

* shunt break at the gate-source port of m5: the gate is driven from a through the injection,
* and the voltage that the loop returns to that port is v(a) - v(vout); the gate draws only its
* capacitive current, so the voltage injection alone is used there
vshunt gm5 a dc 0 ac 0

* m5 source: tied to vout for the operating point, then held at that voltage while a copy of its
* current is drawn from vout, so its gate-source voltage is the only input of the break
rtie vout sm5 1m
rhold sm5 hold 1e12
vhold hold 0 0
fsource vout 0 vhold 0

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
let vout_op = v(vout)
alter vhold dc = $&vout_op
alter rtie = 1e12
alter rhold = 1m
alter fsource gain = -1
op
let a_op = v(xldo.xcore.a)
let e_op = v(xldo.xcore.e)
let vset_op = v(xldo.xcore.vset)
wrdata op.txt v(vout) v(vin) a_op e_op vset_op

alter vouter ac = 1
ac dec 20 1 1g
let x = v(sns)
let y = v(vout)
wrdata outer_v.txt x y
alter vouter ac = 0
alter iouter ac = 1
ac dec 20 1 1g
let vinj = i(vouter)
wrdata outer_i.txt vinj
alter iouter ac = 0

alter vshunt ac = 1
ac dec 20 1 1g
let x = v(gm5)
let y = v(a) - v(vout)
wrdata shunt_v.txt x y

* stage responses along the shunt loop: m5 to the mirror node, mirror to the pass gate, pass gate
* to the output, output to a (mc and the ladder), a to the m5 gate (level shift)
let m = v(xldo.xcore.xfvf.m)
let a_core = v(xldo.xcore.a) - v(vout)
let a_shift = v(a) - v(vout)
let drive = v(gm5) - v(sm5)
wrdata shunt_stages.txt drive m v(pg) v(vout) a_core a_shift
.endc
.end
