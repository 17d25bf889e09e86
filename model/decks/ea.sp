model block: error amplifier into c_set, output held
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

* input difference against output voltage
dc vfb 0.55 0.65 0.001 ve 0.5 1.5 0.05
let ie = i(ve)
wrdata ea_dc.txt ie v(fb) v(e)
.endc
.end
