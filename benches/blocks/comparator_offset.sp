SAR9 comparator input-referred offset, bisection on the differential input
.param rtop=50k ctop=5.4p history=30m

* Supplies
vdd vdd 0 {vdd}

* Clock path as in sar9_core and sar_register
* The clock falls at 5 us and 15 us, so the comparator decides there, and it rises at 10 us.
vclock clock_source 0 pulse({vdd} 0 5u 2n 2n 4.998u 10u)
rclock clock_source clk 50
xbuf_clk clk 0 0 vdd vdd clk_core sky130_fd_sc_hd__clkbuf_2
xbuf_conv vdd 0 0 vdd vdd conv sky130_fd_sc_hd__buf_2
xcomp_clk clk_core conv comp_clk vdd 0 ssi
xen1 clk_core conv en1 vdd 0 ssi
cw_clk clk_core 0 40f
cw_comp_clk comp_clk 0 10f

* Top plates
* The first decision takes the trial input moved by the history step, so the output latch
* starts in a known state. The top plates step back to the trial input just after the clock
* rises, as the DAC moves them in the converter, and 50 kohm into 5.4 pF settles them within
* 1e-8 of the step before the second decision. Over the few ns of a decision the plates
* look like 5.4 pF alone, as the floating top plates do.
vcm cm 0 dc 0.002
vtrial trial 0 dc 0
vside side 0 dc -1
vhistory step 0 pwl(0 {history} 10.1u {history} 10.11u 0)
binp inp_source 0 v = v(cm) + v(trial)/2 + v(side)*v(step)/2
binn inn_source 0 v = v(cm) - v(trial)/2 - v(side)*v(step)/2
rtop_p inp_source inp {rtop}
rtop_n inn_source inn {rtop}
ctop_p inp 0 {ctop}
ctop_n inn 0 {ctop}
cw_top_p inp 0 100f
cw_top_n inn 0 100f

xdut inp inn comp_clk outp outn vdd 0 comparator

* Register load on the decision line, latch 1 transparent during the decision
xlatch1 outp en1 q1 qb1 vdd 0 ssi_latch
xlatch2 outp 0 q2 qb2 vdd 0 ssi_latch
xlatch3 outp 0 q3 qb3 vdd 0 ssi_latch
xlatch4 outp 0 q4 qb4 vdd 0 ssi_latch
xlatch5 outp 0 q5 qb5 vdd 0 ssi_latch
xlatch6 outp 0 q6 qb6 vdd 0 ssi_latch
xlatch7 outp 0 q7 qb7 vdd 0 ssi_latch
xlatch8 outp 0 q8 qb8 vdd 0 ssi_latch
xlatch9 outp 0 q9 qb9 vdd 0 ssi_latch
cw_dec outp 0 30f

* With reltol 1e-4 and a 20 ns step, decisions at the 2 mV common mode came out wrong up to
* 1.5 mV from the trip point, so the search runs at 1e-5 with a 2 ns step.
.option reltol=1e-5 noinit

* The trip point is found for either state of the output latch before the decision, from
* -20 mV to +20 mV in 10 halvings (40 uV). The offset is the mean of the two trip points. The
* hysteresis is the trip after a low decision less the trip after a high one, positive where
* the comparator leans to its last decision. Each trial is a fresh transient on the same sample.
.control
set num_threads=1
save vdd outp outn
setplot new
set store = $curplot
let span = 20e-3
let halvings = 10
let failures = 0

foreach common 0.002 0.55
  alter vcm dc = $common
  foreach start -1 1
    alter vside dc = $start
    let low = -span
    let high = span
    let count = -2
    while count lt halvings

      * bracket first, then halve
      let trial = (low + high)/2
      if count eq -2
        let trial = low
      end
      if count eq -1
        let trial = high
      end
      alter vtrial dc = $&trial
      tran 2n 20u
      set run = $curplot

      * each decision must hold near the rails over the last 0.6 us of its phase
      let difference = (v(outp) - v(outn))/vecmax(v(vdd))
      let first_window = (time gt 9e-6) * (time lt 9.6e-6)
      let second_window = (time gt 19e-6) * (time lt 19.6e-6)
      let first_least = vecmin(difference*first_window + 10*(1 - first_window))
      let first_most = vecmax(difference*first_window - 10*(1 - first_window))
      let second_least = vecmin(difference*second_window + 10*(1 - second_window))
      let second_most = vecmax(difference*second_window - 10*(1 - second_window))
      let first = 0
      let second = 0
      if first_least gt 0.8
        let first = 1
      end
      if first_most lt -0.8
        let first = -1
      end
      if second_least gt 0.8
        let second = 1
      end
      if second_most lt -0.8
        let second = -1
      end
      set first = "$&first"
      set second = "$&second"
      setplot $store
      destroy $run

      * both outputs near opposite rails, and the first decision as the history asks
      let first = $first
      let second = $second
      if first eq 0 or second eq 0 or first*($start) lt 0
        echo "error: cm $common start $start trial $&trial: decisions $&first then $&second"
        let failures = failures + 1
      end
      if count eq -2 and second gt 0
        echo "error: cm $common start $start: decision high at the lower end of the span"
        let failures = failures + 1
      end
      if count eq -1 and second lt 0
        echo "error: cm $common start $start: decision low at the upper end of the span"
        let failures = failures + 1
      end
      if count ge 0 and second gt 0
        let high = trial
      end
      if count ge 0 and second lt 0
        let low = trial
      end
      let count = count + 1
    end
    if $start lt 0
      let trip_from_low = (low + high)/2
    else
      let trip_from_high = (low + high)/2
    end
  end
  let offset = 1e3*(trip_from_low + trip_from_high)/2
  let hysteresis = 1e3*(trip_from_low - trip_from_high)
  echo "cm $common: trip $&trip_from_low V after a low decision, $&trip_from_high V after a high one"
  if $common lt 0.1
    let offset_low = offset
    let hysteresis_low = hysteresis
  else
    let offset_mid = offset
    let hysteresis_mid = hysteresis
  end
end

if failures gt 0
  echo "error: $&failures failed trials"
  quit 1
end

* Figures
let offset_worst = abs(offset_low)
if abs(offset_mid) gt offset_worst
  let offset_worst = abs(offset_mid)
end
echo "offset_mv_low_cm = $&offset_low"
echo "offset_mv_mid_cm = $&offset_mid"
echo "hysteresis_mv_low_cm = $&hysteresis_low"
echo "hysteresis_mv_mid_cm = $&hysteresis_mid"
echo "offset_mv = $&offset_worst"
.endc

.end
