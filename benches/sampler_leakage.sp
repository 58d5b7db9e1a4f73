* Sampler off leakage: each top plate held at 1.15 V with SAMPLE low, clock high and then low

vdd vdd 0 {vdd}
vsample sample 0 0
vclock clock 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vtop_p top_p 0 1.15
vtop_n top_n 0 1.15
xdut sample clock sample_d top_p top_n vdd 0 sampler
cload sample_d 0 120f

.control
set num_threads=1
* A transient, since a failed operating point would pass for one unnoticed
tran 10n 4u

let unmeasured = 1e6
let worst = 0
foreach plate vtop_p vtop_n
  foreach window 1e-6 3e-6
    let current = unmeasured
    let stop = $window + 1e-6
    meas tran current avg i($plate) from=$window to=$&stop
    if current ge unmeasured
      echo "$plate from $window s: the measure failed"
      quit 1
    end
    * The source supplies what the plate loses, so its current is negative.
    let leak = -current * 1e12
    echo "$plate from $window s: $&leak pA"
    if leak le 0
      echo "$plate: the current does not drain the plate"
      quit 1
    end
    if leak gt worst
      let worst = leak
    end
  end
end
let leakage_pa = worst
echo "leakage_pa = $&leakage_pa"
.endc
.end
