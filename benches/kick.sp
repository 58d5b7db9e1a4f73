* SAR9 kick: comparator turn-on seen on the top plates in the last decisions at both ends of the range
* At the default reltol of 1e-3 the solver error rivals the last residue of 2 mV.
.option reltol=1e-4
.include $ROOT/spice/sar9_core.spice
.include $ROOT/spice/sar_register.spice
.include $ROOT/spice/sar_switches.spice
.include $ROOT/spice/sequencer_cosim.spice
.model sar_sequencer_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_sequencer.vvp"]

* supply and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
creference vref 0 100n

* clock rises at 5 us + n 10 us, rst_n is released at 13 us
vclock clock_source 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 13u 0 13.002u {vdd})
rreset reset_source rst_n 50
vpd pd 0 0

* Code 2 from 25 us and code 509 from 125 us, at a 0.6 V common mode. Code 2 grounds nearly
* every p-side group and code 509 nearly every n-side group, so the bottom plates of the two
* top plates sit on opposite rails in the last decisions. The input returns to code 2 in the
* second hold, so that the p-side plates step from vref to the input as sampling starts at 225 us.
vin_p vin_p 0 pwl(0 0.005859375 75u 0.005859375 75.1u 1.194140625 175u 1.194140625 175.1u 0.005859375)
vin_n vin_n 0 pwl(0 1.194140625 75u 1.194140625 75.1u 0.005859375 175u 0.005859375 175.1u 1.194140625)
rin_p vin_p vinp 1k
rin_n vin_n vinn 1k

xsequencer clk rst_n pd bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ sample conv st1 st2 st3 st4 st5 st6 st7 st8 st9 t1 t2 t3 t4 t5 t6 t7 t8
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done core_clk vdd 0 sar_sequencer_cosim

xcore vinp vinn vref clk sample conv st1 st2 st3 st4 st5 st6 st7 st8 st9
+ t1 t2 t3 t4 t5 t6 t7 t8 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 vdd 0 sar9_core

* The kick is the largest change of top_n - top_p from its value 10 ns before the clock falls,
* between the rise of comp_clk and the point where the latch nodes part by a tenth of the
* supply, in decisions 8 and 9, where the residue is within a few LSB. Earlier decisions carry a larger kick from the input pair's own
* imbalance, which only shrinks a residue of tens of millivolts.
.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for the whole circuit once an XSPICE device is present.
* Setting it back with xtrtol=7 saves a third to a half of the run time, but it changed
* clean mid-scale codes and a kick (design notes, "Conversion run time"), so trtol stays 1.
save vdd xcore.top_p xcore.top_n xcore.comp_clk xcore.xcomparator.latch_p xcore.xcomparator.latch_n
* The step may grow to 1 us in the holds.
tran 100n 227u 0 1u

* A failed measure keeps its old value, so every measure starts from a value that no
* voltage or time here can take and is checked at once.
let unmeasured = 1e6
let difference = v(xcore.top_n) - v(xcore.top_p)
let common = (v(xcore.top_n) + v(xcore.top_p)) / 2
let split = abs(v(xcore.xcomparator.latch_p) - v(xcore.xcomparator.latch_n))
let supply = unmeasured
meas tran supply find v(vdd) at=1u
if supply ge unmeasured
  echo "supply: the measure failed"
  quit 1
end
let clock_threshold = supply / 2
let split_threshold = supply / 10

* decision k of conversion c at 30 us + 10 us k + 100 us c
let worst = -1
let worst_common = -1
let conversion = 0
while conversion lt 2
  let decision = 8
  while decision le 9
    let fall = 30e-6 + 10e-6 * decision + 100e-6 * conversion
    let before = fall - 10e-9
    let search = fall - 5e-9
    let held = unmeasured
    meas tran held find difference at=$&before
    if held ge unmeasured
      echo "conversion $&conversion decision $&decision: held difference not measured"
      quit 1
    end
    let held_common = unmeasured
    meas tran held_common find common at=$&before
    if held_common ge unmeasured
      echo "conversion $&conversion decision $&decision: held common mode not measured"
      quit 1
    end
    let turn_on = unmeasured
    meas tran turn_on when v(xcore.comp_clk)=$&clock_threshold rise=1 td=$&search
    if turn_on ge unmeasured
      echo "conversion $&conversion decision $&decision: comparator clock not measured"
      quit 1
    end
    let decided = unmeasured
    meas tran decided when split=$&split_threshold rise=1 td=$&turn_on
    if (decided ge unmeasured) or (decided le turn_on)
      echo "conversion $&conversion decision $&decision: latch split not measured"
      quit 1
    end
    let kick = abs(difference - held)
    let kick_max = unmeasured
    meas tran kick_max max kick from=$&turn_on to=$&decided
    if kick_max ge unmeasured
      echo "conversion $&conversion decision $&decision: kick not measured"
      quit 1
    end
    echo "conversion $&conversion decision $&decision: held $&held V, common mode $&held_common V, kick $&kick_max V"
    if kick_max gt worst
      let worst = kick_max
      let worst_common = held_common
    end
    let decision = decision + 1
  end
  let conversion = conversion + 1
end

* As sampling starts after each conversion, the plates that sat on vref step down to the
* input and pull their top plate below ground, top_n at 125 us and top_p at 225 us. As sampling
* ends, at 35 and 135 us, a plate below ground floats and loses held charge to its junctions.
let lowest = unmeasured
foreach start 34.9e-6 124e-6 134.9e-6 224e-6
  let stop = $start + 3e-6
  foreach plate top_p top_n
    let plate_min = unmeasured
    meas tran plate_min min v(xcore.$plate) from=$start to=$&stop
    if plate_min ge unmeasured
      echo "lowest $plate from $start s: the measure failed"
      quit 1
    end
    echo "lowest $plate from $start s: $&plate_min V"
    if plate_min lt lowest
      let lowest = plate_min
    end
  end
end

let kick_mv = worst * 1e3
let common_mode_mv = worst_common * 1e3
let lowest_top_mv = lowest * 1e3
echo "kick_mv = $&kick_mv"
echo "lowest_top_mv = $&lowest_top_mv"
echo "common_mode_mv = $&common_mode_mv"
.endc
.end
