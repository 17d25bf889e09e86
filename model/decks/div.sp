model block: divider
.include header.spice
.include cells.spice

vsns sns 0 1.2
xdut sns fb 0 tetrel_div

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let isns = i(vsns)
wrdata div.txt isns v(fb)
.endc
.end
