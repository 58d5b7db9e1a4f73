Design notes
============

Each note records a failure met while building SAR9, with its cause and the fix.

Converter
---------

Last bit lost at mid-scale
   In the first ripple run at tt the clean codes of the inputs at the centres of codes 254
   to 257 came out as 255, 255, 256 and 256, so bit 0 repeated bit 1. A probe of the top
   plates showed a correct residue of -2.2 mV before decision 9, which the comparator
   decided as 1. The solver's default reltol of 1e-3 leaves errors of the size of that
   residue on the StrongARM's integration nodes. The transistor benches now set
   reltol to 1e-4, and the same conversion decides 0 (code 254).

Last-bit common mode is about 2 mV
   The plan expected the top-plate common mode of the last bits to be tens of millivolts.
   Because every group is grounded on exactly one side, the two top plates add up to
   2 vref - (vinp + vinn) - 255/256 vref at decision 9, which is about 5 mV for a 0.6 V
   input common mode. The probe above measured 1.8 mV. The comparator is therefore checked
   at a 2 mV common mode as well as at 20 mV.

Comparator kick turned differential near the ends of the range
   In a conversion of the code 2 centre at tt, the top plates held top_n - top_p = -2.28 mV
   before decision 9, and 20 ns into the comparator's integration the difference had moved
   by +4.76 mV, so the bit was decided as 1. The input pair's gate charge lifts both top
   plates by about 10 mV as the tail turns on. The bottom plates on vref followed that kick
   and the grounded ones hardly did, because every group had the same small switches and the
   vref path was five times weaker than the ground path (4.5 kohm against 0.81 kohm at tt,
   from an operating point of the two paths, and 6.6 against 0.90 kohm at ss_cold). With one
   side's groups nearly all on vref and the other's on ground, the common-mode kick became a
   differential error of 1 LSB. We widened the vref PMOS from W 2 to W 10, which gives
   0.89 kohm at tt and matches the ground switch, and made each group's switches grow with
   the group. The mux's own switches now drive 8 units, and each larger group adds a
   bottom_switch slice for every further 8 units on the mux's enables (15 slices for the MSB
   group), so every group holds its bottom plates with about 0.14 ns. Read from the waveforms
   of scratch runs of the kick deck on the schematic array, the same decision then moved by
   0.09 mV, and decisions 8 and 9 by at most 0.13, 0.11 and 0.21 mV at tt, ss_cold and
   ff_hot. The kick row's own runs on the extracted array are in the README. Earlier decisions
   still show a differential kick of a few millivolts, but it comes from the input pair's own
   imbalance and only shrinks residues of tens of millivolts, so the kick row is taken at
   decisions 8 and 9.

Sampler
-------

Delay measures in the block bench
   A ``.meas`` threshold written as ``{vdd/2}`` inside ``.control`` is not evaluated, and a
   parameter named ``ln`` collides with ngspice's logarithm. The bench takes the supply
   from a measure of the supply node and avoids that name.

Comparator
----------

Solver tolerance
   At the default reltol of 1e-3 a first sizing with a strong tail gave wrong +-1 mV
   decisions, all inverted at 20 mV. reltol of 1e-4 fixed it, and 1e-5 agrees within 1%.

Logic leakage at ff_hot
   Minimum-length pfet_01v8 in the clock buffer and the NOR latch leaked about 20 nA each
   at ff_hot, 88 nA in all, which is 3.1 pJ a decision. The logic PMOS are now
   pfet_01v8_hvt, as in the kit's standard cells.

Self-timed tail cut-off
   Cutting the tail once the latch had decided left the winning latch node at 1.38 V, and
   the NOR gates then drew about 178 nA for the rest of the phase (1.45 pJ a decision at
   20 mV). It was dropped.

Energy per decision over budget
   The plan gives the comparator 5 pJ a conversion, about 0.55 pJ a decision. The block bench
   measures 0.53 pJ at a 0.55 V common mode but 0.95 pJ at 20 mV (tt), since the 30 um^2
   input pair's gate charge is recharged by about vdd - Vcm - abs(Vtp) every cycle. Halving
   the drain area (W 15 L 2 instead of W 30 L 1) saved 0.1 pJ, and the tail size made no
   difference. The power row is still met (253 nW against 400), so the pair was kept at the
   size that the offset budget needs.

Noise bench
   A ``run`` inside ``.control`` made batch ngspice run the transient twice, a 1e9 H hold
   inductor stopped the transient with a time step too small, and a ``save`` list before
   ``noise`` left no noise data. The deck holds only ``set num_threads=1`` in ``.control``,
   uses 1 nH during the transient and alters it to 1e9 H before ``.noise``, and saves
   nothing before the noise run.

SSI cells and T-switch
----------------------

Transmission-gate dead zone at ss_cold
   A standard-threshold 1 um by 1 um transmission gate reached 200 kohm near 0.8 V at
   ss_cold, where the NMOS is off and the PMOS not yet on. The bus gate in ssi_mux4 and the
   T-switch use nfet_01v8_lvt and pfet_01v8_lvt (L 0.35 um) instead. Their off current is
   about 3 pA/um at tt and 100 pA/um at ff_hot for the NMOS, which only loads the driven
   bottom-plate side.

Soft supplies from SSI outputs
   The thesis's design II latch and its 4-1 mux both feed an SSI output (en_k, or the mux
   select B) into another SSI as its soft supply. Both were rebuilt with in-cell inverters
   and a NOR, so that those inputs drive only gates.

Block bench measures
   ``let expect[1] = 1`` does not set a vector element in ngspice, which counted six false
   errors, so the expected values are built with ``compose``. A latch delay taken from a
   196 us run with a 100 ns step read 20 ps instead of 74 ps at ff_hot, so delays come from
   a separate 8 us run with a 1 ns step. The operating point can leave a latch in either
   state, so delay measures start after the first write (``td=2.5u``). Overlap charges of
   a few fC moved by up to 3 fC with the step size until ``trtol=1`` was set.

Sequencer
---------

Random flop flips at transistor level
   With a plain pulse clock of 2 ns edges, ngspice took 0.2 to 0.6 ns steps across the clock
   edges of the gate-level sequencer and flipped flop states at random: lost tokens, flops
   changing on the falling edge, a stuck synchroniser and missing done pulses. Neither the
   integration method (trap or gear), nor reltol down to 1e-5, nor trtol or chgtol, nor the
   kit's extracted cells cured it. A full run with a 5 ns step limit passed but took about
   1040 s of CPU, and the two-flop synchroniser alone was clean with 20 ps steps, so the flips
   are numerical. The gate-level block bench now writes the same clock as a PWL with a corner
   every 200 ps through each edge and for 3 ns after it. The power bench still uses a pulse
   clock. In its CI run sample rose exactly every 100 us, but its other lines were not
   checked, so it stands in ``signoff/pending``.

Buffers on aliased nets
   Yosys kept internal names that aliased other nets, and insbuf put buf_1 cells on the st9
   output and inside the synchroniser. The synchroniser is two separately named flops, and
   internal names are hidden (``yosys rename -hide``) before ``opt_clean -purge``.

Synthesis and netlist scripts
   In ``yosys -c`` a plain ``rename`` calls Tcl's own command, so the script says
   ``yosys rename``. In the netlist converter a lazy ``.*?`` after a greedy quantifier is
   greedy in Tcl, so one cell swallowed the rest of the netlist. Cell bodies are matched with
   ``[^;]*``.

Clock current ringing
   Trapezoidal integration makes source currents ring from point to point, so a rectified
   clock current read 1.3 uW and a half-cycle window read negative. The block bench counts
   the clock's charge only from just after each rising edge starts to 5 ns, where the steps
   are short.

Icarus warnings
   Icarus rejects a constant bit-select of ``state`` inside ``always_latch`` with a "sorry"
   message, so the latch reads the wire ``last_state``. ``$isunknown`` on a concatenation
   reported unknown values where none were shown, so checks use ``^{...} === 1'bx``.
