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
     - ``benches/model/comparator_trip.sp``, three overlapping input staircases, 0.1 mV
       resolution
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

Agreement with the transistors
------------------------------

The model_agreement runs at tt, ss_cold and ff_hot (``signoff sim signoff/sar9.toml
model_agreement`` at each corner, design of commit 62394aa) gave the transistors' code for
every one of the eight inputs. Codes alone leave half an LSB of room at a code centre, so we
also set the model's difference of the top plates before decision 9 beside the transistors'
residue in the dc_codes table of the tt run. They agree within 0.05 mV for the six inputs
inside the range. At the code 2 and code 509 centres the transistors hold 2.06 and 2.04 mV,
and the model 2.28 and 2.29 mV, so the transistors lose about 0.24 mV (0.05 LSB) near the
ends of the range, which the model does not carry. The same loss is larger at ff_hot and is
listed as sampling_injection in ``signoff/pending``.
