# SAR9

SAR9 is a 9-bit differential SAR ADC for SKY130, built as hard IP for a wearable biosignal
chip. It converts at 10 kS/s from a 100 kHz clock and is designed to draw under 400 nW from
its 1.8 V supply and its 1.2 V reference. Full scale is ±1.2 V differential, so one LSB is
4.6875 mV. The bit register and the bottom-plate switch control are soft-supply inverters
(SSI, Y = !A & B), after the maximal-simplicity SAR of the soft-supply inverter thesis. SKY130
has no high-threshold NMOS, so the rate is 10 kS/s rather than 1 kS/s, which bounds the hold to
90 us, and the top-plate reset switches are built for low leakage. The DAC unit array is drawn
as a common-centroid array in Magic, and every row that uses it runs on its extracted netlist.

## Block diagram

```
                 sample_d                                                   top_p
 vinp ──[tswitch]── bus_p ──[ssi_mux4 x9 + bottom_switch slices]── bp1..bp8, bpf ──[dac_array p]──┐
 vinn ──[tswitch]── bus_n ──[ssi_mux4 x9 + bottom_switch slices]── bn1..bn8, bnf ──[dac_array n]──┤ top_n
 vref, ground ─────────────────┘   ▲                                                              │
                                   │ sel = t_k & q_k (n), t_k & qb_k (p)                          ├─[sampler] reset to ground
                         [ssi switch control]                                                     │
                                   ▲ q_k, qb_k                                                    ▼
 clk ──[en_k = !clk & st_k]──[ssi_latch x9]◄── dec ◄──[comparator: PMOS StrongARM + NOR SR]
   │                                                   ▲ comp_clk = !clk & conv
   └──[sar_sequencer, sky130_fd_sc_hd]── sample, conv, st[9:1], t[8:1] ──[19 kit buffers]──► core
                       ▲ q[8:0]          dout[8:0], done ──► outputs
```

Each group's vref and ground switches grow with the group, so that the comparator's turn-on
kick stays common mode on the top plates whatever the switch state. The mux drives 8 units
with its own switches, and every further 8 units of a group add one bottom_switch slice on
the mux's enables (15 slices for the 128-unit group). The vref PMOS is ten times as wide as
the ground NMOS, which matches the two paths at tt.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit f4fecf8, which
ran `signoff run` on both configurations and ended SIGNOFF PASS on each. The commits after it
change documents only. In every transistor row the DAC unit array is the
drawn one, extracted with capacitance only, and the other blocks are their schematics (leaf
cells netlisted by xschem, upper levels in SPICE with estimated wire loads outside the
array). The margin is the limit less the worst figure, in the row's unit.

| Row | Limit | tt | ss_cold | ff_hot | Margin | Source |
|---|---|---|---|---|---|---|
| function_tt: largest code error, eight DC inputs | 1 LSB | 0 | | | 1 LSB | dc_codes, extracted DAC |
| codes: the same at every corner | 1 LSB | 0 | 0 | 0 | 1 LSB | dc_codes, extracted DAC |
| codes_mismatch: five fixed seeds, untrimmed | 2 LSB | 1 (0 in four samples) | | | 1 LSB | dc_codes, extracted DAC |
| power: supply and reference at 10 kS/s | 400 nW | 382.04 | | | 17.96 nW | power, extracted DAC, routed gate-level sequencer |
| droop: 90 us hold near full scale | 2 mV | | | 0.0135 | 1.99 mV | droop, extracted DAC |
| ripple_code: largest code shift | 1 LSB | 0 | 0 | 0 | 1 LSB | ripple, extracted DAC |
| ripple_mean: shift of the mean of four codes | 0.5 LSB | 0 | 0 | 0 | 0.5 LSB | ripple, extracted DAC |
| ripple_successive: clean codes 254 to 257 in order | at least 1 | 1 | 1 | 1 | 0 (a yes or no figure) | ripple, extracted DAC |
| comparator_noise: input-referred, .noise estimate | 1.0 mV rms | 0.184 | 0.149 | 0.217 | 0.78 mV rms | comparator_noise, schematic |
| kick: differential top-plate kick | 0.5 mV | 0.119 | 0.110 | 0.173 | 0.33 mV | kick, extracted DAC |
| group_weights (dac_array): differential group weight error | 0.1 LSB | 0.0151 | 0.0128 | 0.0180 | 0.082 LSB | dac_array_weights, extracted array alone |
| sndr: -0.5 dBFS sine, 1024 points, five seeds | 52 dB | | 55.21 (lowest) | | 3.21 dB | model, block parameters from the extracted DAC |
| sndr_stretch | 54 dB | | 55.21 | | 1.21 dB | model |
| dnl_stretch: largest DNL, five seeds | 0.5 LSB | | 0.694 (one seed over) | | missed | model |
| model_agreement: model against transistor codes | 1 LSB | 0 | 0 | 0 | 1 LSB | model and dc_codes, extracted DAC |
| sequencer_bench: mismatched checks | 0 | 0 | | | | RTL in the ideal model |
| sequencer_reset: unknown outputs after reset | 0 | 0 | | | | RTL and gate netlist |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | 0, 8.170, 0.139 | | | 8.170 ns, 0.139 ns | OpenROAD flow, kit's slow and fast views |

In the mismatch row, one sample of the five converted all eight inputs 1 LSB low, which is
what an input offset of a few millivolts gives, and the other four converted them exactly.

The model rows run the real-number model (`rtl/sar9_model.sv`, described in
`doc/model.rst`) with parameters from block simulations at the same corner and seed. The
DNL stretch row is missed in one seed of five, at the MSB transition, where that sample's
comparator offset differs by 2.7 mV between the common modes of the first and the last
decisions. The sequencer rows come from an Icarus bench that checks every output on every
cycle around the model, a reset test on the RTL and on the gate netlist, and the kit's stock
OpenROAD flow, timed at the kit's ss, 1.60 V, -40 C and ff, 1.95 V, -40 C views with a 5 %
derate. The datasheet is `doc/datasheet.rst`.
The smallest residue before decision 9, which dc_codes prints beside the code error, ranged
from 1.69 to 2.13 mV over the five samples.

The kick row is our own. It holds the differential top-plate kick during the comparator's
integration in decisions 8 and 9 of the code 2 and code 509 conversions to the error
budget's share of 0.1 LSB (`doc/error_budget.rst`).

The drawn array (`layout/dac_array.tcl`, picture in `doc/dac_array_layout.png`) is 154.6 by
111.4 um, two interleaved 256-unit arrays of 3 by 3 um cap_mim_m3_1 units in a ring of
dummies. `signoff run signoff/dac_array.toml` found no DRC error and matched its LVS, and
its row group_weights reads the largest error of a group's differential weight on the
extracted array.

The rows that are still open, and the parts that are not built yet, are listed in
`signoff/pending` with the reason for each.

### Runs outside CI

The ripple bench puts its edges on decisions 4 and 9. A second bench, ripple_phases, puts
them on decision 1 and on decision 8, each in both polarities, with twenty conversions a run,
so it runs outside CI as `make ripple-phases`. Its runs on the present design were made with
`make -j2 ripple-phases RIPPLE_PHASES_CORNERS="ss_cold ff_hot"` and then
`make ripple-phases RIPPLE_PHASES_CORNERS=tt`, on a shared machine.

| Corner | Largest code shift | Mean shift | Clean codes in order | Wall time |
|---|---|---|---|---|
| tt | 0 LSB | 0 LSB | yes | 43 min |
| ss_cold | 0 LSB | 0 LSB | yes | 53 min |
| ff_hot | 0 LSB | 0 LSB | yes | 48 min |

Each block's shortest bench was also run at the crossings of the specification's ranges
(`make crossings`), and the converter's dc_codes bench at ff, 70 C and 1.62 V
(`make crossing-dc-codes`, all eight codes exact). Every block passed what its bench checks.
The table of runs is in `doc/crossings.rst`. The error budget and the measured share of each
source are in `doc/error_budget.rst`.

## Running

The main job converts the eight DC inputs at the typical corner, with no mismatch, and prints
each code against its ideal code:

    make dc

The tests of the measurements:

    make test

Both need the sign-off tool `signoff` (version 1.6c was used), ngspice 45 with its `ivlng`
code model for d_cosim, Icarus Verilog, xschem, Yosys, Magic, Netgen, KLayout, tcllib, the
SKY130 kit under `$PDK_ROOT` and the kit's OpenROAD flow under `$FLOW_HOME`. `make` also
draws the DAC array into `build/layout/` and takes the sequencer through the flow into
`build/flow/`, because the power bench runs the routed sequencer. `signoff run
signoff/sar9.toml` runs every bench at every corner and judges each row, and `signoff run
signoff/dac_array.toml` checks the drawn array. The last line of each is the verdict, and only
SIGNOFF PASS is signed off. `.ci/run` installs the Debian packages that the build uses,
builds everything, runs the tests and both sign-off runs, and prints `signoff/pending`.

| Target | What it does |
|---|---|
| `make layout` | draws the DAC array (part of `make all`) |
| `make layout-png` | renders `doc/dac_array_layout.png` from the drawn array |
| `make ripple-phases` | the ripple bench with edges on decisions 1 and 8, one run a corner |
| `make crossings` | the block benches at the crossings of the corners |
| `make crossing-dc-codes` | dc_codes at ff, 70 C and 1.62 V |
| `make routed` | the sequencer through the OpenROAD flow and its routed netlist in SPICE (part of `make all`) |
| `make sequencer-bench`, `make sequencer-reset`, `make flow` | the sequencer's bench, reset test and flow, each printing its figures |
| `make plots` | the datasheet's droop, spectrum and linearity plots, with gnuplot (outside `all`) |

## Bench times

The whole `.ci/run` of commit f4fecf8 took 75 minutes on 8 cores with nothing else of ours
running. `signoff run signoff/sar9.toml` spent 50 minutes on the rows and 23.5 minutes on the three
planted faults, and the DAC array's configuration took about a minute. CI therefore misses
its 30-minute aim by far. The rows take about 340 CPU minutes in this run. signoff starts the
eight dc_codes runs together, then the power, ripple and model runs, and the three
model_agreement runs only when those free their cores, so the agreement runs, each a dc_codes
run followed by the block decks, end the row phase. The model's planted fault then reruns the
five model samples. The table gives the wall time of each run, from its run folder. The same
runs took about a third less in the earlier CI run of commit 4c5677b (dc_codes 9.5 to 11
minutes, 52 minutes in all), so the machine's speed varies between runs.

| Bench | Runs | Wall time of one run | Where the time goes |
|---|---|---|---|
| dc_codes | 8 (3 corners, 5 seeds) | 14 to 17 min | 840 us of about 940 transistors, 512 MIM units and the extracted array's wiring, with the sequencer in Icarus; reltol 1e-4 |
| ripple | 3 | 21 to 22 min | as dc_codes, plus 2 ns supply edges every 485 ns in the rippled half |
| power | 1 | 25 min | the routed gate-level sequencer at transistor level, with a clock corner every 200 ps through each edge |
| model_agreement | 3 | 23 to 25 min | the dc_codes deck, then the block decks and the model |
| model | 5 (ss_cold seeds) | 7 min | the comparator's trip search, nine transients of 25.5 us at reltol 1e-5; the model itself takes about a minute |
| kick | 3 | 3 to 4 min | 225 us, as dc_codes |
| flow | 1 | 1.5 min | the stock OpenROAD flow on one thread, and OpenSTA at each corner |
| droop | 1 | under 1 min | 110 us with no conversion |
| comparator_noise, sequencer_bench, sequencer_reset | 3, 1, 1 | seconds | |

The idle run of commit f4a7a46, before the model and the sequencer's benches, took 24
minutes, with dc_codes at 10 to 11 minutes a run. The plan asks for at most 8 minutes for an
8-conversion run. ngspice takes about 5,000 time points a conversion, clustered at the twenty
clock edges and the nine regenerations of the comparator, and each one solves the whole core.
Two levers were tried on the kick deck. KLU in place of ngspice's default sparse solver took
161 s instead of 179 s and gave the same kick within 0.05 %, but its operating point then
needed gmin stepping, and a failed operating point silently becomes a transient one, so it
was not taken. A copy with plain capacitors in place of the kit's MIM units took 209 s under
a heavier load, so we found no saving there. Each bench's `minutes` in `signoff/sar9.toml`
is at least 1.8 times its time in the slower CI run.

## Files

| Path | Contents |
|---|---|
| `cells/*.sch` | leaf cells in xschem: ssi, ssi_latch, ssi_mux4, bottom_switch, tswitch, sampler, comparator |
| `cells/dac_array.spice` | DAC array schematic, typed out by `cells/dac_array.tcl` |
| `layout/` | Magic Tcl script that draws the DAC array, and the script that renders its picture |
| `spice/` | upper levels: sar_register, sar_switches, sar9_core, sar9, and the d_cosim wrapper |
| `rtl/sar_sequencer.sv` | conversion sequencer |
| `rtl/sar9_model.sv` | real-number model of the whole converter, around the sequencer RTL |
| `synth/` | Yosys script and the converter of a gate netlist to kit-cell SPICE |
| `flow/` | the sequencer's OpenROAD configuration, constraints and flow script |
| `benches/` | ngspice decks of the specification's rows, the shared bench clock, the crossings configuration, and block benches in `benches/blocks/`, the model's block decks and testbench in `benches/model/`, and the sequencer's benches in `benches/logic/` |
| `tcl/` | measurements that turn the decks' tables into figures, the spectrum and linearity measurements, and the model and sequencer bench commands |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, model, design review, design notes, error budget, crossings, and the plots with their gnuplot scripts |
