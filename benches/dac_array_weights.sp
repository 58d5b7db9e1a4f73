* DAC array differential group weights on the extracted array, without mismatch
* Each top plate is held at 0 V by its own source, and one node at a time is driven with
* a 1 V AC signal. The kit's MIM model and the extracted wiring are linear capacitors, so
* the top-plate source's current at 1 MHz gives the same capacitance as a 1 V charge step.
* A transient that integrated the source current over each step read up to 0.6 LSB of
* solver error at the default time step.
*
* A group on side n that switches moves top_n by C(BNk,TOP_N)/Ctot and top_p by
* C(BNk,TOP_P)/Ctot, so its differential weight is C(own top) - C(other top). The LSB is
* the sum of the side's differential weights over 256. A coupling that every unit shares
* alike then scales the full scale only, a gain error, and the figure keeps the ratio
* errors that set the linearity. cross_coupling_ff reports the coupling itself.

vtop_p top_p 0 dc 0 ac 0
vtop_n top_n 0 dc 0 ac 0

vbp1 bp1 0 dc 0 ac 0
vbp2 bp2 0 dc 0 ac 0
vbp3 bp3 0 dc 0 ac 0
vbp4 bp4 0 dc 0 ac 0
vbp5 bp5 0 dc 0 ac 0
vbp6 bp6 0 dc 0 ac 0
vbp7 bp7 0 dc 0 ac 0
vbp8 bp8 0 dc 0 ac 0
vbpf bpf 0 dc 0 ac 0
vbn1 bn1 0 dc 0 ac 0
vbn2 bn2 0 dc 0 ac 0
vbn3 bn3 0 dc 0 ac 0
vbn4 bn4 0 dc 0 ac 0
vbn5 bn5 0 dc 0 ac 0
vbn6 bn6 0 dc 0 ac 0
vbn7 bn7 0 dc 0 ac 0
vbn8 bn8 0 dc 0 ac 0
vbnf bnf 0 dc 0 ac 0

xdut top_p bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bpf top_n bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bnf dac_array

.control
set num_threads=1
setplot new
set store = $curplot

* A failed run leaves these at -1, which the checks below refuse
foreach side p n
  foreach group 1 2 3 4 5 6 7 8 f
    let to_p_$side$group = -1
    let to_n_$side$group = -1
  end
  let c_top_$side = -1
end

* capacitance from each group to both top plates
foreach side p n
  foreach group 1 2 3 4 5 6 7 8 f
    alter vb$side$group acmag = 1
    ac lin 1 1meg 1meg
    let cap_p = imag(i(vtop_p))/(2*pi*1e6)
    let cap_n = imag(i(vtop_n))/(2*pi*1e6)
    set run = $curplot
    setplot $store
    let to_p_$side$group = {$run}.cap_p
    let to_n_$side$group = {$run}.cap_n
    alter vb$side$group acmag = 0
  end
end

* each top plate's total, every other node held
foreach side p n
  alter vtop_$side acmag = 1
  ac lin 1 1meg 1meg
  let cap = -imag(i(vtop_$side))/(2*pi*1e6)
  set run = $curplot
  setplot $store
  let c_top_$side = {$run}.cap
  alter vtop_$side acmag = 0
end

setplot $store
foreach side p n
  foreach group 1 2 3 4 5 6 7 8 f
    if to_p_$side$group < 0 or to_n_$side$group < 0
      echo "error: group $side$group was not measured"
      quit 1
    end
  end
  if c_top_$side < 0
    echo "error: top plate $side was not measured"
    quit 1
  end
end

* own, cross and differential capacitance of each group
let cross_coupling_ff = 0
foreach group 1 2 3 4 5 6 7 8 f
  let own_p$group = to_p_p$group
  let own_n$group = to_n_n$group
  let cross_p$group = to_n_p$group
  let cross_n$group = to_p_n$group
  let diff_p$group = own_p$group - cross_p$group
  let diff_n$group = own_n$group - cross_n$group
  if cross_p$group*1e15 > cross_coupling_ff
    let cross_coupling_ff = cross_p$group*1e15
  end
  if cross_n$group*1e15 > cross_coupling_ff
    let cross_coupling_ff = cross_n$group*1e15
  end
end

* side totals and unit capacitance
let own_total_p = own_p1+own_p2+own_p3+own_p4+own_p5+own_p6+own_p7+own_p8+own_pf
let own_total_n = own_n1+own_n2+own_n3+own_n4+own_n5+own_n6+own_n7+own_n8+own_nf
let total_p = diff_p1+diff_p2+diff_p3+diff_p4+diff_p5+diff_p6+diff_p7+diff_p8+diff_pf
let total_n = diff_n1+diff_n2+diff_n3+diff_n4+diff_n5+diff_n6+diff_n7+diff_n8+diff_nf
let unit_p_ff = total_p/256*1e15
let unit_n_ff = total_n/256*1e15

* differential weight error of group k in LSB, against 2^(8-k) units
let weight_error_lsb = 0
let weight = 128
foreach group 1 2 3 4 5 6 7 8
  let error_p$group = diff_p$group/(total_p/256) - weight
  let error_n$group = diff_n$group/(total_n/256) - weight
  if abs(error_p$group) > weight_error_lsb
    let weight_error_lsb = abs(error_p$group)
  end
  if abs(error_n$group) > weight_error_lsb
    let weight_error_lsb = abs(error_n$group)
  end
  let weight = weight/2
end

* cross coupling shared by every unit, as a fraction of full scale
let gain_loss_p = 1 - total_p/own_total_p
let gain_loss_n = 1 - total_n/own_total_n

* top plate to everything but its own bottom plates
let top_p_parasitic_ff = (c_top_p - own_total_p)*1e15
let top_n_parasitic_ff = (c_top_n - own_total_n)*1e15
let top_parasitic_ff = top_p_parasitic_ff
if top_n_parasitic_ff > top_p_parasitic_ff
  let top_parasitic_ff = top_n_parasitic_ff
end

* a unit far from 20 fF means a group that was not driven or not read
if unit_p_ff < 15 or unit_p_ff > 30 or unit_n_ff < 15 or unit_n_ff > 30
  echo "error: unit capacitance out of range"
  quit 1
end
let weight = 128
foreach group 1 2 3 4 5 6 7 8
  if own_p$group*1e15 < weight*unit_p_ff/4 or own_n$group*1e15 < weight*unit_n_ff/4
    echo "error: group $group reads under a quarter of its weight"
    quit 1
  end
  let weight = weight/2
end
if top_p_parasitic_ff < 0 or top_n_parasitic_ff < 0
  echo "error: top plate total below its own bottom plates"
  quit 1
end

print unit_p_ff unit_n_ff gain_loss_p gain_loss_n
print error_p1 error_p2 error_p3 error_p4 error_p5 error_p6 error_p7 error_p8
print error_n1 error_n2 error_n3 error_n4 error_n5 error_n6 error_n7 error_n8
print cross_p1 cross_p2 cross_p3 cross_p4 cross_p5 cross_p6 cross_p7 cross_p8 cross_pf
print cross_n1 cross_n2 cross_n3 cross_n4 cross_n5 cross_n6 cross_n7 cross_n8 cross_nf
print top_p_parasitic_ff top_n_parasitic_ff
print weight_error_lsb cross_coupling_ff top_parasitic_ff
.endc
.end
