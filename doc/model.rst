Real-number model
=================

The model (``rtl/sar9_model.sv``) is the whole converter in SystemVerilog for Icarus. It runs
the sequencer RTL as it is, so the model's timing is the logic's timing, and it replaces the
analog core by the charge equations below. Every parameter comes from a short simulation of
the block itself, at the corner and mismatch seed of the run, so the model's figures move
with the transistors.

Equations
---------

While sample is high the top plates sit on ground and every bottom plate on its input. When
sampling ends, each side keeps the charge

.. math::

   Q = -\sum_k C_k \, v_{in}

on its top plate, where the sum runs over the eight groups and the fixed unit of that side.
During the hold each bottom plate is on vref or on ground, and the top plate sits at

.. math::

   v_{top} = \frac{Q + \sum_k C_k \, v_{bottom,k}}{\sum_k C_k + C_{par}}

so the parasitic attenuates every step of the DAC alike. Each decision takes

.. math::

   d = v_{top,n} - v_{top,p} + k_{kick} \, \frac{C_{vref,n} - C_{vref,p}}{\sum_k C_k} + \sigma \, z - v_{trip}

and decides 1 where d is positive. Here z is a standard normal draw from the run's seed, one
for each decision. The trip point v_trip is taken at top-plate common modes of 2 mV, 0.28 V
and 0.55 V, which are those of decisions 9, 2 and 1 for a mid-scale input, and sigma at 2 mV
and 0.55 V. Both are interpolated linearly in the common mode between those points and held
beyond them. Latch k keeps the decision of cycle k, and a 1 grounds the n-side group of
that bit, as in the core. Between clock edges each top plate above ground loses its reset
switch's leakage current.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Parameter
     - Meaning
     - Block simulation
   * - c_p_k, c_n_k
     - capacitance of group k (k = 0 for the fixed unit)
     - ``benches/model/dac_capacitance.sp``, AC current into each top plate from each bottom
       node of the drawn array, extracted
   * - c_parasitic_p, c_parasitic_n
     - top-plate capacitance to everything but the bottom plates
     - the same deck, with the sampler, the comparator in reset and the plate's wire estimate
   * - offset_low_cm, offset_middle_cm, offset_high_cm
     - trip point of top_n - top_p
     - ``benches/model/comparator_trip.sp``, a successive approximation and a bisection in one
       transient at each common mode, within 16 uV (see Trip search)
   * - noise_low_cm, noise_high_cm
     - input-referred noise, an estimate from .noise
     - ``benches/comparator_noise.sp``, the deck of the comparator_noise row
   * - leak_p, leak_n
     - current that a held plate loses
     - ``benches/model/reset_leakage.sp``, sampler off, plate at 0.6 V
   * - kick
     - differential kick for a full imbalance of the units on vref
     - set to zero, see below

The leakage deck reads about 0.6 pA at every corner, which is ngspice's gmin conductance of
1e-12 S across the junctions rather than the switches. The transistor benches carry the same
conductances, so the model keeps them. The kick bench reads at most 0.17 mV of differential
kick over the three corners, but it needs whole conversions on the core, far longer than a
block bench, so the kick term is left at zero in both model benches.

Benches
-------

Two benches run the model, both through ``tcl/model_bench.tcl``. Each runs the block decks
above after the run's model header and netlist, fails on any simulator error or missing figure,
and then compiles and runs the model with ``benches/model/model_tb.sv``.

The model bench converts a 1024-point coherent sine of -0.5 dBFS at 3916.015625 Hz (bin 401)
with the comparator's noise on and prints sndr_db from the FFT of the codes. It then finds
every transition level by bisection with the noise off and prints dnl_max_lsb and inl_max_lsb
by the endpoint method. The spectrum and the linearity go into spectrum.txt and
linearity.txt in the run folder for the datasheet's plots.

The dc_codes bench first runs the dc_codes deck on the transistors and prints the code error
and the residues of the eight conversions. At a corner without mismatch it then reads the
source voltages where each sampling ended and converts the same inputs on the model with its
own block parameters at that corner. The transistors are silent in a transient, so the model's
noise is off there. It prints max_diff_lsb, the largest difference between the two codes, and
max_residue_diff_mv, the largest difference between the model's top-plate difference before
decision 9 and the transistors'. At a mismatch sample the bench stops after the transistors
and says so in its log, because the block decks draw their own mismatch and not the
converter's, so the model would be compared with other samples of the same blocks.

Trip search
-----------

The trip deck finds the comparator's trip point at each of the three common modes in one
transient of 20 decisions. The comparator sees the converter's clock path, the register's nine
latches on its decision line and the 1 kohm sources of the 5.4 pF top plates, with a clock
of 1.3 us, about eight times faster than the converter's. The comparator evaluates for
0.8 us, which the drawn comparator needs at ss_cold and a 0.55 V common mode, and resets for
0.5 us. A behavioural source sets the input of every decision
from the decisions before it. Each search step follows the comparator's output until its own
decision has been read, then holds it and moves the input by its weight at the next rising
clock edge, down after a high decision and up after a low one.

The first 12 decisions are a successive approximation over the first span of +-600 mV, which
leaves a bracket of +-146 uV. The last 8 decisions bisect a window of +-256 uV around its
centre. Every other one of them takes the input 750 uV below the approximation's result and
must decide low, and the one after it is a bisection step. The printed offset is the centre of
the last 32 uV cell, so it lies within 16 uV of the trip point that the bisection saw.

Near the trip point a decision leans on the decisions before it, by a few tens of microvolts.
In one mismatch sample at ss_cold, a staircase of 25 uV steps decided high, low and then high
on rising inputs, whereas the same inputs, each after a decision 0.5 to 1.1 mV below, turned
from low to high once (see the design notes). A bisection that meets this lean still ends
inside the band where it acts, but at a point that depends on the order of its decisions.
Every fine decision therefore follows a low decision shortly below it, which is the history
of every decision below the trip point in a rising staircase. The window is 110 uV wider on
each side than the approximation's bracket, so that a trip point which the lean has moved
out of that bracket is still inside it.

The deck stops with an error line and exit status 1 if a transient ends early, a decision is
not within 20 % of a rail, an input differs by more than 0.1 uV from the one that the search
expects from the decisions read, a decision 750 uV below is high, or either search ends at the
edge of its span (all its decisions alike). It reads the decisions from the waveforms and
uses no measure. At the end it prints its CPU time, which it reads from the system, because
ngspice 45 as built here counts wall time under ``rusage``.

The staircase search that it replaced ran three staircases of 25 steps at each common mode,
nine transients of 25.5 us, and printed the middle of the last step of 0.103 mV in which its
decisions turned. We ran the model bench with each deck on the same corner and seed
(``signoff sim signoff/sar9.toml model --corner C --samples 0``, and ``--corner ss_cold
--samples 2``), the staircases from a copy of commit 2f75ba2 and the new search from a copy
of commit 45ae044. Each run shared the 8 cores with up to two other runs of ours and with
other work, at a load average of about 6. The offsets are in millivolts, and the CPU times
are those that each trip deck printed.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 12 14 14

   * - Run
     - Staircases: low, middle, high common mode
     - New search: low, middle, high common mode
     - Largest difference
     - CPU, staircases
     - CPU, new search
   * - tt
     - 0.0517, -0.0517, -0.0517
     - 0.0025, -0.0025, 0.0025
     - 0.0541
     - 246.2 s
     - 64.5 s
   * - ss_cold
     - 0.0517, 0.0517, 0.0517
     - 0.0025, 0.0025, 0.0025
     - 0.0492
     - 213.9 s
     - 64.4 s
   * - ff_hot
     - -0.0517, -0.0517, -0.0517
     - 0.0025, -0.0025, 0.0025
     - 0.0541
     - 240.0 s
     - 65.2 s
   * - ss_cold, sample 1
     - -1.6012, 0.0517, -0.1550
     - -1.6593, -0.0295, -0.1625
     - 0.0812
     - 224.8 s
     - 58.8 s
   * - ss_cold, sample 2
     - 0.5682, 0.0517, -0.2583
     - 0.6204, 0.0985, -0.2905
     - 0.0522
     - 219.2 s
     - 57.7 s

The new search takes between 26 % and 30 % of the staircases' CPU time in these runs. The
two trip decks of the ss_cold runs without mismatch, run again in turn twice each on the same
machine, gave the new search 0.303 of the staircases' CPU time at the median (0.297 to
0.310). The same pairing with the deck of commit 03efe61, described below, whose decisions
at ss_cold fell at other inputs, gave 0.262 (0.247 to 0.277). We did not break that
difference down.

The figures differ from the staircases' by up to 0.081 mV, and by more than 0.05 mV in 6 of
the 15 offsets. The staircases print the middle of a 0.103 mV step, which alone leaves them
up to 0.052 mV from the trip point. Without mismatch the trip point lies within 19 uV of zero
at every common mode and corner, where the staircases print 0.0517 mV of either sign, so any
finer search differs from them there by about 0.05 mV. The trip point is also defined only to
a few tens of microvolts by the solver. An earlier copy of the deck, commit 03efe61, which
differed only by a step source that acted after the last decision, printed 0.0025 mV instead
of -0.0295 mV for the middle common mode of sample 1, inside the staircases' step, and left
the other offsets of the two samples as they are above.

To tell the staircases' step from a change of the trip point, we ran the staircase deck
again with a fourth staircase of 25 steps of 4.7 uV after the third (a copy of commit 2f75ba2
with that pass added, ``signoff sim signoff/sar9.toml model`` at tt and ff_hot with
``--samples 0`` and at ss_cold with ``--samples 2``). Where its decisions turned once, it gave
0.0023, -0.0023 and -0.0023 mV at tt, and 0.6128, 0.0869 and -0.2888 mV in sample 2, within
0.012 mV of the new search. In sample 1 at 0.28 V it turned between -4.7 and 0 uV, 0.027 mV
above the new search. Elsewhere its decisions turned more than once and the deck stopped, as
it is built to. At ff_hot they turned at -4.7 uV, back at zero and again at +4.7 uV, within
0.01 mV of the new search. In sample 1 at 0.55 V they turned high at -0.155 mV, low again and
high for good from -0.141 mV, 0.008 to 0.022 mV above the new search. In sample 1 at 2 mV they alternated between -1.620 and -1.573 mV, decided low below
that band and high above it, so there the new search's -1.659 mV lies 0.039 mV below the band
and 0.061 mV below its middle. That comparator's decision at the lowest common mode depends
on its history by about 50 uV, which is 0.01 LSB, and the new search takes every fine decision
after a low one 750 uV below, where the staircase took it after one 4.7 uV below.

With the planted fault comparator_input_length (an input device at L 0.2), the new search
printed -328.937, -298.634 and -292.774 mV at ss_cold, and the model gave an SNDR of 21.3 dB
(``signoff sim signoff/sar9.toml model --corner ss_cold --samples 0`` on a copy of commit
45ae044 with the fault's patch applied and ``make netlists`` run).

Agreement with the transistors
------------------------------

In the clean-clone CI run of commit 607bb32 the dc_codes bench gave the transistors' code for
every one of the eight inputs at tt, ss_cold and ff_hot. Codes alone leave half an LSB of room
at a code centre, so the bench also compares the top-plate differences before decision 9. The
table gives that run beside the CI run of commit 57a43ed, before the power work.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Largest difference before decision 9
     - tt
     - ss_cold
     - ff_hot
   * - six inputs inside the range, 607bb32
     - 0.020 mV
     - 0.021 mV
     - 0.028 mV
   * - code 2 and code 509 inputs, 607bb32
     - 0.017 mV
     - 0.020 mV
     - 0.033 mV
   * - six inputs inside the range, 57a43ed
     - 0.050 mV
     - 0.026 mV
     - 0.106 mV
   * - code 2 and code 509 inputs, 57a43ed
     - 0.260 mV
     - 0.187 mV
     - 0.770 mV

The CI run of commit 0c4c5a1, whose dc_codes deck puts a pd pulse ahead of the eight
conversions, read at most 0.020, 0.013 and 0.042 mV over the eight inputs at tt, ss_cold and
ff_hot, with every code the transistors' own.

In the run of 57a43ed the transistors held less than the model at the code 2 and code 509
centres, 2.03 against 2.29 mV at tt and 1.51 against 2.28 mV at ff_hot for code 509, so they
lost held charge near the ends of the range, which the model does not carry. The model's
residues are the same in both runs (2.2851 mV at tt for code 509), and the transistors now
hold 2.2678 mV there, so the loss left the transistors with the bottom_switch slices. A kick run
with probes at ff_hot found the cause: as sample_d fell, the sliced groups pulled the floating
top plate of the side whose input sat near 1.19 V down to -0.73 V, and its reset switches'
drain junctions drained charge from it (``doc/error_budget.rst``).
