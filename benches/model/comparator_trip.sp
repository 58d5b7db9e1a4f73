SAR9 model parameters: comparator trip point at three top-plate common modes
* The differential input climbs a staircase, one step a decision, and the trip point is where
* the decisions turn from low to high. Three staircases of 25 steps, each running from one of
* its own steps below the last low level of the one before to one step above its first high
* level, find it over +-600 mV to 0.1 mV. Near the trip point the same input can decide
* either way from one transient to the next, so each staircase overlaps the last step. A wide first span lets a grossly unbalanced
* comparator still print its offset, which the model then carries.

vdd vdd 0 {vdd}

* Clock path as in sar9_core and sar_register
* The clock falls at 0.5 us and then every 1 us, and each decision is read 0.45 us later.
* The comparator resolves in tens of ns at either common mode, so the bench runs ten times
* faster than the converter.
vclock clock_source 0 pulse({vdd} 0 0.5u 2n 2n 0.498u 1u)
rclock clock_source clk 50
xbuf_clk clk 0 0 vdd vdd clk_core sky130_fd_sc_hd__clkbuf_2
xbuf_conv vdd 0 0 vdd vdd conv sky130_fd_sc_hd__buf_2
xcomp_clk clk_core conv comp_clk vdd 0 ssi
xen1 clk_core conv en1 vdd 0 ssi
cw_clk clk_core 0 40f
cw_comp_clk comp_clk 0 10f

* Top plates
* Each step is taken on the rising clock edge, during the comparator's reset, and settles
* through 1 kohm into the 5.4 pF plates within a few ns.
vcm cm 0 dc 0.002
vstart start 0 dc -0.6
vstep step 0 dc 0.05
btrial trial 0 v = v(start) + v(step)*floor(time/1u)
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
save vdd outp outn
setplot new
set store = $curplot
let failures = 0

* The common modes are those of decisions 9, 2 and 1 for a mid-scale input.
let point = 0
foreach common 0.002 0.28 0.55
  alter vcm dc = $common
  let start = -0.6
  let stepsize = 0.05
  foreach pass coarse middle fine
    alter vstart dc = $&start
    alter vstep dc = $&stepsize
    tran 2n 25.5u
    linearize vdd outp outn
    set run = $curplot

    * decision n is read at n + 0.95 us and must sit near a rail
    let difference = (v(outp) - v(outn))/vecmax(v(vdd))
    let undecided = 0
    let lows = 0
    let highs = 0
    let turns = 0
    let last = -1
    let n = 0
    while n lt 25
      let index = floor((n + 0.95)*1e-6/2e-9)
      let level = difference[index]
      if abs(level) lt 0.8
        echo "error: cm $common $pass decision $&n undecided at $&level"
        let undecided = undecided + 1
      end
      if level gt 0
        let highs = highs + 1
        if last lt 0
          let turns = turns + 1
        end
        let last = 1
      else
        let lows = lows + 1
        if last gt 0
          let turns = turns + 1
        end
        let last = -1
      end
      let n = n + 1
    end
    set lows = "$&lows"
    set highs = "$&highs"
    set turns = "$&turns"
    set undecided = "$&undecided"
    setplot $store
    destroy $run
    let lows = $lows
    let highs = $highs
    let turns = $turns
    let failures = failures + $undecided
    echo "cm $common, $pass staircase from $&start V in $&stepsize V steps: $&lows low, $&highs high"

    * one turn from low to high, inside the staircase
    if turns ne 1 or lows eq 0 or highs eq 0
      echo "error: cm $common $pass: $&lows low and $&highs high decisions, $&turns turns"
      let failures = failures + 1
    end
    let trip = start + stepsize*(lows - 0.5)
    let start = trip - stepsize/2 - stepsize/22
    let stepsize = stepsize/22
  end
  if point eq 0
    let offset_low_cm = trip
  end
  if point eq 1
    let offset_middle_cm = trip
  end
  if point eq 2
    let offset_high_cm = trip
  end
  let point = point + 1
end

if failures gt 0
  echo "error: $&failures failed decisions or staircases"
  quit 1
end

echo "offset_low_cm = $&offset_low_cm"
echo "offset_middle_cm = $&offset_middle_cm"
echo "offset_high_cm = $&offset_high_cm"

* Run time
* ngspice 45 as built here counts wall time under rusage, so the CPU time is read from /proc.
rusage time
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().split(); s = stat(os.getppid()); s = s if s[1] == '(ngspice)' else stat(int(s[3])); print('CPU time of ngspice: %.1f s' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
