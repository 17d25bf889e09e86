model block: fvf control, mc and i_b, then m5 and the mirror, then m8 and the pass-gate load
.include header.spice
.include cells.spice
.include operating.spice

vin vin 0 {vdd}
vnb nbias 0 {nbias}
vpb pbias 0 {pbias}
vout vout 0 1.2
vsm vout sm5 0
vset vset 0 {vset_op}
va a 0 {a_op}
vgm gm5 0 {gm5_op}
vpg pg 0 {pg_op}
xdut vin vout vset a a_shift gm5 sm5 pg 0 nbias pbias tetrel_fvf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* mc and the sink at a with m5 off; rows with vset above the supply have mc off
alter vgm dc = 1.2
dc va 0.05 1.15 0.025 vset 0 2 0.05
let ia = i(va)
let ash = v(a_shift)
wrdata fvf_a.txt ia ash v(vset)

* m5 and the mirror input at two source voltages
dc vgm 0.15 1.25 0.01 vout 1.15 1.25 0.1
let i5 = i(vsm)
wrdata fvf_m5.txt i5 v(xdut.m) v(vout)

* m8 against the pass-gate load, m5 gate from off to full drive
dc vpg 0.05 2 0.025 vgm 0.2 1.2 0.1
let ipg = i(vpg)
wrdata fvf_pg.txt ipg v(xdut.m) v(gm5)
.endc
.end
