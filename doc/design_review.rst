Design review of the SAR9 plan
==============================

The plan was read by reviewers who had no part in it and were given only the
specification and the plan. Each finding below is a failing case that they worked
through by hand. We fixed the plan where a finding held, and each row names the bench,
row or test that shows the fix, or says that the part that covers it is not built yet
and is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Top plates reset to ground with the bottom plates on the input hold vref minus the
       input, so a larger vinp gives a lower top_p. Grounding the p-side group on q_k and
       reading dout = q then turns +0.30 V into code 511 or 191 instead of 320.
     - serious
     - Decision 1 when top_n is above top_p. The n-side group grounds on t_k & q_k, the
       p-side group on t_k & qb_k, and dout = q. The comparator takes top_n on INP.
     - Rows function_tt and codes (dc_codes inputs of both signs, alternating), and the
       test ``dc-codes-swapped``, which shows a swapped polarity erring by over 400 LSB.
       Row sequencer_bench converts inputs of both signs and both ends on the model.
   * - A PMOS-input StrongARM resets both outputs low, and a NAND SR latch then drives
       both outputs high, so a 0 bit is stored as 1 whenever the reset beats the closing
       latch.
     - serious
     - A NOR SR latch behind the StrongARM, which holds through the reset, so latch k
       closes on a steady input.
     - Rows function_tt and codes at three corners.
   * - rst_n released near a clock edge leaves zero or two tokens in a plain one-hot ring,
       and a short reset gives a partial sample that done still flags.
     - serious
     - Two-flop reset synchroniser, state 0 loaded from the NOR of states 0 to 8, a full
       sample cycle after release, and done low after a partial conversion. The ring has
       since given way to the thermometer state reviewed below, which keeps these rules.
     - Rows sequencer_bench (every state flop upset in running, parked and sleeping states,
       rst_n pulsed in mid-conversion) and sequencer_reset, and the planted fault
       done_without_phase.
   * - 1.03 MHz over a 100 us conversion is exactly 103 periods, so four conversions of one
       input are copies, and a 0 V input sits on the 255/256 transition.
     - serious
     - Four inputs at the centres of codes 254 to 257, each against its own ripple-free code
       at the same centre supply, with the ripple starting 340 ns into cycle 0.
     - The ripple bench (rows ripple_code and ripple_mean) at three corners.
   * - The ripple runs cost about four times a clean run, so CI cannot close in 30 minutes
       without care.
     - serious
     - Each bench's CPU time is measured and recorded, minutes are set from it, the ripple
       source runs only in the rippled window, and decks save only the nets their figures use.
     - The README's table of bench times and CI's own run time.
   * - A latch node used as the soft supply of the side SSI shares its charge with the mux
       inputs and can flip mid-conversion.
     - minor
     - q and qb leave the latch through static inverters. Every SSI B input is a rail, the
       sample bus or a static CMOS output.
     - Rows function_tt and codes.
   * - The power budget left out the return to sampling through vref and the flops' clock
       energy, which together bring it to about 400 nW.
     - minor
     - The mux selects the bus whenever sample_d is high and t_k clears only at cycle 1,
       so the input source recharges grounded groups. The dout register is clock-gated.
     - Row power, on the gate-level sequencer at transistor level.
   * - The comparator offset budget used the kit's mismatch figure for long devices on a
       small pair.
     - minor
     - Input pair L of at least 0.5 um and about 30 um^2 a device, offset budget 2.5 mV.
     - Row codes_mismatch (five fixed seeds).
   * - sample_b read as a complement selects vref or ground while sampling.
     - minor
     - Renamed sample_d.
     - Rows function_tt and codes.
   * - done and dout change on the same edge, so a consumer latching on done's rising edge
       has no setup time.
     - minor
     - dout is sampled on done's falling edge, 10 us after it was loaded.
     - The dc_codes and ripple measurements read dout at done's falling edge, and row
       sequencer_bench checks dout from 1 us after done rises until after it falls.
   * - A .noise point at mid common mode understates the noise of the last bits, where the
       top-plate common mode is below 20 mV.
     - minor
     - .noise at the lowest common mode and at 0.55 V, the worse reported. The lowest
       common mode of decision 9 turned out to be about 2 mV (see the design notes), so
       the bench takes 2 mV.
     - Row comparator_noise.

Second review
-------------

A second reading of the plan and the specification, again with nothing simulated, gave
three more cases. Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The plan's ripple phase puts edges only on decisions 4 and 9. Decision 4 has at least
       30 LSB of residue and decision 9 moves only bit 0, so neither can fail the limits,
       while an edge on decision 1, where the input pair has its least overdrive, is never
       tried. In use the phase is arbitrary.
     - serious
     - A second ripple bench repeats the four rippled conversions with edges on decision 1
       (ripple starting 437 ns into cycle 0) and on decision 8 (49 ns), each in both
       polarities, and reports the worst window against both limits.
     - Bench ripple_phases, run at tt by ``make ripple-phases``. It takes twenty conversions,
       so it is not part of CI, and it stands in ``signoff/pending`` for that reason. Its one
       run at tt showed no code shift in any window.
   * - If the 1-unit groups never switch, bit 0 repeats bit 1 and half the codes never
       appear, yet inputs at the centres of codes 254 to 257 give 255, 255, 256 and 256,
       all within 1 LSB, so dc_codes and ripple pass. Comparator hysteresis on small
       residues escapes in the same way.
     - serious
     - The ripple bench's four clean conversions must give four successive codes, at every
       corner.
     - Row ripple_successive (the project's own). Its first run at tt caught exactly this
       pattern, from solver error on the last residue (see the design notes).
   * - droop_mv and mean_shift_lsb taken as signed changes pass their one-sided limits
       when negative, for example a mean that falls by 1 LSB or a top_n that leaks up.
     - minor
     - Both are magnitudes of the change.
     - Tests ``ripple-lowered``, ``ripple-raised``, ``droop-either-sign`` and
       ``ripple-worst-either-order``.

Review of the first cut
-----------------------

The landed first cut was read as netlists and waveforms, and its benches were run on a
scratch copy with other inputs. The table keeps each finding in our own words.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The comparator's turn-on kicks both top plates by about 10 mV. Every group had the
       same small bottom-plate switches, and the vref path was five times weaker than the
       ground path, so the bottom plates on vref followed the kick. At the code 30 centre
       a residue of -2.3 mV before decision 9 moved to +2.5 mV and was decided as 1, and
       code centres near both ends converted 1 LSB toward mid-scale.
     - serious
     - The vref PMOS is widened until the two paths match, and each group's switches grew
       with the group through bottom_switch slices. The slices cost about 80 nW, so they were
       later replaced by a comparator tail of L 4, which slows the kick below the bottom
       plates' settling and keeps it common mode (see the design notes, "Power margin").
     - Row kick (the project's own, 0.5 mV at three corners), and rows function_tt,
       codes and codes_mismatch with inputs within 3 codes of each end.
   * - The eight dc_codes inputs spanned codes 30 to 481, where the switch states are least
       unequal, so the kick error never showed at its worst.
     - serious
     - The inputs now include the centres of codes 2 and 509.
     - Rows function_tt, codes and codes_mismatch.
   * - The power bench drove the gate-level sequencer with a plain pulse clock, which flipped
       flops at random in the sequencer's own bench, and its post read only supply currents.
     - serious
     - Every gate-level bench uses one PWL clock with dense corners through each edge, and
       the power post fails unless each of the four codes is within 1 LSB of its ideal code.
     - Row power, and the post tests of the power figure.
   * - dc_codes printed only an integer, so five mismatch samples that all convert exactly
       would print the same values, and signoff refuses such a sampled row.
     - serious
     - dc_codes also prints min_residue_mv, the smallest top-plate residue before decision 9,
       which mismatch moves.
     - Row codes_mismatch, and the post tests of the residue figure.
   * - Measured runs of 12 to 15 CPU minutes against the 8 planned, 15 long runs, and the
       extracted array and the model still to come put CI over 30 minutes.
     - serious
     - The array is extracted once at the start of a run, and the README records each
       bench's measured time and where a whole run's time goes.
     - The README's bench-time table, and CI's own run time.
   * - A reset switch drawn as one short nfet_01v8 leaks too little to fail droop, and a
       comparator pair cut to a tenth of its area cannot fail sndr, so neither planted fault
       would be caught.
     - serious
     - The circuit fault copies the T-switch's lvt device of W 3 into the reset switch. The
       layout fault runs a top-plate strap along a bottom-plate bus. The model's fault types
       one comparator input device with a tenth of its twin's length, since a tenth of the
       width moved the offset only 10 to 14 mV (see the design notes).
     - Faults reset_switch_lvt (row droop), dac_top_over_bottom (row group_weights) and
       comparator_input_length (row sndr).
   * - A sequencer bench that checks dout from done's rising edge, the edge that loads it,
       fails every conversion or depends on event order.
     - minor
     - dout is checked from 1 us after done rises until after it falls.
     - Row sequencer_bench.
   * - An SNDR test against 55.4 dB with a tight window fails on the scatter of one record.
     - minor
     - The FFT's SNDR is compared with the same record's time-domain signal-to-error ratio.
     - The tests sndr-ideal and sndr-half-amplitude in ``tests/spectrum.test``.
   * - With one side all on vref and the other all on ground, the top plates sit near 2 mV,
       so a kick bench at a 0.6 V input common mode needs an input below ground.
     - minor
     - The kick bench converts the code 2 and 509 centres from a 0.6 V input common mode,
       so the switch states and common modes of decisions 8 and 9 are the real ones, and it
       prints the common mode beside the kick.
     - Row kick.
   * - When sample_d rises, each bottom plate steps from vref or ground to the input while the
       stacked reset switches hold the top plates, and the top plates dip below ground for
       about 100 ns (top_n to -0.86 V at ss_cold after a code 2 conversion), which
       forward-biases the reset switches' drain junctions.
     - minor
     - Not fixed yet. Wider reset stacks and clock-gated strong stacks were tried (see the
       design notes), and each moved the residues of the last decisions.
     - The kick bench prints the lowest top_n as its second conversion starts sampling. The
       case is listed in ``signoff/pending``.

Review of the built converter
-----------------------------

The converter with its model, logic and drawn array was read again, with trials on scratch
copies of the landed netlists. This table holds the findings that have been acted on so far.
The others stay with the blocks that they concern.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The clean-clone CI run took 75 minutes against its 30-minute aim. The model_agreement
       bench simulated the dc_codes deck a second time at each corner, the model's trip search
       spent about 5 of each model run's 7 minutes on nine staircase transients, and the
       planted comparator fault ran the five model samples again, one after another.
     - serious
     - The agreement now comes from the dc_codes run itself, which runs the model's block
       decks and the model after the transistors at each corner without mismatch. The trip
       search takes 20 decisions in one transient at each common mode, the planted faults run
       on benches of a few minutes, and the time points of the conversion benches were
       profiled for levers that move no residue (see the design notes).
     - Row model_agreement (dc_codes.max_diff_lsb), the README's bench-time table from two
       clean-clone CI runs, which took 29.4 and 33.7 minutes, and the pending row ci_time.

   * - The power row read 382 nW against 400, a margin of 4.5 %. A copy without the
       bottom_switch slices read 295 nW with a kick of 0.59 mV at ff_hot against the 0.5 mV
       kick row, and the reference drew 133 nW against the plan's 37 nW for monotonic
       switching.
     - serious
     - A breakdown by block found 85 nW of the reference's 133 nW flowing as sample_d fell,
       through the sliced groups' vref and ground switches at once. The slices are gone, each
       mux drives its whole group, and a comparator tail of L 4 slows the kick below the
       bottom plates' settling. The vref PMOS sits in an n-well on vref, and GROUND_ON takes
       its soft supply from a NOR of REF_ON and BB (see the design notes, "Where the power
       goes" and "Power margin").
     - Rows power and kick, the new row kick_high_supply, ``make power-breakdown`` and the
       datasheet's Power section.
   * - With the clock stopped, the routed sequencer drew 76.4 nA at ss_cold against 1.38 nA
       at tt.
     - serious
     - Two hold-repair buffers (dlygate4sd3_1) drew 37.7 nA each. The kit's ss model gives
       that cell's long pfet_01v8_hvt (W 0.42, L 0.5) a threshold near zero, at any
       temperature. The flow no longer uses the cell, and the sequencer draws about 1 nA at
       ss_cold (see the design notes, "Cold static current of the sequencer").
     - ``make static-power`` at ss_cold, and the flow bench's hold slack.
   * - The IP drew 128 nA from the supply at ff_hot with the clock stopped, and the
       datasheet gave power at tt only.
     - minor
     - The leakers were named with their devices, nearly all minimum-length pfet_01v8 held
       off. Every PMOS of ssi and ssi_latch and the sampler's sample_d driver became
       pfet_01v8_hvt of the same size (see the design notes, "Static current").
     - ``make static-power`` and ``make power-corners`` at the three corners, reported in the
       datasheet's Power section.
   * - The kick bench still read the lowest top plate at -0.86 V at tt and -0.82 V at ff_hot
       as sampling started, and the 0.17 LSB loss of held charge at ff_hot near the ends of the
       range had a mechanism that no run had tested.
     - minor
     - The sampler gained a strong reset device beside each weak stack, on from the rise of
       sample to the fall of the clock in cycle 0, so that it is off half a cycle before the
       edge that ends sampling (design notes, "Strong reset in the sample cycle"). One kick run
       with probes at ff_hot on the last design with the slices found the loss: as sample_d
       fell, the floating top plate of the side whose input sat near 1.19 V dipped to -0.73 V
       and its drain junctions drained it, while the present design's plates stay within
       21 mV of ground there (error budget, "Residues without mismatch").
     - Row lowest_top (kick bench, both plates, start and end of sampling, three corners),
       which read -100.6, -77.8 and -116.0 mV in the CI runs of 7a1221b and 5c8a049, the
       sampler's own row off_leakage, and the droop row.
   * - Mismatch sample 4 at ss_cold missed the DNL stretch row at 0.694 LSB, since its
       comparator offset moved 2.7 mV between the common modes of the first and last
       decisions.
     - minor
     - The stretch row has been met since the slower comparator tail. For the drawn
       comparator, a wider pair and larger integration-node reset switches were tried on the
       trip bench over 20 seeds at tt. The best cut the offset's sigma at the 2 mV common mode
       from 2.21 to 1.69 mV but its change over common mode only from 1.03 to 0.97 mV rms,
       and it was not read against the kick, noise and power rows, so the sizes stay (design
       notes, "Comparator"). The pair is drawn as a cross-quad with dummies, and the extracted
       comparator's systematic offset is 0.018 mV.
     - Rows dnl_stretch and codes_mismatch, and the comparator's own row systematic_offset.

Review of the power-down plan and the next drawn blocks
-------------------------------------------------------

One fresh reviewer read the specification and the plan's Power-down section before the mode
was built, and worked through its cases by hand. The rows below say how the built mode and
the drawn T-switch meet each finding.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - pd raised as done rises, the usual duty-cycling move, took effect with the ring in
       state 2 when the clock gate was driven by pd alone. The core's inverted clock stayed
       high, the comparator kept evaluating, the top plates floated on a sample that aged
       through the sleep, and done rose three cycles early at wake.
     - serious
     - The synchronised pd sends the ring to state 0 at the next edge and abandons the
       conversion without done. The gate's enable falls only once the ring sits alone in
       state 0 with done low, so the core's clock stops low and the top plates sit on ground.
       The reset synchroniser stays on the free-running clock.
     - Row sequencer_bench, which drives pd in every state of the ring, on the edge where
       done rises and with rst_n, and checks every output and core_clk on every half cycle.
       Row sequencer_reset with pd low and high. The power bench's post checks the parked
       state through its sleep.
   * - Sleep came to about 17 nW against a 10 nW budget, and one conversion a millisecond to
       about 54 nW against 50 nW, once the synchroniser flops and the gate cell were counted.
     - serious
     - The rows of our own are set from that sum, at most 20 nW for sleep_power and 60 nW
       for duty_power at tt. The flow's clock tree is built on the gated clock alone, since
       the stock tree put 17 buffers on the free-running clock that drew 43 nW in sleep
       (design notes, "Power-down logic" and "Power-down power").
     - Rows sleep_power, sleep_power_corners (printed at ss_cold and ff_hot) and duty_power,
       and the planted fault core_clock_ungated, which the sleep_power row catches.
   * - A literal run of one conversion a millisecond on the routed sequencer would alone
       outlast CI's aim.
     - serious
     - The power bench's own run gains a few cycles of sleep after its window, and the
       duty_power figure is computed from its energy per conversion, the three cycles that
       park the ring and its sleep power. The literal run is ``make duty-power``, which took
       about 18 minutes, and the wake conversion is taken from a pd pulse ahead of the
       first conversion of dc_codes.
     - Row duty_power, ``make duty-power`` (result in the README) and the tests of the
       computation in ``tests/power_down.test``.
   * - The synchroniser takes pd's fall at the next rising edge or one later, so an exact
       wake count fails at one corner or another.
     - minor
     - The count starts at the first rising edge after pd falls and is N = 11 or N + 1 = 12,
       as the datasheet states. The benches put pd's edges in the middle of a clock phase.
     - Rows wake_cycles and wake_code from dc_codes at every corner, and the sequencer
       bench's count over its wakes.
   * - An off-state feedthrough row for the T-switch could not fail, or could not pass, and
       tested nothing that the converter uses, since no mux reads the bus in the hold.
     - serious
     - The T-switch's row is its on-resistance at the input level where it peaks, at ss_cold,
       at most 3.5 kohm. The switch as first sized read 7.91 kohm there, so its gates were
       widened to NMOS W 6 and PMOS W 15 (design notes, "SSI cells and T-switch").
     - The T-switch configuration's row on_resistance, 2.89 kohm at 0.86 V on the extracted
       switch, and the code and ripple rows on it.

Review of the CI-time work
--------------------------

The merged dc_codes bench, the new trip search and the solver settings were read, and a clean
clone ran ``.ci/run`` with the lock beside it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A clone in a folder named NewUser/SAR9 ran ``make dc``, and the dc_codes bench
       stopped with "0 conversions completed, expected 8". Its deck writer put the sequencer
       image's absolute path into d_cosim's sim_args, ngspice lowercased it, and vvp could not
       open the image, so the ring never started.
     - serious
     - The deck writer copies each image named in sim_args into the run folder as
       ``cosim0`` and names it there by a relative path, as signoff does for the plain decks.
     - The test ``image-capital-path`` in ``tests/deck_writer.test`` writes the dc_codes deck
       from a copy of the project under NewUser/SAR9 and fails on the old writer. ``make dc``
       was run from a clone under such a folder (see the README).
   * - The pending row ci_time said that starting the ripple and power runs first would bring
       the row phase to about 23 minutes. The twelve runs of 13 to 16 minutes (eight dc_codes,
       three ripple, one power) need two waves on 8 cores in any order, and a clean clone
       with the lock took 33.4 minutes.
     - minor
     - The row now gives the floor of about 30 minutes and its cause, and no longer says that
       the order of ``signoff/sar9.toml`` sets the start order or could save time. Only fewer
       or cheaper long runs can bring CI under its aim.
     - The pending row ci_time and the README's bench-time table.
   * - With xtrtol 7 the ripple deck at ss_cold read code 3 for 255, because bits 7 to 2
       let go together 25 ns into decision 8, at a node that was not found. It may be an
       integration error, or a glitch on a shared line that a chip could also see.
     - question
     - The static power bench at ff_hot, with trtol 10, flipped three closed latches in the
       one time step in which the decision line rose by 0.58 V, at the latches' storage node
       QI with their enables at 0 V. With the default trtol the same deck held them and took
       no longer, so the static and sleep decks keep the default (design notes, "Register
       bits lost to the truncation tolerance"). The hold margin against a glitch on the
       enable and decision lines at ss_cold is to be shown when the SSI cells are drawn.
     - ``make static-power`` at the three corners. The margin is not shown yet.

Review of the kick remedy
-------------------------

One fresh reviewer read the specification, the plan and the change that removed the
bottom_switch slices and slowed the comparator's tail, and worked cases with decks of its own
on the kit.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The vref PMOS sat in an n-well on vdd, so at a high supply its threshold rose while the
       ground NMOS grew stronger. At ss, -20 C and 1.98 V the vref path was 4.7 times the
       ground path, and the reviewer estimated about 1 mV of kick there. The kick deck read
       0.709 mV at that crossing.
     - serious
     - The vref PMOS's n-well is on vref, and the tail has L 4. The kick deck then read
       0.164 mV there, and at most 0.275 mV over the three corners and the crossings tried.
     - Row kick_high_supply (ss_cold at 1.98 V), row kick, and the kick runs at the
       crossings in the design notes, "Power margin".
   * - GROUND_ON took REF_OFF as its soft supply, so it rose for a moment each time sampling
       ended and passed charge from vref to ground in every mux.
     - minor
     - GROUND_ON takes its soft supply from a NOR of REF_ON and BB, which is low whenever B
       is. The saving measured about 2 nW at tt, since each REF_OFF now drives one PMOS.
     - Row power and the design notes, "Power margin".
   * - At ss_cold and a 0.55 V common mode the tail PMOS has tens of millivolts across it,
       so the tail current quoted for the integration point does not hold there.
     - question
     - The comparator_noise bench takes its estimate at both common modes at every corner, and
       the trip search and the model bench read the offset at both. The comparator block
       bench at ss_cold (design files of commit 0b593d9) decides 1 mV in 241 ns at 0.55 V
       and 99 ns at 20 mV, well inside the 5 us half cycle.
     - Row comparator_noise and the model rows.
   * - The plan's Layout section still names bottom_switch among the cells to draw.
     - minor
     - The cell is gone from the project. The plan's Layout section is to drop it.
     - None in the project.

Review of the strong top-plate reset
------------------------------------

One fresh reviewer read the specification, the plan and a description of the sampler's strong
reset as a change to the plan, and worked its cases by hand and with small decks of its own on
the kit.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - rst_n asserted in the clock's low phase sends the ring to its sampling state, so sample
       rises with the clock low. The latch that arms the strong reset then clears as soon as
       sample_d rises, a few gate delays into the bottom plates' step, and the plate falls to
       about -0.65 to -0.82 V as before the change, once for each such reset.
     - minor
     - Not built. The reviewer's fix clears the arm on the clock's falling edge with a flop
       in place of the level-sensitive latch. A reset in mid-conversion is rare in use, and
       each one drives the junctions as every conversion did before the change.
     - None. No bench asserts rst_n in the low phase and reads the top plates.
   * - An input that steps while sample_d is high and the strong reset is off, in the second
       half of cycle 0, in sleep or with the clock stopped low, meets only the weak stacks,
       and a full-scale step takes the plate to about -0.65 to -0.78 V at ff_hot.
     - question
     - The datasheet states that the figures hold for inputs that move no faster than a
       full-scale 5 kHz sine through the 1 kohm source, and what a step during sleep does to
       the top plates.
     - The datasheet's Power-down section.
   * - The strong devices, the arm latch and the wider T-switch add about 3 to 4 nW at tt that
       no budget line carries.
     - minor
     - The power row was read again on the drawn blocks. Most of the rise came from the drawn
       comparator's wiring, not from the sampler (design notes, "Converter rows on the drawn
       cell" under Comparator, and "Converter rows on the extracted sampler").
     - Rows power and duty_power.
   * - The limit of -180 mV on lowest_top compared a forward current of a 14 ns dip, while
       the reset is on, with the hold leakage of a floating plate over 90 us. A limit set on
       the charge pushed into the substrate would sit near -0.4 V, and the figure rests on
       the bench's 1 kohm source.
     - question
     - The limit stays at -180 mV as a margin, and its comment now says so. The figure
       covers both plates at the start and the end of sampling, for the code 2 to 509
       reversal and back, and the datasheet names the 1 kohm source as its condition.
     - Row lowest_top.

Review of the thermometer sequencer
-----------------------------------

With every kit cell simulated from its layout, the power row read 456 nW, and the sequencer
was rebuilt around a thermometer state with a leaner clock. One fresh reviewer read the
specification, the plan and a description of that change, and worked its cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The power row read 340 nW on pre-layout kit cells and 456 nW on laid-out cells with
       routed wires.
     - serious
     - Laid-out kit cells, SPEF wires, and 12 flops on the gated clock in place of 21.
     - Row power.
   * - A parked state differs from the next bit cycle in the sample flop alone, and the
       phase cannot tell them apart. A sample upset in sleep after a park from cycle 8 gives
       cycle 9, so done rises with pd high and dout loads a stale code. The same upset in the
       one cycle that a pd pulse parks the state resumes the abandoned conversion on a new
       sample.
     - serious
     - A second sample flop, kept as its complement so that synthesis keeps it. A
       disagreement spoils the phase taken at the next edge and blocks done and the dout
       clock for that edge, about 5 nW at tt.
     - Row sequencer_bench, which upsets each of the eleven state flops early in cycles 0, 1, 4
       and 9, in sleep after a park from every cycle, and in the one cycle parked by a pd
       pulse in every cycle. Removing the copy fails 147 of its checks.
   * - An upset that raises sample late in a bit cycle samples for only a fraction of a
       cycle, and one that drops it in the low phase of the first sample cycle after reset
       fires the comparator on the sampling plates. Both conversions then end with done.
     - minor
     - The sample copy of the row above leaves the phase wrong for both.
     - Row sequencer_bench, with sample raised 400 ns before the edge in every bit cycle and
       either sample flop dropped after a reset.
   * - The change's power arithmetic left out the hold buffers, the reset gate and the
       glitches, and put the row near 380 nW rather than 365 nW.
     - minor
     - None needed. The power bench reads the row itself.
     - Row power at 372.19 nW on the design with the fixes in this table.
   * - The core-clock rule of 0.5 ns rested on a lag measured with the clock tree in place.
       With the gate driving all twelve sinks the port edge slows to about 1 ns, and the
       lag grows to 0.46 ns at ss_cold.
     - minor
     - One kit clock buffer in the RTL carries the sequencer's own sinks, so the port edge is
       0.26 ns and the lag 0.27 ns at ss_cold. The rule stays at 0.5 ns.
     - The clock_lag bench at the three corners, cited in the constraints.
   * - st_9 can glitch at the edge that ends cycle 0, as st[8:2] can.
     - minor
     - None needed, since the core clock is high then. The RTL's comment names st[9:2].
     - The flow's hold check on every st line.
