tetrel loop_ab: both loops with the release path held at part of its conduction
.include ../cells/tetrel_ldo.spice

vsup vin 0 {vdd}
vref vref 0 {vref}
xldo vin vout sns vref 0 pg pg a gm5 sm5 vset vsns vref tetrel_ldo_open

* class-ab hold: the release sensor's gate lowered from vset, abshare the share of its conduction
vsnshold vset vsns dc 0
vabshare abshare 0 {abshare}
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

* hold: the release sensor's gate is swept down from vset in 5 mV steps, each point solved from
* the one before, and the first offset whose steal reaches the share of the steal at 0.3 V is kept;
* the state there becomes the .nodeset lines of a second copy, so that the held operating point comes
* from the dc search and not from the transient fallback
op
let found = (v(vout) - v(sm5)) / 1e-3
set m5_idle = $&found
let found = v(abshare)
set share = $&found
dc vsnshold 0 0.3 0.005
let m5 = (v(vout) - v(sm5)) / 1e-3
let found = m5[60] - ($m5_idle)
set steal_full = $&found
set pick = 60
set index = 60
repeat 59
  let found = $index - 1
  set index = $&found
  let steal = m5[$index] - ($m5_idle)
  if steal >= $share * $steal_full
    set pick = $index
  end
end
let found = $pick * 0.005
set offset = $&found
dc vsnshold 0 $offset 0.005
echo loop_ab: held state found
wrnodev held.ic
shell sed -i -e s/^.ic/.nodeset/ held.ic
shell cp run.sp held.sp
shell sed -i -e /^.control/Q -e 1rheld.ic held.sp
source held.sp
set wr_singlescale
set wr_vecnames
alter vsnshold dc = $offset
op
let m5 = (v(vout) - v(sm5)) / 1e-3
let m5_idle = $m5_idle
let steal_full = $steal_full
let reached = (m5 - m5_idle) / steal_full
let offset = $offset
wrdata hold.txt m5_idle m5 steal_full reached offset

op
let vout_op = v(vout)
alter vhold dc = $&vout_op
alter rtie = 1e12
alter rhold = 1m
alter fsource gain = -1
op
let a_op = v(xldo.xcore.a)
let e_op = v(xldo.xcore.e)
let vset_op = v(vset)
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
