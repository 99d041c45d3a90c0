* r7_temp_before_reset.sp: option temp given before reset
.temp 25

* temperature readout
btemp ntemp 0 v=temper
rtemp ntemp 0 1

.control
set num_threads=1
option temp=125
reset
op
let a_temp = v(ntemp)
echo "@@ probe p0 a_temp $&a_temp"
.endc
.end
