tetrel compensation: ladder capacitance from vout to a at 1 kHz
vout vout 0 dc 1.2 ac 1
va a 0 dc 0.75
vpg pg 0 dc 0.9
xcomp a pg vout 0 tetrel_comp

.control
set num_threads=1
ac lin 1 1k 1k
let ladder = imag(i(va)) / (2 * pi * 1e3) * 1e12
let miller = imag(i(vpg)) / (2 * pi * 1e3) * 1e12
print ladder miller
echo "ladder_pf = $&ladder"
echo "miller_pf = $&miller"
.endc
.end
