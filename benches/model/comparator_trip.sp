SAR9 model parameters: comparator trip point at three top-plate common modes
* The trip point is found in one transient at each common mode. A successive approximation
* of 12 decisions narrows the first span of +-600 mV to +-146 uV, and a bisection of 4
* decisions over +-256 uV around its result, each taken after a low decision, ends within
* 16 uV of the trip point. A wide first span lets a grossly unbalanced comparator still print
* its offset, which the model then carries.

vdd vdd 0 {vdd}

* Clock path as in sar9_core and sar_register
* The clock falls at 0.5 us and then every 1.3 us, and each decision is read 0.75 us later, so
* the bench runs about eight times faster than the converter. The drawn comparator resolves
* 1 mV in about 0.5 us at ss_cold and a 0.55 V common mode, so it evaluates for 0.8 us. Its
* reset stays at 0.5 us: with a 0.2 us reset, trip points at 0.55 V on the schematic moved by
* up to 0.8 mV.
vclock clock_source 0 pulse({vdd} 0 0.5u 2n 2n 0.798u 1.3u)
rclock clock_source clk 50
xbuf_clk clk 0 0 vdd vdd clk_core sky130_fd_sc_hd__clkbuf_2
xbuf_conv vdd 0 0 vdd vdd conv sky130_fd_sc_hd__buf_2
xcomp_clk clk_core conv comp_clk vdd 0 ssi
xen1 clk_core conv en1 vdd 0 ssi
cw_clk clk_core 0 40f
cw_comp_clk comp_clk 0 10f

* Search source
* Each search step follows the decision line until its own decision is read, holds it from
* then on, and moves the input by its weight at the next rising clock edge, down after a high
* decision and up after a low one. The steps form a chain of behavioural sources, so the input
* of each decision follows from the decisions before it. Only the sign of a held decision is
* used, so the input is exact whatever the hold's settling.
.param span = 0.6
.param window = 256u
.param drop = 750u

.subckt search_step outp outn bottom top params: weight = 0 decision = 0
bfollow held 0 i = 100u*u({(decision + 0.99)*1.3u} - time)*(v(held) - v(outp) + v(outn))
cheld held 0 1p
rheld held 0 1T
bstep top bottom v = -{weight}*u(time - {(decision + 1)*1.3u})*sgn(v(held))
.ends

* Successive approximation over the first span, decisions 0 to 11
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

* Fine bisection, decisions 13, 15, 17 and 19
* Near the trip point a decision leans on the one before it by tens of microvolts. Each fine
* decision therefore follows a decision 750 uV below the approximation's result, which must be
* low, as every decision below the trip point of a rising staircase does. The window is wider
* than the approximation's last bracket, so that a trip point moved by that lean still lies
* inside it. The last fine decision moves no input, and the control block reads it.
xfine0 outp outn coarse fine1 search_step weight = {window/2} decision = 13
xfine1 outp outn fine1 fine2 search_step weight = {window/4} decision = 15
xfine2 outp outn fine2 fine search_step weight = {window/8} decision = 17
blow low 0 v = u(time - 15.6u)*(1 - floor(time/1.3u) + 2*floor(time/2.6u))
btrial trial 0 v = v(fine) + v(low)*(v(coarse) - {drop} - v(fine))

* Top plates
* Each step is taken on the rising clock edge, during the comparator's reset, and settles
* through 1 kohm into the 5.4 pF plates within a few ns.
vcm cm 0 dc 0.002
binp inp_source 0 v = v(cm) + v(trial)/2
binn inn_source 0 v = v(cm) - v(trial)/2
rtop_p inp_source inp 1k
rtop_n inn_source inn 1k
ctop_p inp 0 5.4p
ctop_n inn 0 5.4p
cw_top_p inp 0 10f
cw_top_n inn 0 10f

xdut inp inn comp_clk outp outn vdd 0 comparator

* Register load on the decision line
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

* The 2 mV common mode needs a tight tolerance, as in the comparator's offset bench.
.option reltol=1e-5

.control
set num_threads=1
save vdd outp outn trial
setplot new
set store = $curplot
set failures = 0

* The common modes are those of decisions 9, 2 and 1 for a mid-scale input.
set point = 0
foreach common 0.002 0.28 0.55
  alter vcm dc = $common
  tran 2n 26u
  set transient = $curplot
  let last_time = time[length(time) - 1]
  if last_time lt 25.999e-6
    echo "error: cm $common: the transient stopped at $&last_time s"
    let failures = $failures + 1
    set failures = "$&failures"
    set found = 0
  else
    linearize vdd outp outn trial
    set grid = $curplot
    let errors = 0

    * Decision n is read at 1.3n + 1.25 us and must sit near a rail, and the input that it took
    * must be the one that the search expects from the decisions before it.
    let difference = (v(outp) - v(outn))/vecmax(v(vdd))
    let applied = v(trial)

    * Successive approximation
    let estimate = 0
    let weight = 0.3
    let lows = 0
    let highs = 0
    let n = 0
    while n lt 12
      let index = 625 + 650*n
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

    * Bisection, each fine decision after a low one
    let weight = 128e-6
    let lows = 0
    let highs = 0
    while n lt 20
      let index = 625 + 650*n
      let level = difference[index]
      let input = applied[index]
      if abs(level) lt 0.8
        echo "error: cm $common decision $&n undecided at $&level"
        let errors = errors + 1
      end
      if floor(n/2)*2 eq n
        let expected = coarse - 750e-6
        if level gt 0
          echo "error: cm $common decision $&n at $&input V was high, expected low"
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
    echo "cm $common: approximation to $&coarse V, bisection to $&estimate V"
    set found = "$&estimate"
    let failures = $failures + errors
    set failures = "$&failures"
    setplot $transient
    destroy $grid
  end

  if $point eq 0
    set offset_low_cm = $found
  end
  if $point eq 1
    set offset_middle_cm = $found
  end
  if $point eq 2
    set offset_high_cm = $found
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

echo "offset_low_cm = $offset_low_cm"
echo "offset_middle_cm = $offset_middle_cm"
echo "offset_high_cm = $offset_high_cm"

* Run time
* ngspice 45 as built here counts wall time under rusage, so the CPU time is read from /proc.
rusage time
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().split(); s = stat(os.getppid()); s = s if s[1] == '(ngspice)' else stat(int(s[3])); print('CPU time of ngspice: %.1f s' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
