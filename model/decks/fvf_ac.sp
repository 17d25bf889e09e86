model block: fvf capacitances at the operating point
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
op
let vm_op = v(xdut.m)
let i5_op = i(vsm)
let ash_op = v(a_shift)
wrdata fvf_op.txt vm_op i5_op ash_op

alter vgm ac = 1
ac dec 10 1k 30g
let ig = i(vgm)
let hm = v(xdut.m)
wrdata fvf_gm5.txt ig hm
alter vgm ac = 0

* node a, the mc gate and vout in turn, with the currents of all three
alter va ac = 1
ac dec 10 1k 100meg
let ia = i(va)
let iset = i(vset)
let iout = i(vout)
wrdata fvf_drive_a.txt ia iset iout
alter va ac = 0

alter vset ac = 1
ac dec 10 1k 100meg
let ia = i(va)
let iset = i(vset)
let iout = i(vout)
wrdata fvf_drive_vset.txt ia iset iout
alter vset ac = 0

alter vout ac = 1
ac dec 10 1k 100meg
let ia = i(va)
let iset = i(vset)
let iout = i(vout)
wrdata fvf_drive_vout.txt ia iset iout
alter vout ac = 0

alter vpg ac = 1
ac dec 10 1k 100meg
let ipg = i(vpg)
wrdata fvf_ypg.txt ipg
.endc
.end
