* Forward current of the reset drains on one top plate, below ground with the channel idle
* Drain, gate and source are tied, so no channel current flows, and the sources are given no
* junction. Drain areas are those of the drawn sampler: the strong device's middle column,
* shared by its two fingers, and the weak stack's top device.

vplate plate 0 0
vbody body 0 0
xstrong plate plate plate body sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 pd=8.58 as=0 ps=0
xweak plate plate plate body sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0 ps=0

.control
set num_threads=1
dc vplate -0.1 -0.25 -0.01
let forward = -i(vbody)
let unmeasured = 1e6
let at_limit = unmeasured
meas dc at_limit find forward at=-0.18
if at_limit ge unmeasured
  echo "forward current at -180 mV: the measure failed"
  quit 1
end
let forward_pa = at_limit * 1e12
echo "forward_pa = $&forward_pa"
.endc
.end
