model block: error amplifier output admittance at the operating point
.include header.spice
.include cells.spice
.include operating.spice

vin vin 0 {vdd}
vnb nbias 0 {nbias}
vpb pbias 0 {pbias}
vref vref 0 {vref}
vfb fb 0 {vref}
ve e 0 {e_op}
xdut vin 0 vref fb e nbias pbias tetrel_ea

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter ve ac = 1
ac dec 10 1 10meg
let ie = i(ve)
wrdata ea_ac.txt ie
.endc
.end
