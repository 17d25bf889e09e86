model block: compensation network, a and pg driven, vout grounded
.include header.spice
.include cells.spice

va a 0 0
vpg pg 0 0
xdut a pg 0 0 tetrel_comp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter va ac = 1
ac dec 20 1 1g
let ia = i(va)
wrdata comp_a.txt ia
alter va ac = 0
alter vpg ac = 1
ac dec 10 1k 100meg
let ipg = i(vpg)
wrdata comp_pg.txt ipg
.endc
.end
