SAR9 comparator systematic offset at the 2 mV and 0.55 V top-plate common modes

vdd vdd 0 {vdd}

* Clock
* The comparator evaluates while CLK is high, from 1 us and then every 2 us, and each decision
* is read 0.95 us later. The drawn comparator takes about 0.5 us to resolve 1 mV at ss_cold and
* a 0.55 V common mode, twice the schematic's time, so the bench's clock runs five times as
* fast as the converter's rather than ten. Edges of 100 ps stand in for the core's SSI clock
* gate.
vclock clk 0 pulse(0 {vdd} 1u 100p 100p 0.9998u 2u)

* Search source
* Each step follows the decision line until its own decision is read, holds it, and moves the
* input by its weight when the clock falls, down after a high decision and up after a low one.
* Decisions 0 to 11 approximate the trip point over +-600 mV. Decisions 12 to 23 then bisect
* it over +-1 mV with every trial following a low decision 2 mV below, and decisions 24 to 35
* bisect it again with every trial following a high decision 2 mV above. The offset is the
* mean of the two trip points, so that the comparator's lean to its last decision, which the
* drawn cell shows at about a tenth of a millivolt, does not enter it.
.param span = 0.6
.param window = 2.048m
.param force = 2m

.subckt search_step outp outn bottom top params: weight = 0 decision = 0
bfollow held 0 i = 100u*u({(decision + 0.99)*2u} - time)*(v(held) - v(outp) + v(outn))
cheld held 0 1p
rheld held 0 1T
bstep top bottom v = -{weight}*u(time - {(decision + 1)*2u})*sgn(v(held))
.ends

* Successive approximation, decisions 0 to 11
xcoarse0 outp outn 0 coarse1 search_step weight = {span/2} decision = 0
xcoarse1 outp outn coarse1 coarse2 search_step weight = {span/4} decision = 1
xcoarse2 outp outn coarse2 coarse3 search_step weight = {span/8} decision = 2
xcoarse3 outp outn coarse3 coarse4 search_step weight = {span/16} decision = 3
xcoarse4 outp outn coarse4 coarse5 search_step weight = {span/32} decision = 4
xcoarse5 outp outn coarse5 coarse6 search_step weight = {span/64} decision = 5
xcoarse6 outp outn coarse6 coarse7 search_step weight = {span/128} decision = 6
xcoarse7 outp outn coarse7 coarse8 search_step weight = {span/256} decision = 7
xcoarse8 outp outn coarse8 coarse9 search_step weight = {span/512} decision = 8
xcoarse9 outp outn coarse9 coarse10 search_step weight = {span/1024} decision = 9
xcoarse10 outp outn coarse10 coarse11 search_step weight = {span/2048} decision = 10
xcoarse11 outp outn coarse11 coarse search_step weight = {span/4096} decision = 11

* Bisection after low decisions, trials on decisions 13 to 23
xlow0 outp outn coarse low1 search_step weight = {window/4} decision = 13
xlow1 outp outn low1 low2 search_step weight = {window/8} decision = 15
xlow2 outp outn low2 low3 search_step weight = {window/16} decision = 17
xlow3 outp outn low3 low4 search_step weight = {window/32} decision = 19
xlow4 outp outn low4 low5 search_step weight = {window/64} decision = 21
xlow5 outp outn low5 after_low search_step weight = {window/128} decision = 23

* Bisection after high decisions, trials on decisions 25 to 35
xhigh0 outp outn coarse high1 search_step weight = {window/4} decision = 25
xhigh1 outp outn high1 high2 search_step weight = {window/8} decision = 27
xhigh2 outp outn high2 high3 search_step weight = {window/16} decision = 29
xhigh3 outp outn high3 high4 search_step weight = {window/32} decision = 31
xhigh4 outp outn high4 high5 search_step weight = {window/64} decision = 33
xhigh5 outp outn high5 after_high search_step weight = {window/128} decision = 35

* Trial input: even decisions from 12 on are the forcing ones
bphase_low phase_low 0 v = u(time - 24u)*u(48u - time)
bphase_high phase_high 0 v = u(time - 48u)
beven even 0 v = 1 - floor(time/2u) + 2*floor(time/4u)
btrial trial 0 v = v(coarse)*(1 - v(phase_low) - v(phase_high))
+ + v(phase_low)*(v(even)*(v(coarse) - {force}) + (1 - v(even))*v(after_low))
+ + v(phase_high)*(v(even)*(v(coarse) + {force}) + (1 - v(even))*v(after_high))

* Top plates
* Each step settles through 1 kohm into 5.4 pF while the comparator resets, and the plates
* float while it evaluates, as the converter's top plates do, so that any charge the drawn
* cell couples into one input during a decision moves its trip point.
vcm cm 0 dc 0.002
binp inp_source 0 v = v(cm) + v(trial)/2
binn inn_source 0 v = v(cm) - v(trial)/2
bdrive_p inp_source inp i = v(inp_source, inp)*(1m*u({vdd/2} - v(clk)) + 1n)
bdrive_n inn_source inn i = v(inn_source, inn)*(1m*u({vdd/2} - v(clk)) + 1n)
ctop_p inp 0 5.4p
ctop_n inn 0 5.4p

xdut inp inn clk outp outn vdd 0 comparator

* Decision line: the register's nine latch inputs and its wire
cload_p outp 0 50f
cload_n outn 0 5f

* A 2 mV common mode needs the comparator offset bench's tolerance.
.option reltol=1e-5

.control
set num_threads=1
save vdd clk inp inn outp outn trial v(xdut.int_p) v(xdut.int_n) v(xdut.latch_p) v(xdut.latch_n)
setplot new
set store = $curplot
set failures = 0
set point = 0
foreach common 0.002 0.55
  alter vcm dc = $common
  tran 2n 72u
  set transient = $curplot
  let last_time = time[length(time) - 1]
  if last_time lt 71.999e-6
    echo "error: cm $common: the transient stopped at $&last_time s"
    let failures = $failures + 1
    set failures = "$&failures"
    set offset = 0
    set lean = 0
  else
    if $point eq 0
      write low_cm.raw
    else
      write mid_cm.raw
    end
    linearize vdd outp outn trial
    set grid = $curplot
    let errors = 0

    * Decision n is read at 2n + 1.95 us and must sit near a rail, and the input that it took
    * must be the one that the search expects from the decisions before it.
    let difference = (v(outp) - v(outn))/vecmax(v(vdd))
    let applied = v(trial)
    let estimate = 0
    let weight = 0.3
    let lows = 0
    let highs = 0
    let n = 0
    while n lt 12
      let index = 975 + 1000*n
      let level = difference[index]
      let input = applied[index]
      if abs(level) lt 0.8
        echo "error: cm $common decision $&n undecided at $&level"
        let errors = errors + 1
      end
      if abs(input - estimate) gt 1e-7
        echo "error: cm $common decision $&n took $&input V, expected $&estimate V"
        let errors = errors + 1
      end
      if level gt 0
        let estimate = estimate - weight
        let highs = highs + 1
      else
        let estimate = estimate + weight
        let lows = lows + 1
      end
      let weight = weight/2
      let n = n + 1
    end
    if lows eq 0 or highs eq 0
      echo "error: cm $common: the successive approximation ended at the edge of its span"
      let errors = errors + 1
    end
    let coarse = estimate

    * The two bisections, each trial after a forcing decision of the given sign
    let side = -1
    while n lt 36
      let estimate = coarse
      let weight = 512e-6
      let lows = 0
      let highs = 0
      let last = n + 12
      while n lt last
        let index = 975 + 1000*n
        let level = difference[index]
        let input = applied[index]
        if abs(level) lt 0.8
          echo "error: cm $common decision $&n undecided at $&level"
          let errors = errors + 1
        end
        if floor(n/2)*2 eq n
          let expected = coarse + side*2e-3
          if level*side lt 0
            echo "error: cm $common forcing decision $&n at $&input V had the wrong sign"
            let errors = errors + 1
          end
        else
          let expected = estimate
          if level gt 0
            let estimate = estimate - weight
            let highs = highs + 1
          else
            let estimate = estimate + weight
            let lows = lows + 1
          end
          let weight = weight/2
        end
        if abs(input - expected) gt 1e-7
          echo "error: cm $common decision $&n took $&input V, expected $&expected V"
          let errors = errors + 1
        end
        let n = n + 1
      end
      if lows eq 0 or highs eq 0
        echo "error: cm $common: the bisection ended at the edge of its window"
        let errors = errors + 1
      end
      if side lt 0
        let trip_after_low = estimate
      else
        let trip_after_high = estimate
      end
      let side = 1
    end
    echo "cm $common: approximation to $&coarse V, trip $&trip_after_low V after a low decision, $&trip_after_high V after a high one"
    let offset = 1e3*(trip_after_low + trip_after_high)/2
    let lean = 1e3*(trip_after_low - trip_after_high)
    set offset = "$&offset"
    set lean = "$&lean"
    let failures = $failures + errors
    set failures = "$&failures"
    setplot $transient
    destroy $grid
  end
  if $point eq 0
    set offset_low = $offset
    set lean_low = $lean
  else
    set offset_mid = $offset
    set lean_mid = $lean
  end
  let point = $point + 1
  set point = "$&point"
  setplot $store
  destroy $transient
end

if $failures gt 0
  echo "error: $failures failed decisions, inputs or searches"
  quit 1
end

let worst = abs($offset_low)
if abs($offset_mid) gt worst
  let worst = abs($offset_mid)
end
echo "offset_mv = $&worst"
echo "offset_mv_low_cm = $offset_low"
echo "offset_mv_mid_cm = $offset_mid"
echo "lean_mv_low_cm = $lean_low"
echo "lean_mv_mid_cm = $lean_mid"
.endc

.end
