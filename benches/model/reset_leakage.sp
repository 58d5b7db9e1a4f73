SAR9 model parameters: hold leakage of the top-plate reset switches
* Each top plate is held at the middle of its hold range with the sampler off, and the
* current that its source supplies is what the held charge loses.

vdd vdd 0 {vdd}
xbuf_sample 0 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xsampler sample 0 sample_d top_p top_n vdd 0 sampler
cload sample_d 0 120f
vtop_p top_p 0 dc 0.6
vtop_n top_n 0 dc 0.6

* A transient, since a failed operating point would pass for one unnoticed
.control
set num_threads=1
tran 10n 2u
meas tran current_p avg i(vtop_p) from=1u to=2u
meas tran current_n avg i(vtop_n) from=1u to=2u
let leak_p = -current_p
let leak_n = -current_n
if leak_p le 0 or leak_n le 0
  echo "error: reset switch leakage is not a drain from the plate"
  quit 1
end
echo "leak_p = $&leak_p"
echo "leak_n = $&leak_n"
.endc
.end
