SAR9 model parameters: group capacitances and top-plate parasitic
* Each top plate is held at 0.3 V and one bottom node at a time is driven with 1 V AC. The
* top-plate source's current at 1 MHz gives that group's capacitance. The parasitic is the
* plate's whole capacitance with every bottom node still, less the groups, with the sampler's
* reset switches, the comparator in reset and the wire estimate of sar9_core on the plate.

vdd vdd 0 {vdd}
vtop_p top_p 0 dc 0.3 ac 0
vtop_n top_n 0 dc 0.3 ac 0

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

xdac top_p bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bpf top_n bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bnf dac_array

* Plate loads as in sar9_core, sampler off and comparator in reset
xbuf_sample 0 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xsampler sample 0 sample_d top_p top_n vdd 0 sampler
xcomparator top_n top_p 0 dec dec_b vdd 0 comparator
cw_top_p top_p 0 10f
cw_top_n top_n 0 10f

.control
set num_threads=1
setplot new
set store = $curplot

* Groups
foreach side p n
  foreach group 1 2 3 4 5 6 7 8 f
    alter vb$side$group acmag = 1
    ac lin 1 1meg 1meg
    let cap = imag(i(vtop_$side))/(2*pi*1e6)
    set run = $curplot
    setplot $store
    let c_$side$group = {$run}.cap
    destroy $run
    alter vb$side$group acmag = 0
  end
end

* Whole plates
foreach side p n
  alter vtop_$side acmag = 1
  ac lin 1 1meg 1meg
  let cap = -imag(i(vtop_$side))/(2*pi*1e6)
  set run = $curplot
  setplot $store
  let plate_$side = {$run}.cap
  destroy $run
  alter vtop_$side acmag = 0
end

setplot $store
let groups_p = c_p1+c_p2+c_p3+c_p4+c_p5+c_p6+c_p7+c_p8+c_pf
let groups_n = c_n1+c_n2+c_n3+c_n4+c_n5+c_n6+c_n7+c_n8+c_nf
let c_parasitic_p = plate_p - groups_p
let c_parasitic_n = plate_n - groups_n
if groups_p lt 4e-12 or groups_p gt 8e-12 or groups_n lt 4e-12 or groups_n gt 8e-12
  echo "error: side capacitance out of range"
  quit 1
end
if c_parasitic_p le 0 or c_parasitic_n le 0
  echo "error: no top-plate parasitic"
  quit 1
end

* Parameters
echo "c_p_0 = $&c_pf"
echo "c_n_0 = $&c_nf"
foreach group 1 2 3 4 5 6 7 8
  let value = c_p$group
  echo "c_p_$group = $&value"
  let value = c_n$group
  echo "c_n_$group = $&value"
end
echo "c_parasitic_p = $&c_parasitic_p"
echo "c_parasitic_n = $&c_parasitic_n"
.endc
.end
