ssi_mux4 block bench: selection, settling, overlap charge and on-resistance

* DAC group loads, one mim unit each, top plates grounded
.subckt group_2 bottom top
xunit_1 top bottom sky130_fd_pr__cap_mim_m3_1 W=3 L=3
xunit_2 top bottom sky130_fd_pr__cap_mim_m3_1 W=3 L=3
.ends
.subckt group_8 bottom top
xpair_1 bottom top group_2
xpair_2 bottom top group_2
xpair_3 bottom top group_2
xpair_4 bottom top group_2
.ends
.subckt group_32 bottom top
xoctet_1 bottom top group_8
xoctet_2 bottom top group_8
xoctet_3 bottom top group_8
xoctet_4 bottom top group_8
.ends
.subckt group_128 bottom top
xquarter_1 bottom top group_32
xquarter_2 bottom top group_32
xquarter_3 bottom top group_32
xquarter_4 bottom top group_32
.ends

* Supplies and reference
vdd_large vdd_large 0 {vdd}
vdd_octet vdd_octet 0 {vdd}
vdd_small vdd_small 0 {vdd}
vdrive vdrive 0 {vdd}
vref_source vref_source 0 {vref}
rref_source vref_source vref_board 10
cref_board vref_board 0 100n

* Input bus through the source resistance
vbus_source bus_source 0 pwl(0 0 7u 0 7.002u 1.2 11u 1.2 11.002u 0.8)
rbus_source bus_source bus 1k

* Selection
* Every 2 us one of A and B moves, so that each pair of states is crossed, the bus is
* reached from vref and from ground, and vref from the bus and from ground.
vsample sample_in 0 pwl(0 0 2u 0 2.002u {vdd} 4u {vdd} 4.002u 0 8u 0 8.002u {vdd}
+ 14u {vdd} 14.002u 0 18u 0 18.002u {vdd})
vtb tb_in 0 pwl(0 {vdd} 6u {vdd} 6.002u 0 10u 0 10.002u {vdd} 12u {vdd} 12.002u 0
+ 16u 0 16.002u {vdd})
vq q_in 0 {vdd}
xdrive_tb tb_in 0 0 vdrive vdrive tb sky130_fd_sc_hd__buf_1
xdrive_q q_in 0 0 vdrive vdrive q sky130_fd_sc_hd__buf_1

* 128-unit group, as group 1 in the converter
xdrive_a_large sample_in 0 0 vdrive vdrive a_large sky130_fd_sc_hd__buf_1
xcontrol_large tb q b_large vdrive 0 ssi
vbus_large bus bus_large 0
vref_large vref_board vref_large 0
xlarge a_large b_large bus_large vref_large y_large vdd_large 0 ssi_mux4
vload_large y_large plate_large 0
xload_large plate_large 0 group_128
cwire_large plate_large 0 74f

* 8-unit group
xdrive_a_octet sample_in 0 0 vdrive vdrive a_octet sky130_fd_sc_hd__buf_1
xcontrol_octet tb q b_octet vdrive 0 ssi
vbus_octet bus bus_octet 0
vref_octet vref_board vref_octet 0
xoctet a_octet b_octet bus_octet vref_octet y_octet vdd_octet 0 ssi_mux4
vload_octet y_octet plate_octet 0
xload_octet plate_octet 0 group_8
cwire_octet plate_octet 0 14f

* 1-unit group
xdrive_a_small sample_in 0 0 vdrive vdrive a_small sky130_fd_sc_hd__buf_1
xcontrol_small tb q b_small vdrive 0 ssi
vbus_small bus bus_small 0
vref_small vref_board vref_small 0
xsmall a_small b_small bus_small vref_small y_small vdd_small 0 ssi_mux4
vload_small y_small plate_small 0
xload_small 0 plate_small sky130_fd_pr__cap_mim_m3_1 W=3 L=3
cwire_small plate_small 0 10.5f

* Static cells for on-resistance, 1 uA pushed into each output
vsweep sweep 0 0
vbus_fixed bus_fixed 0 0.6
vref_fixed vref_fixed 0 {vref}
xhigh vdrive 0 0 vdrive vdrive high sky130_fd_sc_hd__buf_1
xlow 0 0 0 vdrive vdrive low sky130_fd_sc_hd__buf_1
xron_bus high low sweep vref_fixed y_ron_bus vdrive 0 ssi_mux4
xron_ref low low bus_fixed vref_fixed y_ron_ref vdrive 0 ssi_mux4
xron_ground low high bus_fixed vref_fixed y_ron_ground vdrive 0 ssi_mux4
itest_bus 0 y_ron_bus 1u
itest_ref 0 y_ron_ref 1u
itest_ground 0 y_ron_ground 1u

.control
set num_threads=1

* On-resistance at vref and at ground
op
let ron_ref_ohm = (v(y_ron_ref) - v(vref_fixed)) / 1u
let ron_ground_ohm = v(y_ron_ground) / 1u
echo "ron_ref_ohm = $&ron_ref_ohm"
echo "ron_ground_ohm = $&ron_ground_ohm"

* Bus path over 0 to 1.2 V
dc vsweep 0 1.2 0.02
let ron_bus = (v(y_ron_bus) - v(sweep)) / 1u
let ron_bus_max_ohm = vecmax(ron_bus)
echo "ron_bus_max_ohm = $&ron_bus_max_ohm"

save v(vdd_large) v(a_large) v(b_large) v(bus) v(vref_board) v(y_large) v(y_octet) v(y_small)
+ i(vbus_large) i(vref_large) i(vload_large) i(vbus_octet) i(vref_octet) i(vload_octet)
+ i(vbus_small) i(vref_small) i(vload_small) i(vdd_large)

* Selection run
* A tight truncation tolerance keeps the overlap charges, a few fC against pC of load charge,
* the same at 0.1 ns and 1 ns steps.
option trtol=1
tran 1n 20u

* Settled output at the end of each state
compose times values 1.9u 3.9u 5.9u 7.9u 9.9u 11.9u 13.9u 15.9u 17.9u 19.9u
compose targets values 1 2 1 0 2 2 2 0 1 2
let errors = 0
let k = 0
repeat 10
  let tcheck = times[k]
  meas tran ylarge find v(y_large) at=$&tcheck
  meas tran yoctet find v(y_octet) at=$&tcheck
  meas tran ysmall find v(y_small) at=$&tcheck
  meas tran vref_now find v(vref_board) at=$&tcheck
  meas tran bus_now find v(bus) at=$&tcheck
  let wanted = 0
  if targets[k] eq 1
    let wanted = vref_now
  end
  if targets[k] eq 2
    let wanted = bus_now
  end
  if abs(ylarge - wanted) > 1m
    let errors = errors + 1
  end
  if abs(yoctet - wanted) > 1m
    let errors = errors + 1
  end
  if abs(ysmall - wanted) > 1m
    let errors = errors + 1
  end
  let k = k + 1
end
echo "errors = $&errors"

* Settling of the 128-unit group to 0.5 mV
let error_ref = abs(v(y_large) - v(vref_board))
let error_ground = abs(v(y_large))
let error_bus = abs(v(y_large) - v(bus))
meas tran ref_done when error_ref=0.5m cross=last from=4u to=5.9u
meas tran ground_done when error_ground=0.5m cross=last from=6u to=7.9u
meas tran bus_fall_done when error_bus=0.5m cross=last from=2u to=3.9u
meas tran bus_rise_done when error_bus=0.5m cross=last from=8u to=9.9u
meas tran bus_mid_done when error_bus=0.5m cross=last from=18u to=19.9u
let settle_ref_ns = (ref_done - 4u) * 1e9
let settle_ground_ns = (ground_done - 6u) * 1e9
let settle_bus_ns = (max(bus_fall_done - 2u, max(bus_rise_done - 8u, bus_mid_done - 18u))) * 1e9
echo "settle_ref_ns = $&settle_ref_ns"
echo "settle_ground_ns = $&settle_ground_ns"
echo "settle_bus_ns = $&settle_bus_ns"

* Overlap charge
* Each figure is the charge that passes between two sources while the selection changes, the
* load's own charge taken out where it flows through the same pin.
let shoot_ref_ground = 0
let shoot_ref_bus = 0
let shoot_bus_ground = 0
foreach group large octet small
  meas tran q_ref_1 integ i(vref_$group) from=2u to=2.5u
  meas tran q_bus_2 integ i(vbus_$group) from=4u to=4.5u
  meas tran q_ref_3 integ i(vref_$group) from=6u to=6.5u
  meas tran q_bus_4 integ i(vbus_$group) from=8u to=8.5u
  meas tran q_load_4 integ i(vload_$group) from=8u to=8.5u
  meas tran q_bus_5 integ i(vbus_$group) from=14u to=14.5u
  meas tran q_ref_6 integ i(vref_$group) from=16u to=16.5u
  meas tran q_load_6 integ i(vload_$group) from=16u to=16.5u
  meas tran q_ref_7 integ i(vref_$group) from=18u to=18.5u
  let shoot_ref_ground = max(shoot_ref_ground, max(abs(q_ref_3), abs(q_ref_6 - q_load_6)))
  let shoot_ref_bus = max(shoot_ref_bus, max(abs(q_ref_1), max(abs(q_bus_2), abs(q_ref_7))))
  let shoot_bus_ground = max(shoot_bus_ground, max(abs(q_bus_4 - q_load_4), abs(q_bus_5)))
end
let shoot_ref_ground_fc = shoot_ref_ground * 1e15
let shoot_ref_bus_fc = shoot_ref_bus * 1e15
let shoot_bus_ground_fc = shoot_bus_ground * 1e15
echo "shoot_ref_ground_fc = $&shoot_ref_ground_fc"
echo "shoot_ref_bus_fc = $&shoot_ref_bus_fc"
echo "shoot_bus_ground_fc = $&shoot_bus_ground_fc"

* Static currents
let leak_max = 0
let ref_leak_max = 0
let k = 0
repeat 10
  let tto = times[k]
  let tfrom = tto - 0.4u
  meas tran ileak avg i(vdd_large) from=$&tfrom to=$&tto
  meas tran iref avg i(vref_large) from=$&tfrom to=$&tto
  let leak_max = max(leak_max, abs(ileak))
  let ref_leak_max = max(ref_leak_max, abs(iref))
  let k = k + 1
end
let leakage_pa = leak_max * 1e12
let ref_leakage_pa = ref_leak_max * 1e12
echo "leakage_pa = $&leakage_pa"
echo "ref_leakage_pa = $&ref_leakage_pa"
.endc
.end
