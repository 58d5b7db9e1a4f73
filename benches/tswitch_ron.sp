* T-switch on-resistance from IN to OUT with ON high, over the input range
* A 1 uA current into OUT drops a few millivolts across the switch, so both gates see the
* swept level. The peak lies near mid-supply, where neither half conducts well; 5 mV steps
* resolve it.

vdd vdd 0 {vdd}
von on 0 {vdd}
vin in 0 0
itest 0 out 1u

xdut in out on vdd 0 tswitch

.control
set num_threads=1
dc vin 0 1.2 5m
let ron = (v(out) - v(in)) / 1u
let ron_peak = vecmax(ron)

* Input level of the peak
let at_peak = ron ge ron_peak
let ron_peak_input_v = mean(at_peak * v(in)) / mean(at_peak)
let ron_peak_kohm = ron_peak / 1k
echo "ron_peak_kohm = $&ron_peak_kohm"
echo "ron_peak_input_v = $&ron_peak_input_v"
.endc
.end
