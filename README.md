# SAR9

SAR9 is a 9-bit differential SAR ADC for SKY130, built as hard IP for a wearable biosignal
chip. It converts at 10 kS/s from a 100 kHz clock and is designed to draw under 400 nW from
its 1.8 V supply and its 1.2 V reference. Full scale is ±1.2 V differential, so one LSB is
4.6875 mV. The bit register and the bottom-plate switch control are soft-supply inverters
(SSI, Y = !A & B), after the maximal-simplicity SAR of the soft-supply inverter thesis. SKY130
has no high-threshold NMOS, so the rate is 10 kS/s rather than 1 kS/s, which bounds the hold to
90 us, and the top-plate reset switches are built for low leakage. The DAC unit array, the
comparator, the sampler and the two T-switches are drawn in Magic, and every row runs on their
extracted netlists.

## Block diagram

```
                 sample_d                                                   top_p
 vinp ──[tswitch]── bus_p ──[ssi_mux4 x9]──────────────────────── bp1..bp8, bpf ──[dac_array p]──┐
 vinn ──[tswitch]── bus_n ──[ssi_mux4 x9]──────────────────────── bn1..bn8, bnf ──[dac_array n]──┤ top_n
 vref, ground ─────────────────┘   ▲                                                              │
                                   │ sel = t_k & q_k (n), t_k & qb_k (p)                          ├─[sampler] reset to ground
                         [ssi switch control]                                                     │
                                   ▲ q_k, qb_k                                                    ▼
 core_clk ──[en_k = !clk & st_k]──[ssi_latch x9]◄── dec ◄──[comparator: PMOS StrongARM + NOR SR]
   ▲                                                        ▲ comp_clk = !clk & conv
 clk, pd ──[sar_sequencer, clock gate]── sample, conv, st[9:1], t[8:1] ──[19 kit buffers]──► core
                       ▲ q[8:0]          dout[8:0], done ──► outputs
```

The comparator's turn-on lifts both top plates by about 10 mV. Its tail PMOS limits the tail
to a few microamps, so the kick rises over the tens of nanoseconds of the integration, while
each mux, which drives its whole group, settles the largest group's bottom plate with about
2 ns. The vref PMOS is ten times as wide as the ground NMOS and sits in an n-well on vref, so
that the two paths stay matched over the supply range, and the kick stays common mode whatever
the switch state.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 4114ba5, which
ran `signoff run` on the five configurations. The converter's configuration ended SIGNOFF OPEN,
with the two rows marked open below in `signoff/pending`, and the four drawn blocks'
configurations ended SIGNOFF PASS. Only SIGNOFF PASS is signed off. In every transistor row the DAC
unit array, the comparator, the sampler and the T-switches are the drawn ones, extracted with
capacitance only, and the SSI cells are their schematics (netlisted by xschem), with the upper
levels in SPICE and estimated wire loads between the blocks. Every kit cell, in the routed
sequencer and among the core's buffers, is simulated from the kit's layout of the cell
extracted by Magic, and the routed sequencer's nets carry the flow's extracted wire loads. The
margin is the limit less the worst figure, in the row's unit. Rows still open are marked, and
`signoff/pending` gives the reason for each.

| Row | Limit | tt | ss_cold | ff_hot | Margin | Source |
|---|---|---|---|---|---|---|
| function_tt: largest code error, eight DC inputs | 1 LSB | 0 | | | 1 LSB | dc_codes |
| codes: the same at every corner | 1 LSB | 0 | 0 | 0 | 1 LSB | dc_codes |
| codes_mismatch: five fixed seeds, untrimmed (open) | 2 LSB | 8 in sample 4, 1 in sample 2, 0 in three | | | missed | dc_codes |
| power: supply and reference at 10 kS/s | 400 nW | 372.19 | | | 27.81 nW | power, routed sequencer of laid-out kit cells |
| droop: 90 us hold near full scale | 2 mV | | | 0.0265 | 1.97 mV | droop |
| ripple_code: largest code shift | 1 LSB | 0 | 0 | 0 | 1 LSB | ripple |
| ripple_mean: shift of the mean of four codes | 0.5 LSB | 0 | 0 | 0 | 0.5 LSB | ripple |
| ripple_successive: clean codes 254 to 257 in order | at least 1 | 1 | 1 | 1 | 0 (a yes or no figure) | ripple |
| comparator_noise: input-referred, .noise estimate | 1.0 mV rms | 0.132 | 0.111 | 0.151 | 0.85 mV rms | comparator_noise |
| kick: differential top-plate kick | 0.5 mV | 0.169 | 0.132 | 0.272 | 0.23 mV | kick |
| kick_high_supply: the same at ss, -20 C, 1.98 V | 0.5 mV | | 0.191 | | 0.31 mV | kick |
| lowest_top: lowest top plate as sampling starts and ends | -180 mV | -100.6 | -77.8 | -116.0 | 64 mV | kick |
| sndr: -0.5 dBFS sine, 1024 points, five seeds | 52 dB | | 55.27 (lowest) | | 3.27 dB | model, block parameters from the drawn blocks |
| sndr_stretch | 54 dB | | 55.27 | | 1.27 dB | model |
| sndr_no_mismatch: the same record without mismatch | 52 dB | | 55.32 | | 3.32 dB | model |
| dnl_stretch: largest DNL, five seeds | 0.5 LSB | | 0.412 | | 0.088 LSB | model |
| model_agreement: model against transistor codes | 1 LSB | 0 | 0 | 0 | 1 LSB | dc_codes, the model on the same inputs |
| wake_code: first conversion after pd falls | 1 LSB | 0 | 0 | 0 | 1 LSB | dc_codes |
| wake_cycles: first rising edge after pd falls to done | 11 to 12 | 11 | 11 | 11 | | dc_codes, sequencer in Icarus |
| sleep_power: supply and reference in sleep, clock running | 20 nW at tt | 19.10 | | | 0.90 nW | sleep_power, routed sequencer of laid-out kit cells |
| sleep_power_corners: the same, printed only | 20 nW | | 13.13 | 261.09 | missed at ff_hot | sleep_power |
| duty_power: one conversion a millisecond, pd high between (open) | 60 nW | 69.15 | | | missed by 9.15 nW | power, computed from its energy per conversion, wind-down and sleep |
| sequencer_bench: mismatched checks | 0 | 0 | | | | RTL in the ideal model |
| sequencer_reset: unknown outputs after reset | 0 | 0 | | | | RTL and gate netlist |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | 0, 6.299, 0.078 | | | 6.299 ns, 0.078 ns | OpenROAD flow, kit's slow and fast views |
| group_weights (dac_array): differential group weight error | 0.1 LSB | 0.0151 | 0.0128 | 0.0180 | 0.082 LSB | dac_array_weights, extracted array alone |
| systematic_offset (comparator): trip point without mismatch | 0.2 mV | 0.018 | 0.018 | 0.018 | 0.18 mV | comparator_systematic, extracted comparator alone |
| off_leakage (sampler): top plate held at 1.15 V | 60 pA | | | 18.17 | 41.8 pA | sampler_leakage, extracted sampler alone |
| on_resistance (tswitch): peak over the input range | 3.5 kohm | | 2.89 at 0.86 V | | 0.61 kohm | tswitch_ron, extracted switch alone |

The mismatch row's sample 4 converted its wake input, code 290, as 298. The top plates
followed a correct conversion to a residue of 2.37 mV before decision 9 and then moved by
8 LSB in the last cycle, as bit 3's register latch, closed since decision 6, let go. We take it
for the integration error met before in the closed SSI latches, which let go in one long time
step in some runs of a deck and held in others (design notes, "Register bits lost to the
truncation tolerance"). It is open until a setting or a change of the latch holds it in every
run. The duty_power row misses by 9.15 nW. The kit cells' own junctions and wiring add to the
energy of each conversion and its wind-down, and in sleep the pd flops and the latches of the
two clock gates are still clocked. With the drawn blocks the kick rose at tt from 0.143 to
0.169 mV, the noise fell to 0.132 mV rms with the larger integration-node capacitance, and the
comparator's decision at ss_cold and a 0.55 V common mode slowed from 0.24 to 0.49 us, inside
the 5 us half cycle.

With the drawn blocks the mismatch samples are new draws, since the kit's mismatch is drawn
in device order. Sample 2 converted all eight inputs 1 LSB high, which is what an input offset
of a few millivolts gives, sample 4 converted seven exactly and lost bit 3 in the first, and
the other three converted them exactly. The first of the eight is the wake conversion.

The model rows run the real-number model (`rtl/sar9_model.sv`, described in
`doc/model.rst`) with parameters from block simulations at the same corner and seed. The
DNL stretch row, once missed in one seed of five at 0.704 LSB, is met at 0.412 LSB. Its miss
came from a comparator offset that moved by 2.7 mV between the common modes of the first and
the last decisions. Larger pair and reset devices tried for the drawn comparator narrowed the
offset's spread but not that shift, so its sizes stay (design notes, "Comparator"). The row
sndr_no_mismatch is our own. It takes the sndr row's record once with the
block parameters of ss_cold without mismatch, and the planted comparator fault is aimed at
it, since one model run catches the fault where the sndr row takes five.

The dc_codes bench runs the transistors and then, at each corner without mismatch, the
model's block decks and the model on the same eight inputs, which gives the model_agreement
row from the same run. At the mismatch samples it runs the transistors alone, because the
block decks draw their own mismatch and not the converter's. Beside the codes it prints the
largest difference between the model's and the transistors' top-plate difference before
decision 9. It read 0.029, 0.024 and 0.112 mV at tt, ss_cold and ff_hot. Before the power
work it read up to 0.77 mV at the code 2 and code 509 inputs, where the transistors lost held
charge while sampling. A kick run with probes traced that loss to a floating top plate that
the bottom_switch slices pulled to -0.73 V as sampling ended (`doc/error_budget.rst`). The
sequencer rows come from an Icarus bench that checks every output on every
cycle around the model, a reset test on the RTL and on the gate netlist, and the kit's stock
OpenROAD flow, timed at the kit's ss, 1.60 V, -40 C and ff, 1.95 V, -40 C views with a 5 %
derate. The datasheet is `doc/datasheet.rst`.
The smallest residue before decision 9, which dc_codes prints beside the code error, ranged
from 2.06 to 2.15 mV over the five samples.

The kick row is our own. It holds the differential top-plate kick during the comparator's
integration in decisions 8 and 9 of the code 2 and code 509 conversions to the error
budget's share of 0.1 LSB (`doc/error_budget.rst`). The row kick_high_supply holds the same
figure at ss, -20 C and 1.98 V, the crossing of the supply range where the bottom-plate
switches once parted most.

The row lowest_top is our own too. As sampling starts, the bottom plates that sat on vref step
down to the input, and a top plate held only by the weak reset stacks fell to -0.86 V, which
forward-biases the reset switches' drain junctions. The sampler now holds each plate through a
strong device from the rise of sample to the fall of the clock in cycle 0, and the row holds
the lowest plate over the start and the end of sampling, after both code reversals, above
-180 mV, where the plate's drain junctions pass about 40 pA at ff_hot.

The power-down mode stops the converter between conversions. pd is taken through two flops
on the free-running clock, the sequencer is sent back to its sampling cycle, and the kit clock
gate (sky130_fd_sc_hd__dlclkp_1) then stops the clock of the sequencer's other flops and of
the core. The rows sleep_power, duty_power, wake_code and wake_cycles are our own, set from the
plan's budget for the mode. The sleep bench raises pd during a conversion and reads four
cycles of sleep with the clock running, at every corner. The power bench raises pd after its
window, as a duty-cycling user would once done rises, and its post computes the power at one
conversion a millisecond from the run's energy per conversion (37.22 pJ), the three cycles
until the gate closes (15.31 pJ) and its own sleep figure (19.10 nW). The dc_codes bench puts
a pd pulse ahead of its eight conversions, so that the first of them is the wake conversion.
At ff_hot sleep reads 261 nW, most of it leakage in the muxes, and the stretch row that prints
it stands in `signoff/pending`. The datasheet gives the states in sleep, the wake timing and
the power against conversion rate.

Four blocks are drawn, each by one Magic script with its own configuration of kind analog,
which checks DRC in KLayout and Magic, matches LVS, extracts capacitance and runs one row on
the block alone. Each configuration ended SIGNOFF PASS in the CI runs named above.

| Block | Script | Size | Extracted wiring | Picture |
|---|---|---|---|---|
| DAC array, two interleaved 256-unit arrays of 3 by 3 um cap_mim_m3_1 in a ring of dummies | `layout/dac_array.tcl` | 154.6 by 111.4 um | 2539 fF | `doc/dac_array_layout.png` |
| comparator, input pair as a cross-quad with dummies, latch and resets mirrored | `layout/comparator.tcl` | 40.7 by 39.4 um | 159.6 fF | `doc/comparator_layout.png` |
| sampler, reset stacks and strong resets mirrored, delay line and arm logic beside them | `layout/sampler.tcl` | 49.7 by 12.8 um | 78.5 fF | `doc/sampler_layout.png` |
| T-switch, both series gates and the grounding device in one row | `layout/tswitch.tcl` | 8.0 by 24.1 um | 42.8 fF | `doc/tswitch_layout.png` |

The comparator's configuration also runs the planted fault comparator_input_detour, in which
INP runs on beside the int_p drain line for about twice its length. DRC and LVS pass on it,
and its systematic offset row reads about 2 mV against 0.2.

The rows that are still open, and the parts that are not built yet, are listed in
`signoff/pending` with the reason for each.

### Runs outside CI

The ripple bench puts its edges on decisions 4 and 9. A second bench, ripple_phases, puts
them on decision 1 and on decision 8, each in both polarities, with twenty conversions a run,
so it runs outside CI as `make ripple-phases`. Its runs on the design files of commit 0c4c5a1
were made with `make -j3 ripple-phases`, beside other runs of ours on the same machine.

| Corner | Largest code shift | Mean shift | Clean codes in order | Wall time |
|---|---|---|---|---|
| tt | 0 LSB | 0 LSB | yes | 32 min |
| ss_cold | 0 LSB | 0 LSB | yes | 32 min |
| ff_hot | 0 LSB | 0 LSB | yes | 30 min |

The power figures beside the power row were made on the design files of commit 66548cc, with
the drawn blocks, every kit cell from its extracted layout and the routed sequencer's wire
loads. The static power bench stops the clock in cycle 5 of a conversion, first high and then
low, and reads the supply and the reference once they have settled (`make static-power`, one
run a corner of about 5 CPU minutes). static_nw is the larger of the two states. The power
bench at the other corners (`make power-corners`, about 20 minutes a run) converted the four
codes of its window exactly at each, and its post gives the duty-cycled figure too. `make
power-breakdown` read 371.09 nW from the rails, and its parts added up to 371.10 nW. The
breakdown is in the datasheet's Power section.

| Corner | Running power | Power at 1 kS/s | Static, clock high | Static, clock low | static_nw |
|---|---|---|---|---|---|
| tt | the power row | the duty_power row | 4.81 nW (2.63 nA, 0.07 nA) | 4.68 nW (2.55 nA, 0.07 nA) | 4.81 nW |
| ss_cold | 298.51 nW | 54.58 nW | 2.88 nW (1.72 nA, 0.07 nA) | 2.82 nW (1.69 nA, 0.07 nA) | 2.88 nW |
| ff_hot | 591.71 nW | 309.23 nW | 94.85 nW (47.63 nA, 0.46 nA) | 94.62 nW (47.44 nA, 0.57 nA) | 94.85 nW |

The currents in brackets are the supply's and the reference's.

The literal run of one conversion a millisecond (`make duty-power`, 21 minutes at tt) woke the
converter twice with pd's edges mid-phase, converted both its codes (30 and 416) exactly and
read 69.64 nW over the period from one rise of done to the next, against 69.15 nW computed by
the duty_power row. Its sleep read 19.16 nW over 815 us, against 19.10 nW from the sleep
bench.

Each block's shortest bench was also run at the crossings of the specification's ranges
(`make crossings`, again on commit 0b593d9's design), and every block passed what its bench
checks. The kick deck at the crossings moved the vref switch's well and became the row
kick_high_supply. The converter's dc_codes bench at ff, 70 C and 1.62 V
(`make crossing-dc-codes`) converted all eight codes exactly on the design before the power
work and has not been run since. The table of runs is in `doc/crossings.rst`. The error
budget and the measured share of each source are in `doc/error_budget.rst`.

`make dc` was also run from a clone in a folder named NewUser/SAR9 (commit c02e566), where
the dc_codes bench converted its eight inputs exactly.

## Running

The main job converts the eight DC inputs at the typical corner, with no mismatch, prints
each code against its ideal code, and then converts the same inputs on the model:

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
| `make layout-png` | renders `doc/CELL_layout.png` for each drawn cell |
| `make ripple-phases` | the ripple bench with edges on decisions 1 and 8, one run a corner |
| `make static-power` | the static power bench at tt, ss_cold and ff_hot, one run a corner |
| `make power-corners` | the power bench at ss_cold and ff_hot, one run a corner |
| `make duty-power` | one conversion a millisecond with pd high between, at tt, about 21 minutes (outside CI) |
| `make crossings` | the block benches at the crossings of the corners |
| `make crossing-dc-codes` | dc_codes at ff, 70 C and 1.62 V, with the model on the same inputs |
| `make routed` | the sequencer through the OpenROAD flow and its routed netlist in SPICE, with the routed wire loads (part of `make all`) |
| `make kit-cells` | fails while a netlist names a kit cell that `cells/kit_cells.toml` does not extract (part of `make all`) |
| `make sequencer-bench`, `make sequencer-reset`, `make flow` | the sequencer's bench, reset test and flow, each printing its figures |
| `make plots` | the datasheet's droop, spectrum, linearity, wake and duty-cycle plots, with gnuplot (outside `all`) |
| `make power-breakdown` | the power deck with each block's supply through its own 0 V source, each block's share of the power at tt (outside CI) |

## Bench times

The whole `.ci/run` of commit 4114ba5 took 35 minutes on 8 cores, against the 30-minute aim,
which the pending row ci_time records. The build and the tests took about a minute, the four
drawn blocks' configurations under a minute each, and `signoff run signoff/sar9.toml`
31 minutes, of which its rows took 27 and its planted faults 5. The processes that CI
waited for used 203 CPU minutes, and the runs 207 minutes of wall time by their folders,
against 226 and 230 for commit 5c8a049, whose run took 42 minutes. Every kit cell now comes
from its extracted layout, and the sequencer has twelve flops on the gated clock in place of
21. The power run took 18.1 minutes against 21.8, and the conversion runs were faster than in
the run of 5c8a049 on the same decks, which is the machine's, so the two causes were not told
apart. CI prints the wall time of every
run from its run folder (`tcl/run_times.tcl`), and the table below is taken from it. Only the
writing of documents ran beside the run of 4114ba5.

| Bench | Runs | One run, 4114ba5 | One run, 5c8a049 | Where the time goes |
|---|---|---|---|---|
| dc_codes | 8 (3 corners, 5 seeds) | 9.0 to 12.9 min | 11.7 to 14.8 min | 900 us of about 860 transistors, 512 MIM units and the extracted array's wiring, with the sequencer in Icarus, at reltol 1e-4, six cycles of them for the pd pulse. At each corner the model's block decks and the model then take about 1.5 min |
| ripple | 3 | 13.8 to 14.7 min | 13.6 to 14.5 min | as dc_codes, plus 2 ns supply edges every 485 ns in the rippled half |
| power | 1 | 18.1 min | 21.8 min | the routed gate-level sequencer at transistor level on the kit cells' extracted layouts, with a clock corner every 200 ps through each edge, at the default trtol and with eight cycles of sleep after the window |
| sleep_power | 3 | 4.3 to 5.0 min | 4.6 to 5.2 min | 136 us of the converter with the routed sequencer, most of it asleep |
| kick | 4 (3 corners and ss_cold at 1.98 V) | 2.4 to 2.9 min | 2.4 to 2.8 min | 225 us, as dc_codes |
| model | 6 (ss_cold, 5 seeds and no mismatch) | 2.8 to 3.0 min | 2.5 to 2.8 min | the trip search, three transients of 20 us at reltol 1e-5, and the model in Icarus |
| flow | 1 | 1.4 min | 1.3 min | the stock OpenROAD flow on one thread, and OpenSTA at each corner |
| droop | 1 | 0.4 min | 0.4 min | 110 us with no conversion |
| comparator_noise, sequencer_bench, sequencer_reset, extraction of the drawn blocks and kit cells | 3, 1, 1, 27 | seconds | seconds | |
| planted faults | 4 | 8.3 min in all | 5.8 min in all | one sleep run at tt (core_clock_ungated), one model run at ss_cold (comparator_input_length), one droop run at ff_hot (reset_switch_lvt) and the sequencer bench (done_without_phase) |
| all runs | | 207 run minutes | 230 run minutes | |

signoff starts runs in the order of the rows, and the rows of the locked limits come before
our own whatever the order of `signoff/sar9.toml`, so the eight dc_codes runs of the first
three rows fill the cores for the first 9 to 13 minutes. The power and ripple runs start only
then, and in the run of 4114ba5 the power run ended the row phase about 27 minutes in. Twelve
runs of 9 to 18 minutes need two waves on 8 cores in any order, so about 27 minutes is the
floor of this set, and with the faults and the build CI stays above its aim until the long
runs become fewer or cheaper.

Against the CI run of commit f4fecf8 (75 minutes), the time went down in four steps. The
model_agreement bench, which ran the dc_codes deck a second time at each corner, is gone, and
the agreement comes from the dc_codes run. The trip search takes 20 decisions in one
transient at each common mode in place of nine staircase transients, which cut each model run
from 7 to 1.5 minutes (`doc/model.rst`). The comparator fault now fails a row that one model
run gives, where it reran the five model samples one after another. The decks let the time
step grow to 1 us in the holds, and the power deck also has no clock corners after the falling
edge. It also ran at a trtol of 10 until closed register latches flipped under it at ss_cold
(design notes, "Register bits lost to the truncation tolerance"). The profile of the conversion and of the power run, and every solver
lever tried with its time and its change of the figures, are in `doc/design_notes.rst` under
"Conversion run time" and "Power bench run time". The lever that would have halved the
conversion benches, ngspice's default trtol in place of the 1 that it sets once an XSPICE
device is present, corrupted clean mid-scale codes of the ripple bench and was not taken. The
runs of the 57a43ed CI were also faster than those of the f4fecf8 run, whose dc_codes runs took 14 to
17 minutes with the same deck less the 1 us step, so part of the gain is the machine's.
Each bench's `minutes` in `signoff/sar9.toml` is at least 1.8 times its time in any of these runs.

## Files

| Path | Contents |
|---|---|
| `cells/*.sch` | leaf cells in xschem: ssi, ssi_latch, ssi_mux4, tswitch, sampler, comparator |
| `cells/dac_array.spice` | DAC array schematic, typed out by `cells/dac_array.tcl` |
| `cells/kit_cells.toml` | the kit cells that every configuration of the converter simulates from their extracted layouts |
| `layout/` | Magic Tcl script that draws the DAC array, and the script that renders its picture |
| `spice/` | upper levels: sar_register, sar_switches, sar9_core, sar9, and the d_cosim wrapper |
| `rtl/sar_sequencer.sv` | conversion sequencer |
| `rtl/sar9_model.sv` | real-number model of the whole converter, around the sequencer RTL |
| `synth/` | Yosys script and the converter of a gate netlist and its SPEF to kit-cell SPICE with wire loads |
| `flow/` | the sequencer's OpenROAD configuration, constraints, flow hooks and flow script |
| `benches/` | ngspice decks of the specification's rows and of our own, the shared bench clock, the crossings, power-breakdown and duty-power configurations, and block benches in `benches/blocks/`, the model's block decks and testbench in `benches/model/`, and the sequencer's benches in `benches/logic/` |
| `tcl/` | measurements that turn the decks' tables into figures, the spectrum and linearity measurements, the model, dc_codes and sequencer bench commands, the check of the kit cell list, and the run-time report that CI prints |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, model, design review, design notes, error budget, crossings, and the plots with their gnuplot scripts |
