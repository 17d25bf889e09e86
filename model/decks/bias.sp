model block: bias voltages after the supply ramp
.include header.spice
.include cells.spice

vsup vin 0 pwl(0 0 10u {vdd})
xbias vin 0 nbias pbias tetrel_bias
cn nbias 0 2p
cp pbias vin 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(nbias) v(pbias) v(vin)
tran 0.5u 300u uic
wrdata bias.txt v(nbias) v(pbias) v(vin)
.endc
.end
