SAR9 DAC group weights under mismatch, with the converter's INL and DNL
* Read as in the extracted array's weight bench: each top plate held at 0 V, one bottom-plate
* node at a time driven with 1 V AC, the top-plate source's current at 1 MHz. A transient
* charge step reads solver error of the size of the figures.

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
set wr_vecnames
setplot new
set store = $curplot

* Group capacitances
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

* Side totals and normalised weights
setplot $store
let total_p = c_p1+c_p2+c_p3+c_p4+c_p5+c_p6+c_p7+c_p8+c_pf
let total_n = c_n1+c_n2+c_n3+c_n4+c_n5+c_n6+c_n7+c_n8+c_nf
let unit_p_ff = total_p/256*1e15
let unit_n_ff = total_n/256*1e15
if unit_p_ff lt 15 or unit_p_ff gt 30 or unit_n_ff lt 15 or unit_n_ff gt 30
  echo "error: unit capacitance out of range"
  quit 1
end
foreach group 1 2 3 4 5 6 7 8
  let w_p$group = c_p$group/total_p
  let w_n$group = c_n$group/total_n
end

* Transition levels
* Decision k compares vinp - vinn with 2 vref (S_n - S_p), where S_n sums the normalised
* weights of the n-side groups already grounded (bits 1) and S_p those of the p side (bits 0).
* In LSB of 2 vref/512 that threshold is 256 (S_n - S_p). The transition from code c-1 to c
* is the threshold of the decision that sets the lowest bit of c, taken with the bits of c
* above it. Top-plate parasitics scale both sides of the comparison alike and are left out.
let code = vector(512)
let sum_n = 0*code
let sum_p = 0*code
let level = 0*code
let place = 256
let bit = 0*code
foreach group 1 2 3 4 5 6 7 8 9
  let bit = floor(code/place) - 2*floor(code/(2*place))
  let threshold = 256*(sum_n - sum_p)
  let level = level*(1 - bit) + threshold*bit
  if $group lt 9
    let sum_n = sum_n + bit*w_n$group
    let sum_p = sum_p + (1 - bit)*w_p$group
  end
  let place = place/2
end

* Endpoint INL and DNL over codes 1 to 511
let width_lsb = (level[511] - level[1])/510
let transition = level[1,511]
let index = code[1,511]
let inl = (transition - level[1])/width_lsb - (index - 1)
let step = level[2,511] - level[1,510]
let dnl = step/width_lsb - 1
let inl_max_lsb = vecmax(abs(inl))
let dnl_max_lsb = vecmax(abs(dnl))

* MSB transition, codes 255 and 256 on either side of it
* dnl[k] is the width of code k+1, so code 255 is dnl[254] and code 256 is dnl[255].
let dnl_code_255_lsb = dnl[254]
let dnl_code_256_lsb = dnl[255]
let inl_code_256_lsb = inl[255]

* Per-code tables for statistics over samples
let dnl_code = code[1,510]
setscale index
wrdata dac_inl.txt inl
setscale dnl_code
wrdata dac_dnl.txt dnl

* Figures
print unit_p_ff unit_n_ff
print w_p1 w_p2 w_p3 w_p4 w_p5 w_p6 w_p7 w_p8
print w_n1 w_n2 w_n3 w_n4 w_n5 w_n6 w_n7 w_n8
print inl_max_lsb dnl_max_lsb dnl_code_255_lsb dnl_code_256_lsb inl_code_256_lsb
.endc
.end
