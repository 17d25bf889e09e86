tetrel divider: ratio with 1.2 V on sns
vsns sns 0 1.2
xdiv sns fb 0 tetrel_div

.control
set num_threads=1
op
let err = 100 * (v(fb) / v(sns) - 0.5) / 0.5
let ua = -1e6 * i(vsns)
print v(fb) ua
echo "ratio_error_pct = $&err"
echo "current_ua = $&ua"
.endc
.end
