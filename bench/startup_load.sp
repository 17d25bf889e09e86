tetrel start-up into a 10 mA resistive load, then recovery from an output short
.include ../cells/tetrel_ldo.spice
.param rload=120

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin_l 10m
lsup vin_l vin 1n
vref vref 0 {vref}
xldo vin vout vout vref 0 tetrel_ldo
cl vout 0 100p
rl vout 0 {rload}

* 1 ohm short from 600 us to 650 us
vshort short 0 pwl(0 0 600u 0 601u 1 650u 1 651u 0)
sshort vout 0 short 0 switch
.model switch sw vt=0.5 vh=0 ron=1 roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 0.1u 1.3m uic
linearize
wrdata startup_load.txt v(vout)
.endc
.end
