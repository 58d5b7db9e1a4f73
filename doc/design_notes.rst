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
   before decision 9, and during the comparator's integration the difference moved by up
   to +4.76 mV, enough to decide the bit as 1. The input pair's gate charge lifts both top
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

Overlap charge in the sliced groups
   With 15 bottom_switch slices on its enables, the mux of the 128-unit group passed 2.8 pC
   from vref to ground at tt as the group went from ground to vref, against 14 fC when one
   mux drove the whole group, and up to 0.30 pC from vref into the bus when sampling
   started. The minimum-size REF_OFF inverter now drives the gates of 16 vref PMOS of W 10,
   so REF_OFF fell 1.1 ns and GROUND_ON, whose soft supply it is, 1.7 ns after REF_ON rose.
   A group goes from ground to vref only when a reset clears t_k in mid-conversion, and
   the steps of a conversion cost at most 0.30 pC from the reference. An inverter of W 4 and
   W 2 cut the 2.8 pC to 0.8 pC but raised the group's supply leakage at ff_hot from 6.0 nA
   to 81 nA, so the cell was kept (ssi_mux4 block bench at tt, ss_cold and ff_hot).

Power rose with the sliced switches
   One power run at tt before the switches were resized gave 252.47 nW, and one after gave
   365.25 nW, which leaves 35 nW to the 400 nW limit. The slices add about 660 um of vref
   PMOS and 100 um of NMOS gate, about 1.3 pF, and the mux enables charge and discharge it
   about once a conversion, which is about 4.4 pJ or 44 nW. The rest of the rise was not
   broken down. It is likely to come from the minimum-size REF_OFF inverters driving the
   slices' gates with slow edges, and from the overlap charge described above. A narrower
   vref PMOS in the muxes of the groups of four units and fewer would save about a tenth of
   the added gate.

Where the power goes
   ``make power-breakdown`` runs the power deck on copies of the upper levels in which every
   block draws from vdd, and every mux and slice from vref, through its own 0 V source, and its
   post fails unless the parts add up to the rails' power within 5 %. Its run at tt on the
   design of commit 5754dda (bench of commit 19f902e, run folder ``power_breakdown``) read
   381.23 nW from the rails, against 381.95 nW in the README's power row for the same design.
   The added sources change the solver's time steps, which is the likely cause of the
   difference. The parts add up to the same 381.23 nW.

   =================================  ========  ===========
   Group                              Plan      Measured
   =================================  ========  ===========
   reference (DAC switching)          37 nW     133.18 nW
   routed sequencer                   150 nW    89.98 nW
   comparator                         50 nW     66.20 nW
   the core's kit buffers                       44.90 nW
   muxes and slices                   40 nW     28.34 nW
   switch-control SSIs                          0.61 nW
   register                                     8.41 nW
   sampler and T-switches             20 nW     8.79 and 0.82 nW
   =================================  ========  ===========

   The reference's charge was split by event and by group in a scratch copy of the same
   deck that also passed each block's ground through its own source and saved the enables
   of groups 1, 2 and 4, the bottom plates, the buses and the top plates (scratch run
   ``analysis_tt``, tt, design of commit 5754dda). It read the same 133.18 nW, 11.10 pC a
   conversion. Each event runs from 5 ns before its clock edge to 5 ns before the next. The
   event boundaries are taken at the solver's own time points, because in the holds the
   currents alternate by about 25 uA from one 1 us step to the next, and only the
   trapezoidal sum over whole steps gives the charge.

   ============================  =========================  ==========  ==========
   Event, each conversion        Ideal, extracted array     Measured    Power
   ============================  =========================  ==========  ==========
   sample_d falls, bus to vref   0.12 pC                    7.07 pC     84.85 nW
   eight steps, vref to ground   4.49 pC                    5.18 pC     62.11 nW
   nine decisions                0                          -1.28 pC    -15.40 nW
   sample_d rises, back to bus   0.01 pC                    0.13 pC     1.60 nW
   rest of the sampling phase    0                          0.00 pC     0.00 nW
   ============================  =========================  ==========  ==========

   The ideal column solves the charge on the 512 units of 20.28 fF and the extracted
   capacitances, with the estimated wire loads, for the bottom-plate states read at the end of
   each event. The units alone need 2.82 pC a conversion (33.9 nW) for these four codes, near
   the plan's 37 nW. The extracted wiring raises that to 4.51 pC (54.1 nW), 1.39 pC of it
   through the 1.48 pF of coupling between bottom plates of the same side (225 fF between bn1
   and bn2), and the wire loads add 0.11 pC (55.5 nW). The comparator's turn-on lifts the top
   plates at each decision, and the groups on vref give back about 0.15 pC each time. The steps
   draw about 0.7 pC of it back, so steps and decisions together draw 3.89 pC against the ideal
   4.49 pC.

   Nearly all of the excess is drawn as sampling ends. When sample_d falls, the top plates have
   floated for 47 ns and the bottom plates only have to follow vref, which costs 0.12 pC. In
   the mux, GROUND_ON is REF_OFF passed by a transmission gate on sample_d, and REF_OFF is
   still high then. In the 128-unit group REF_ON rose 0.65 to 0.74 ns after sample_d crossed
   mid-rail, REF_OFF fell past mid-rail 1.5 ns after it, and GROUND_ON rose to 1.22 to 1.34 V
   at 1.2 ns and fell below 0.3 V only at 2.3 ns. For that time the vref switches and the
   ground NMOS of all 16 switch sets conduct together, with up to 2.0 mA from vref into the
   group and 2.7 mA out of it to ground. The group drew 2.31 and 2.37 pC from vref at this edge
   on the two sides and passed 2.31 and 2.34 pC to ground. The slices load REF_OFF's minimum-
   size inverter, so the glitch lasts only 0.7 ns in the 16-unit group (one slice, 0.10 pC a
   side), and the charge falls with the number of slices. The eight sliced groups together drew
   6.63 pC and passed 6.54 pC to ground, 79 nW of the reference's 133 nW. The T-switches are
   still on then, but the input sources took only 0.006 pC in this event, so no reference
   charge reaches the bus.

   ======  ======  ==============  ========  =========  ===============  =========
   Group   Units   sample_d falls  Steps     Decisions  Back to the bus  All
   ======  ======  ==============  ========  =========  ===============  =========
   1       128     4.678 pC        1.089 pC  -0.593 pC  0.089 pC         5.263 pC
   2       64      1.283 pC        1.574 pC  -0.313 pC  0.022 pC         2.567 pC
   3       32      0.468 pC        1.083 pC  -0.173 pC  0.010 pC         1.389 pC
   4       16      0.201 pC        0.693 pC  -0.094 pC  0.003 pC         0.803 pC
   5       8       0.104 pC        0.329 pC  -0.052 pC  0.002 pC         0.383 pC
   6 to 8  4 to 1  0.253 pC        0.340 pC  -0.051 pC  0.004 pC         0.546 pC
   fixed   1       0.083 pC        0.069 pC  -0.008 pC  0.003 pC         0.147 pC
   all             7.071 pC        5.177 pC  -1.283 pC  0.133 pC         11.099 pC
   ======  ======  ==============  ========  =========  ===============  =========

   The figures are both sides together, a conversion, from ``analysis_tt``. The steps do not
   race. When sel rose for group 1, REF_ON fell within 0.2 ns, REF_OFF passed 0.9 V at 2.55 ns
   and GROUND_ON at 3.0 ns, by when the vref PMOS is nearly off, and the group's own vref
   current gave back 0.06 pC. As sample_d rises, REF_ON falls at 0.3 ns but REF_OFF passes mid-
   rail only at 2.5 ns, while the bus switches turn on, and 0.13 pC of reference reaches the
   input sources (1.6 nW). The note "Overlap charge in the sliced groups" found the same race
   from ground to vref after a reset. The race from the bus to vref happens in every conversion
   and in every group. Without it the reference would draw about 55 nW, what the extracted
   array needs.

Power judged on the kit's pre-layout cells
   The power bench took every sky130_fd_sc_hd cell from the kit's pre-layout netlists, which
   carry no junction areas and none of the cell's own wiring, and the routed sequencer's nets
   had no wire load. It read 340.03 nW at tt in the CI run of commit 5c8a049. With each kit
   cell taken from its layout extracted by Magic and the routed wires from the flow's SPEF,
   277.9 fF in all, the same design read 456.21 nW, and a breakdown put 215.04 nW on the
   sequencer and 50.03 nW on the core's kit buffers (scratch runs power_extracted_tt and
   bd1_run). A dfrtp_1 with its layout draws about 45 fJ from the supply in a clock cycle with
   its data still, where the pre-layout netlist draws 19 fJ, so the 21 flops on the gated
   clock cost about 110 nW. The sequencer now keeps its state in 12 flops on the gated clock,
   clocks its reset synchroniser only around a reset and drives the gated clock without a
   tree (Sequencer, "Thermometer state"). The power row then read 372.19 nW and the sleep
   bench 19.10 nW at tt (scratch runs power_v3_tt and sleep_v3_tt).

Conversion run time
   A dc_codes run at tt took 732 s of CPU for 42,638 accepted and 13,040 rejected time
   points and 191,037 iterations, about 5,300 accepted points a conversion, and loading the
   matrix took 512 s of it. These figures come from ngspice's ``rusage`` in a copy of the
   deck. Each accepted point of the time vector before ``linearize`` is counted below in the
   window after the last clock edge. The sequencer's outputs pass mid-rail 4.2 to 4.5 ns after
   the clock starts to rise, and decisions of about 2 mV regenerate about 24 ns after it
   starts to fall.

   ===========================  ===================================================  ======
   Window after the clock edge  What switches                                        Points
   ===========================  ===================================================  ======
   rise, 0 to 3 ns              clock buffer, comparator reset, latch enables        8,000
   rise, 3 to 8 ns              sequencer outputs through the bridges, kit buffers,  7,561
                                bottom-plate switches
   rise, 8 ns to 5 us           DAC settling, then the hold                          8,949
   fall, 0 to 3 ns              comparator clock, start of integration               6,300
   fall, 3 to 40 ns             regeneration, bit latch, bits into the bridges       6,726
   fall, 40 ns to 5 us          the hold                                             5,102
   ===========================  ===================================================  ======

   In the holds the step sat at the 100 ns cap that ``tran 100n`` sets (7,654 steps, 18 %).
   Near the edges it is bounded by the truncation error, and tightly so, because ngspice
   cuts trtol from 7 to 1 for the whole circuit once an XSPICE device is present ("Reducing
   trtol to 1 for xspice 'A' devices" in the log). ``set xtrtol=7`` sets it back.

   We screened the levers on the kick deck at tt and took the promising ones to the full
   decks. A lever was to be kept only if, against our baseline runs at tt, ss_cold and
   ff_hot, no residue before decision 9 moved by more than 0.05 mV, no code of dc_codes or
   ripple moved, and no held difference, common mode or kick printed by the kick deck moved
   by more than 0.05 mV. Each cell below gives the CPU time against the baseline and the
   largest of those changes, or the codes that moved. All runs are at seed 1 on the decks of
   commit f20e68a with the lever applied, in scratch run folders named b_BENCH_CORNER for the
   baselines and s_BENCH_CORNER_LEVERS for the trials (for example
   s_kick_tt_xtrtol7_tmax1u_chgtol1e-13). Other runs shared the machine, and two runs of
   the same kick deck at tt took 106 s and 78 s, so a few tens of percent of CPU time can be
   load.

   =================================  ========  ===================  ===================  ===================
   Lever                              Bench     tt                   ss_cold              ff_hot
   =================================  ========  ===================  ===================  ===================
   baseline                           dc_codes  732 s                773 s                740 s
   baseline                           ripple    895 s                990 s                982 s
   baseline                           kick      171 s                177 s                202 s
   xtrtol 7, tmax 1 us                dc_codes  -50 %, 0.016 mV      -51 %, 0.009 mV      -49 %, 0.023 mV
   xtrtol 7, tmax 1 us                ripple    -31 %, 256 read 258  -31 %, 255 read      -34 %, 256 read 288
                                                                     223, 256 read 288
   xtrtol 7, tmax 1 us                kick      -38 %, 0.014 mV      -26 %, 0.013 mV      -52 %, 0.098 mV
   xtrtol 7                           ripple    -27 %, none          -43 %, 255 read 3
   xtrtol 7                           kick      -34 %, 0.036 mV                           -42 %, 0.061 mV
   xtrtol 3                           kick      -12 %, 0.006 mV
   tmax 1 us                          dc_codes  +18 %, 0.012 mV      +14 %, 0.013 mV      -8 %, 0.012 mV
   tmax 1 us                          ripple    -6 %, none           -11 %, none          +14 %, none
   tmax 1 us                          kick      -8 %, 0.024 mV       +5 %, 0.019 mV       -17 %, 0.020 mV
   gear, maxord 2                     kick      +39 %, 0.018 mV
   xtrtol 7, tmax 1 us, chgtol 1e-13  kick      -65 %, decision 8
                                                of code 509 flipped
   xtrtol 7, tmax 1 us, bridges 2 ns  kick      -41 %, 0.016 mV
   =================================  ========  ===================  ===================  ===================

   The default trtol cuts the work of every deck by a third or more, but it is not safe in
   these decks. With it, clean mid-scale conversions of the ripple deck came out between 2
   and 252 codes wrong, in the first half where the supply is still clean, while the same
   inputs converted correctly under ripple. A copy of the ss_cold run that saved the top plates and the
   comparator (``s_ripple_ss_cold_xtrtol7_probe``) shows decisions 1 to 8 of the code 255
   input taken correctly. 25 ns after the clock fell for decision 8, as the comparator
   resolved, the top-plate difference jumped from 12 mV to 1.08 V, so the register had
   dropped bits 7 to 2 at once, and the code read 3. We did not find the node that let go.
   The default trtol also moved the latch split of the kick deck by up to 2 ns, and with it
   the kick of decision 9 of code 509 at ff_hot, whose window ends at that split. The
   residues of dc_codes moved by no more than 0.023 mV, so its eight inputs alone would not
   have shown the hazard. A looser chgtol flipped a decision, gear took more steps than the
   trapezoidal rule, and 2 ns bridge edges saved no steps. xtrtol 3 saved 12 % at tt on the
   kick deck but was not taken to the full decks.

   We kept only the 1 us step limit, as ``tran 100n ... 0 1u`` in dc_codes, ripple,
   ripple_phases and kick. The 100 ns step still sets the ``linearize`` grid. The limit saves
   most of the steps in the holds, 3 to 8 % of the iterations (dc_codes at tt 178,425
   against 191,037), and that is within the scatter of single CPU times on the shared
   machine. Run in turn with the baseline on the kick deck at tt (``farm-bench``, two pairs,
   folder ``fb``), it took 161 s of CPU against 175 s, a ratio of 0.92 (0.91 to 0.93 over the
   pairs). The top plates in decisions 7 to 9 of the code 2 conversion at tt lie on the
   baseline's, with the held difference within 0.01 mV and the comparator's kick-back on the
   top plates at the same time to within 0.1 ns. ripple_phases was not run. KLU was not tried
   again. The clock's and the inputs' corners were left as they are, since they are the
   stimulus, and abstol and vntol were not tried. The decks already save only the vectors
   that their posts and measures read.

Power margin
   The power row read 381.95 nW at tt with the bottom_switch slices, 4.5 % under the
   specification's 400 nW. The slices were the remedy for the comparator's kick above, and
   the plan's Budgets section puts their cost at 87 nW. They added about 1 pF of switch gate,
   which the minimum-size enable inverters charged with slow edges, so the vref and ground
   paths of a sliced group overlapped. We removed the slices and slowed the comparator
   instead. Its tail PMOS went from L 1 to L 3, which cuts the tail current at the
   integration point (integration nodes held at 0.5 V) from 9.2 to 3.4 uA at tt, from 4.8 to
   1.9 uA at ss_cold and from 14.8 to 5.4 uA at ff_hot. The kick still lifts both top plates
   by about 10 mV, but over the tens of nanoseconds of the integration, while the 128-unit
   group's bottom plate settles through its mux's own switches with about 2 ns. The bottom
   plates on vref and on ground therefore move alike, and the kick stays common mode. Each
   mux now drives its whole group, and the mux's enable outputs, which fed only the slices,
   were removed with the bottom_switch cell.

   Each trial ran on a scratch copy of commit 5754dda with the change applied, the kick deck
   at tt, ss_cold and ff_hot and the power deck at tt. The scratch run folders are named
   TRIAL/runs/BENCH_CORNER, for example ns_t3/runs/kick_ff_hot. The first row is the CI run
   of commit 57a43ed that the Results table of the README gives.

   ==========================  ======  ===================  ===========  ===========  ===========
   Trial                       Folder  Power at tt          Kick at tt   Kick at      Kick at
                                                                         ss_cold      ff_hot
   ==========================  ======  ===================  ===========  ===========  ===========
   slices, tail L 1 (before)           381.95 nW            0.120 mV     0.109 mV     0.173 mV
   no slices, tail L 1         ns      300.51 nW, code 7                              0.586 mV
                                       for 160
   no slices, tail L 2         ns_t2                                                  0.341 mV
   no slices, tail L 3 (kept)  ns_t3   298.53 nW            0.131 mV     0.150 mV     0.248 mV
   no slices, tail L 4         ns_t4   306.71 nW            0.121 mV     0.133 mV     0.196 mV
   ==========================  ======  ===================  ===========  ===========  ===========

   Of the 298.53 nW, 62.25 nW come from the reference and 236.28 nW from the supply, read
   from the power deck's table over the same four conversions. With the slices, the reference
   gave 133.2 nW (plan, Budgets). The tail of L 4 held the kick lower but drew 8 nW more from
   the supply. We did not break that down, and the slower integration, which leaves the
   output latch and the decision line between the rails for longer, is the likely cause. We
   kept L 3, which keeps the power under 300 nW and leaves 0.25 mV to the kick row. The copy
   with the L 1 tail and no slices converted the third input as 7 in place of 160, a loss of
   several register bits at once like the one that the note on conversion run time records
   under a loosened truncation tolerance. The power deck runs at trtol 10. With trtol 7
   (folder ns_tr7) the same copy converted all four inputs right and read 295.66 nW, which
   points to the deck's tolerance rather than the circuit. The kept copy read 297.85 nW with
   trtol 7 (folder ns_t3_tr7), with its four codes right.

   The kept change, commit 216438d, gave the same power and kick figures in its own runs
   (folders branch/BENCH_CORNER), and dc_codes at tt converted its eight inputs exactly. The
   comparator's benches ran on that commit and on an unchanged scratch copy (folders
   base/runs/BENCH_CORNER).

   ===================================  ===========  ===========  ===========
   Figure                               tt           ss_cold      ff_hot
   ===================================  ===========  ===========  ===========
   noise, L 1 (README)                  0.184 mV     0.149 mV     0.217 mV
   noise, L 3                           0.162 mV     0.140 mV     0.193 mV
   decision at 1 mV, L 1                23.95 ns     145.7 ns
   decision at 1 mV, L 3                48.3 ns      211.3 ns     32.4 ns
   energy per decision, L 1             951 fJ       634 fJ
   energy per decision, L 3             975 fJ       654 fJ       1371 fJ
   ===================================  ===========  ===========  ===========

   The noise figure falls because the integration is longer and its band narrower. The offset
   bench at tt, in two mismatch samples, read -2.05 and 0.98 mV at the 2 mV common mode and
   0.21 and 0.14 mV at 0.55 V with the L 1 tail, and -1.09 and 0.64 mV against 0.29 and 0.14
   mV with L 3, so the slower tail also narrowed the shift of the offset between the two
   common modes in both samples. A decision of 1 mV still ends within 0.22 us of the 5 us
   half cycle. The model bench at ss_cold without mismatch read an SNDR of 55.31 dB (55.30 dB
   before). The ssi_mux4 block bench with the 128-unit group on one mux settles it to 0.5 mV
   within 25, 49 and 14 ns to vref and 25, 34 and 19 ns to ground at tt, ss_cold and ff_hot.
   It passes at most 29 fC from vref to ground, against 2.8 pC at tt with the slices, and the
   group's supply leaks 5.9 nA at ff_hot (6.0 nA with the slices).

   In the kick deck at tt, decisions 8 and 9 of the code 2 conversion look alike. The tail
   rises from 0.83 V to 1.16 V in about 9 ns after comp_clk rises, and the integration nodes
   first fall to -0.50 V, as the input pair's channel forms from them, and then rise through
   1.1 V at about 21 ns. The latch nodes part by a tenth of the supply at about 40 ns. The
   top-plate common mode climbs from 4.3 to 13.3 mV (decision 8) over that time, while the
   difference moves by at most 0.12 mV, mostly as the integration nodes finish their rise.
   The 128-unit group's bottom plates follow the kick by 0.92 mV on ground and 0.88 mV on
   vref, the 64-unit group's by 0.56 and 0.54 mV, and the 1-unit groups' by about 10 uV.
   Regeneration then moves the difference by 1.2 mV, after the decision is taken. The enables
   of group 1 switch in about 0.5 ns. When sampling ends, GROUND_ON rises to 1.3 V for about
   0.4 ns before REF_OFF falls, and the group's bottom plate moves 3 mV toward ground before
   it rises to vref.

   The kick deck was then run at the crossings of the specification's ranges. At ss, -20 C
   and 1.98 V it read 0.709 mV, over the kick row's 0.5 mV (scratch folder
   kick_ss_cold_vdd=1.98, design of commit 216438d), and at ff, 70 C and 1.62 V it read
   0.213 mV. The vref PMOS sat in an n-well on vdd, so at a high supply its body effect raised
   its threshold while the ground NMOS grew stronger with its gate drive, and the two paths no
   longer matched. A tail of L 4 alone brought that case only to 0.553 mV (folder tail4). We
   moved the vref PMOS's n-well to vref, which takes the supply out of its threshold, and kept
   the tail of L 4 for margin at ff_hot, where the vref path is now the stronger. The same
   change gives GROUND_ON its soft supply from a NOR of REF_ON and BB in place of REF_OFF, so
   that it no longer rises for a moment when sampling ends. Each row below is a scratch copy
   of the converter, with the cells of commit 81e2639 in the last two, and each kick is in
   mV.

   ==============================  =========  =====  =======  ======  ==============  ============
   Trial (folder)                  Power, tt  tt     ss_cold  ff_hot  ss, -20 C,      ff, 70 C,
                                                                      1.98 V          1.62 V
   ==============================  =========  =====  =======  ======  ==============  ============
   well on vdd, L 3 (ns_t3)        298.53     0.131  0.150    0.248   0.709           0.213
   well on vdd, L 4 (tail4)                                           0.553
   well on vref, L 3 (well)                   0.176  0.119    0.353   0.186
   well on vref, NOR, L 3                                             0.186
   (wellnor)
   well on vref, NOR, L 4 (v3),    295.10     0.145  0.108    0.275   0.164           0.206
   kept
   ==============================  =========  =====  =======  ======  ==============  ============

   The wellnor copy read 296.94 nW, so the NOR saves little now that each REF_OFF drives a
   single PMOS, but it removes the vref-to-ground path at every sampling end. The kept copy
   also ran the kick deck at the skewed processes (``benches/crossings.toml`` corners with
   the kick bench added, in folder v3): 0.142 and 0.255 mV for fs at 1.62 V and -20 and
   70 C, 0.174 mV for fs at -20 C and 1.98 V, 0.137 and 0.128 mV for sf at 1.62 V, and
   0.152 mV for sf at 70 C and 1.98 V. Its built ssi_mux4 and comparator netlists are those
   of the product.

Static current
   The static power bench (benches/static_power.sp, ``make static-power``) stops the clock in
   cycle 5 of a conversion of the code 286 centre, first high and then low, and reads the
   supply and the reference once they have settled. With the deck of commit e0227c0 and the
   cells as they were, it read 6.83 nW at tt and 335.8 nW at ff_hot with the clock high, and
   6.37 and 270.5 nW with it low (scratch run folders s_static_tt and s_static_ff_hot).

   A copy with every instance's supply through its own 0 V source, clock high, ff_hot
   (l_split_high_ff), split the 169.1 nA of the supply as follows.

   ===============================================  ========  ========
   Part                                             Before    After
   ===============================================  ========  ========
   register: nine ssi_latch                         48.9 nA   0.63 nA
   register: enable and comp_clk SSIs               19.6 nA   0.27 nA
   switches: 18 ssi_mux4                            35.9 nA   35.9 nA
   switches: 16 select SSIs                         15.8 nA   0.19 nA
   sampler                                          29.4 nA   0.04 nA
   kit buffers of the sequencer lines               13 nA     1.3 nA
   routed sequencer                                 6.0 nA    6.0 nA
   supply in all                                    169.1 nA  44.9 nA
   ===============================================  ========  ========

   Nearly all of it came from minimum-length pfet_01v8 that were off with the whole supply
   across them, 1.96 nA each at ff_hot against 13 pA for pfet_01v8_hvt of the same size and
   6 pA for pfet_01v8 of L 0.35 (run folder r_devices_ff_hot). A device list of each cell in
   its held state (r_leak_svt) named them. In a latch holding 1 these are MP8 and MP9, and in
   one holding 0, MP5, MP6 and MP10. In an SSI with A high, MP1 of the A inverter leaks from
   the supply and MP2 from the B line, so the nine enables leak while the clock is high. In the
   sampler, M11 (W 1) of the sample_d driver is off through the whole hold and passed 29.4 nA.
   The kit buffers' share was the current that their outputs fed into the SSIs' MP2.

   Every PMOS of ssi and ssi_latch and M11 of the sampler are now pfet_01v8_hvt of the same
   size, as in the kit's own logic, which keeps their gate load. The split copy then read the
   After column (l_split_high_ff_hvt), and the static power bench reads:

   ========  ==================  ==================  ===========================
   Corner    Clock high          Clock low           Run folder
   ========  ==================  ==================  ===========================
   tt        5.19 nW (6.83)      5.09 nW (6.37)      build/signoff/static_power_tt
   ss_cold   3.20 nW (3.20)      3.15 nW (3.15)      build/signoff/static_power_ss_cold
   ff_hot    89.97 nW (335.8)    90.13 nW (270.5)    build/signoff/static_power_ff_hot
   ========  ==================  ==================  ===========================

   The figures in brackets are from before the change (s_static_CORNER). The block benches
   with the change on scratch copies of the netlists (folders h_BENCH_CORNER, the unchanged
   cells in b_BENCH_CORNER) read:

   ======================================  =================  =================
   Figure                                  ss_cold            ff_hot
   ======================================  =================  =================
   ssi, A falling to Y rising              0.243 to 0.294 ns  0.133 to 0.152 ns
   ssi, B rising to Y rising               0.161 to 0.187 ns  0.060 to 0.066 ns
   ssi, supply leakage                     6.7 to 7.0 pA      1963 to 29 pA
   ssi_latch, D to Q                       0.575 to 0.821 ns  0.096 to 0.143 ns
   ssi_latch, supply leakage               24 to 24 pA        5389 to 99 pA
   sampler, sample_d rising delay          57.6 to 58.2 ns    24.9 to 25.0 ns
   sampler, sample_d falling delay         75.9 to 75.8 ns    31.5 to 31.7 ns
   sampler, top-plate leakage              1.8 to 1.8 pA      1.26 to 1.38 pA
   ======================================  =================  =================

   The latch still writes within a nanosecond at ss_cold, against the 5 us half cycle, and
   its held levels did not move. The droop bench at ff_hot read 0.0135 mV, as before
   (h_droop_ff_hot), and dc_codes at ss_cold converted all eight inputs exactly, with a
   smallest residue of 2.107 mV and the model in agreement (h_dc_codes_ss_cold).

   The 36 nA left at ff_hot is the muxes'. From the cell's states we take the leakers to be
   MP2 of the B inverter with the select high and MP4 of the REF_OFF inverter with REF_ON high,
   though no device list of the mux was made. Its five minimum PMOS were tried as
   pfet_01v8_hvt in the mux's block bench (m_mux_CORNER). Its leakage at ff_hot fell from
   between 1.96 and 6.0 nA to at most 0.31 nA, but the charge that passes from vref into the
   bus as sampling starts, which the reference pays on every conversion, rose from 115 to
   209 fC at ss_cold, and the overlap charge from vref to ground when a reset moves a group to
   vref rose from 2923 to 3245 fC. With MP4 left as it is (m2_mux_CORNER) the charge into the
   bus stayed at 115 fC at ss_cold and 161 fC at ff_hot, the overlap charge to ground rose to
   3237 fC, and the leakage at ff_hot was between 0.12 and 2.04 nA. In the split copy of the
   converter at ff_hot with the clock high, the 18 muxes drew 0.98 nA with all five PMOS
   changed (l_split_high_ff_mux) and 28.2 nA with MP4 kept (l_split_high_ff_mux2), against
   35.9 nA, and the supply 9.96 and 37.1 nA against 44.9 nA. The mux belongs to the kick
   remedy's work and is not changed here.

   The mux then changed for the kick (its vref PMOS's well on vref, a NOR for GROUND_ON's
   supply, see "Power margin"). With it the static power bench reads 5.00, 3.01 and 95.54 nW
   at tt, ss_cold and ff_hot (``make static-power`` on the design of commit 0b593d9), so the
   mux's change added about 5 nW at ff_hot. That rise was not split by device.

   The power bench at tt read 382.72 nW with the new routed sequencer alone
   (p_power_tt_fix) and 382.29 nW with these cells as well (p_power_tt_hvt), each with its
   four codes exact, against 381.95 nW before.

Wake conversion
   dc_codes puts a pd pulse ahead of its eight conversions. pd rises at 37.5 us, in cycle 1 of
   a conversion of the code 223 input, and the ring abandons that conversion at 65 us with
   done low and parks in its sampling state. The clock gate closes at 70 us. pd falls at
   72.5 us, so the first rising edge after the fall is at 75 us, the ring leaves its sampling
   state at 95 us, and the conversion of the code 290 input, the first of the eight, raises
   done at 185 us, 11 cycles after 75 us. The eight conversions and their input steps start
   6 cycles later than before. The post prints the first conversion's code error as
   wake_error_lsb and the count as wake_cycles. It fails where pd does not fall exactly once,
   where done does not rise on a clock edge after the fall, or where pd falls within a tenth of
   a cycle of a rising edge.

   ========  ==========  ===========  ===========  ==========  ==================  =====  ============
   Corner    Wake error  Wake cycles  Code error   Model       Residue difference  CPU    Run folder
   ========  ==========  ===========  ===========  ==========  ==================  =====  ============
   tt        0 LSB       11           0 LSB        0 LSB       0.0203 mV           637 s  dc_tt
   ss_cold   0 LSB       11           0 LSB        0 LSB       0.0130 mV           644 s  dc_ss_cold_2
   ff_hot    0 LSB       11           0 LSB        0 LSB       0.0418 mV           667 s  dc_ff_hot
   ========  ==========  ===========  ===========  ==========  ==================  =====  ============

   The code error is the largest of the eight, the model column the largest difference
   between the model's codes and the transistors', and the residue difference the largest
   difference of the top-plate difference before decision 9 (max_residue_diff_mv). The tt and
   ff_hot runs are of commit 3f8a9d0 and the ss_cold run of commit 1be61fa, which changed
   only the post. Every run of this note, the scratch copies below included, is on the
   circuits and sequencer of commit 028280a. The CPU time is that of the whole command, model
   block decks included, with other runs sharing the machine. Mismatch samples 1 and 2 at tt
   (dc_tt_samples, commit 7e888de) converted all eight inputs exactly, with a wake error of
   0 LSB and 11 wake cycles in each. Samples 3 to 5 were not run.

   The first ss_cold run (dc_ss_cold) stopped in the post with "pd fell 2.500 us from a rising
   edge of clk". The count then asked for a quarter of a cycle between the fall and the
   nearest rising edge, and a fall in the middle of a phase lies exactly a quarter of a cycle
   from it, so rounding let it pass at tt and ff_hot and refused it at ss_cold. The bound is
   now a tenth of a cycle, and a test puts the fall in the middle of each phase.

   A copy of the deck that stopped at 200 us and saved the sequencer lines, the register bits
   and the comparator clock (trial_tt, tt) shows the sequence as planned. The abandoned
   conversion held -147.5 mV and took decisions 0, 1 and 1 at 40, 50 and 60 us, as code 223
   needs. As sampling began at the park, top_n dipped to -134 mV for about 50 ns, which is the
   open undershoot of the Sampler part below, and smaller than the -494 mV of top_p at the
   sample start after the wake conversion. Through the sleep both top plates sat on ground,
   conv, st1 to st3 and the comparator clock stayed low, and core_clk left out the edges at
   75 and 85 us. Bits 8 to 6 kept the abandoned decisions through the sleep, and the wake
   conversion overwrote them with 1, 0 and 0.

   The deck without the pulse on the same design (base_old_ff_hot, ff_hot) gave every residue
   before decision 9 within 0.5 uV of dc_ff_hot, the wake conversion's included (-2.3823 mV
   without the pulse and -2.3818 mV with it), so the 30 us sample through the sleep leaves no
   trace in the conversion. The code 509 residue is 2.2334 mV in both runs, against 2.2424 mV
   in the CI run of commit 607bb32. The rise of max_residue_diff_mv at ff_hot from 0.033 to
   0.042 mV therefore came with a design change after that commit and not with the pulse. We
   did not find which change.

   Copies of the deck without and with the pulse that stopped where the first of the eight
   conversions leaves its sample cycle, at 35 and 95 us (head_old and head_new, tt), took
   13.5 and 38.3 s of CPU and 2,658 and 12,419 transient iterations. The pulse therefore adds
   about 25 s to each run, about 4 %, and about 3.3 minutes of CPU over the eight dc_codes runs
   of CI. The whole deck at ff_hot accepted 37,685 time points with the pulse and 35,696
   without it.

Power-down power
   The power bench raises pd mid-phase 2.5 us after done rises at the end of its window. done
   falls at the next edge, the ring runs cycles 1 and 2 of the abandoned conversion, parks at
   the third edge, and the clock gate holds back the fourth. The post checks that the ring
   parked (sample high, done and core_clk low, dout holding the last code, the top plates on
   ground) and reads the energy per conversion from the window, the three cycles from done's
   fall to the closed gate, and four whole cycles of sleep from one cycle after the gate
   closed. The power at one conversion a millisecond is then

       P = (E_conversion + E_wind_down + P_sleep (1 ms - 13 cycles)) / 1 ms.

   The sleep bench abandons a conversion in cycle 3 and reads four whole cycles of sleep
   from the second cycle after the gate closed. ``make duty-power`` runs one conversion a
   millisecond and averages the rails from one rise of done to the next. All figures below
   come from the routed sequencer of commit 028280a, whose timing was not yet closed
   (setup and hold slack negative in its flow log), in scratch run folders.

   =================================================  =======  ==========  =====================
   Figure                                             Corner   Value       Run folder
   =================================================  =======  ==========  =====================
   power row, four conversions                        tt       345.46 nW   power_tt_1
   energy per conversion                              tt       34.55 pJ    power_tt_1
   three cycles from done's fall to the closed gate   tt       13.63 pJ    power_tt_1
   sleep, power bench                                 tt       57.07 nW    power_tt_1
   power at 1 kS/s, computed                          tt       97.82 nW    power_tt_1
   sleep, sleep bench                                 tt       57.04 nW    sleep_power_tt_1
   sleep, sleep bench                                 ss_cold  41.77 nW    sleep_power_ss_cold_1
   sleep, sleep bench                                 ff_hot   313.99 nW   sleep_power_ff_hot_1
   power at 1 kS/s, one conversion a millisecond      tt       98.51 nW    duty_literal_tt_3
   =================================================  =======  ==========  =====================

   The two sleep figures at tt agree within 0.03 nW, and the literal run lies 0.69 nW (0.7 %)
   above the computed figure, with both its codes exact and 57.25 nW over its 815 us of
   sleep. In it pd fell at 1102.5 us, core_clk rose again at 1125 us and done at 1215 us, 11
   cycles after the first edge that followed the fall.

   Sleep misses the sleep_power row's 20 nW by 37 nW, and the power at 1 kS/s misses the
   duty_power row's 60 nW by 38 nW. A copy of the routed netlist in which each group of
   cells draws through its own 0 V source (sleep_split_tt) split the sleep at tt as follows.

   ==========================================================  ========
   Part                                                        Sleep
   ==========================================================  ========
   chain of 12 clkbuf_2 from clk to the synchroniser tree      29.19 nW
   synchroniser clock tree, 3 clkbuf_2                         8.51 nW
   clock tree in front of the gate, 2 clkbuf_2                 5.25 nW
   four synchroniser flops (reset and pd)                      7.12 nW
   clock gate cell                                             1.36 nW
   other sequencer cells, gated trees                          2.35 nW
   core and its kit buffers                                    3.23 nW
   reference                                                   0.04 nW
   total                                                       57.05 nW
   ==========================================================  ========

   Without the 17 buffers on the free-running clock the rest comes to about 14 nW, in line
   with the plan's 17 nW. The chain is the flow's, added in front of the synchroniser flops'
   clock, and the flow's timing was still open, so sleep is to be taken again on the closed
   flow. The same buffers switch on every cycle while converting. The power row read
   345.46 nW against 295.10 nW in the CI run of commit 607bb32, and ``make power-breakdown``
   (build/signoff/power_breakdown, tt) put 142.36 nW of its 346.16 nW in the routed
   sequencer, against 90.43 nW before, with every other part within 1.2 nW of its earlier
   figure.

   With pd tied low the static power bench (``make static-power``) read 5.48 nW at tt and
   99.45 nW at ff_hot, against 5.00 and 95.54 nW before. At ss_cold its post stopped:
   decision 3 read 1 where code 286 needs 0. A copy that saved the register's nodes
   (static_probe_ss_cold) shows latch 3 written 0 at 60.0014 us and holding it, then its
   output rising from 0 to 1.46 V in one 1.4 ns step at 70.045 us, 45 ns after the clock fell
   for decision 4, with en3 at 0 V and dec steady at 0 V throughout.
   Latch 4 took decision 4 correctly. The cause was not found, and the power bench was not
   run at ss_cold.

   At ff_hot most of sleep is leakage. The rails drew 1.20 pJ in each low half cycle of
   sleep, which holds one falling clock edge (about 0.1 pJ at tt) and 5 us of leakage, so the
   converter leaks about 210 nW in its sampling state. The static power bench, which stops
   the clock in cycle 5, read 95.54 nW at ff_hot on the design of commit 0b593d9. The
   difference was not split by block.

   The waveforms of power_tt_1 show done falling at 535 us, core_clk's last rise at 555 us
   with sample, and no core_clk edge after 560 us. The top plates are reset to ground at
   555 us with a dip of 91 mV on top_n for about 100 ns, then stay within 1 uV of ground. Each
   sleep cycle draws 0.571 pJ to within 0.1 %, 0.446 pJ of it in the high half. Between
   edges the supply source's current rings by about 17 uA from step to step, the trapezoidal
   rule's ringing, which integrates to nothing, and every window of the posts starts and ends
   on a clock edge, where the steps are short.

   In the first literal run (duty_literal_tt_2) the second conversion's input stepped by
   0.9 V in 100 ns in the middle of the sleep, and the top plates followed it to +0.42 V and
   -0.40 V before the reset switches pulled them back within about 0.5 us. The post stopped
   there, so the input now ramps over 50 us, and the top plates then moved by at most
   1.13 mV (duty_literal_tt_3). Without that check the first run read 98.52 nW.

   The 7.6 cycles that the power bench gained cost 2.7 minutes of CPU: 1,289 s for the run
   to 616 us against 1,127 s for the same deck stopped at 540 us (power_540_tt). The sleep
   bench took 275, 242 and 227 s at tt, ss_cold and ff_hot, and the literal run 1,878 s.

   With the core's clock buffer fed from clk (the planted fault core_clock_ungated) the sleep
   bench read 82.01 nW at tt (fault_sleep_tt), 24.97 nW more, all of it in the high half of
   each cycle.

   Taken again on the closed flow's netlist (commit 69d8173's flow, design files of commit
   b96aeb0, run folders under build/signoff), the sleep bench read 14.86, 9.03 and 263.27 nW
   at tt, ss_cold and ff_hot, and the power bench 306.74 nW running, 30.67 pJ a conversion,
   12.61 pJ of wind-down, 14.89 nW of sleep and 56.24 nW at 1 kS/s (sheet_power_tt). The
   literal run read 56.87 nW (``make duty-power``), and the faulted sleep bench 39.98 nW at
   tt, 25.1 nW above the clean one (a scratch copy with the patch applied). Both sleep
   figures at tt agree within 0.03 nW, and the split in "Sleep leakage at ff_hot" puts
   11.6 nW of the 14.9 nW in the routed sequencer. The decks then lost their trtol of 10
   (see "Register bits lost to the truncation tolerance"), which moved the sleep figures by
   less than 0.1 nW and the power row by 0.3 nW. The CI figures are in the README.

Sleep leakage at ff_hot
   In sleep the ring sits in its sampling state, so sample_d holds the A input of every mux
   and the ON input of both T-switches high. At ff_hot the sleep bench reads 263.27 nW, and
   four fifths of it is the muxes' leakage. We split the rails by block on scratch copies of
   the upper levels in which every instance draws through its own 0 V source, as
   ``make power-breakdown`` types them out, with the sleep deck and the static power deck in
   place of the power deck. The sleep copies average the bench's four cycles from 95 to
   135 us, and the static copy the last 50 us of its clock-low state, in the hold of cycle 5.
   Each copy also read the drain current of every transistor in the core's own cells at the
   end of its run. All three runs are of the design of commit 1264192, in scratch run folders,
   and in each the parts add up to the rails within 0.001 %.

   =====================  =============  =========  =============
   Group                  Sleep, ff_hot  Sleep, tt  Hold, ff_hot
   =====================  =============  =========  =============
   routed sequencer       40.16 nW       11.60 nW   14.19 nW
   18 muxes               210.33 nW      2.04 nW    77.69 nW
   T-switches             7.77 nW        0.08 nW    0.06 nW
   kit buffers            2.56 nW        0.34 nW    2.59 nW
   register               1.50 nW        0.48 nW    1.57 nW
   switch-control SSIs    0.58 nW        0.21 nW    0.56 nW
   comparator             0.28 nW        0.07 nW    0.32 nW
   sampler                0.03 nW        0.02 nW    0.08 nW
   reference              0.06 nW        0.04 nW    0.54 nW
   all                    263.27 nW      14.87 nW   97.58 nW
   run folder             split_ff_hot   split_tt   static_ff_hot
   =====================  =============  =========  =============

   The sleep copy at ff_hot read the same 263.27 nW as the sleep bench, 132.94 nA from the
   supply and 0.047 nA from the reference. Its waveforms show the ring parked at 65 us with
   sample high, the last rise of core_clk at 65 us, done and dout low, and both top plates
   within 70 nV of ground through the window.

   Each mux drew 5.90 nA in sleep, the same with its select low or high (11.68 and 11.70 nW).
   With A high, MP1 of the A inverter is off with AB on ground. With the select low, BB is
   high, so MP3 is off between BB and REF_ON, which MN4 holds low, and MP9 is off between
   NOR_MID, on the supply through MP8, and GROUND_SUPPLY, which MN12 holds low. With the
   select high, MP2 of the B inverter is off with BB on ground, and GROUND_SUPPLY is high, so
   MP5 is off between it and GROUND_ON, which MN7 holds low. Either way three minimum-length
   pfet_01v8 stand off with the whole supply across them, and each passed 1.95 to 1.97 nA. In
   the hold A is low, which turns MP1, MP3 and MP5 on, and each mux has one such device off.
   That is MP4 of the REF_OFF inverter in a group on vref (2.23 nA, with 0.23 nA through the
   stacked MP8 and MP9) and MP2 in a group on ground (2.01 nA). Each T-switch leaks through
   MP1 of its ON inverter, off with ONB on ground, 1.95 nA, while in the hold it is on.

   The routed sequencer drew 7.1 nA between clock edges in sleep, as in the hold (7.2 nA). The
   other 13.2 nA came with the edges of the free-running clock, about 132 fC a cycle against
   48 fC at tt. The sequencer was not split by cell. Sleep thus leaks 83.9 nA more than the
   hold: 67.0 nA in the muxes, 3.9 nA in the T-switches and 13.1 nA in the sequencer's clock
   edges. At tt the three mux devices pass 13 to 19 pA each, and the sequencer's 11.60 nW is
   most of the 14.87 nW of sleep.

   No level of the t lines helps, since either select level leaves three devices off, so
   clearing t as the ring parks would save nothing. Parking in a hold state would leave one
   device off in each mux and none in the T-switches, about 71 nA or 140 nW less at ff_hot,
   but the top plates would then float through the sleep, which the plan rules out. What
   remains is a cell change, pfet_01v8_hvt for MP1, MP2, MP3, MP5 and MP9 of the mux and for
   MP1 of the T-switch. At 13 pA for such a device at ff_hot (see "Static current") it would
   save about 109 nA, or 215 nW, and leave about 48 nW of sleep at ff_hot, most of it the
   sequencer. It is not free. MP1 and MP2 set the edges of AB and BB, which drive the bus
   switches and the REF_ON SSI, and on an earlier mux the swap of all its minimum PMOS but MP4
   raised the overlap charge from vref to ground at a reset from 2923 to 3237 fC. It was not
   tried here.

Sampler
-------

Top plates below ground as sampling starts
   When sample_d rises, each bottom plate steps from vref or ground to the input, and the
   stacked reset switches (W 0.42, L 0.5) hold the top plates with a time constant of about
   0.1 us. After a code 2 conversion, top_n fell to -0.86 V for about 100 ns as the next
   conversion of code 509 began, which forward-biases the reset switches' drain junctions.
   Four earlier remedies were tried in the kick bench at ss_cold. Stacks of W 2 and W 5
   held top_n to -0.41 and -0.19 V, but their larger channel charge, released as sampling
   ends, moved the residues of decisions 8 and 9 from about 2.4 mV to 3.4 and 5.1 mV. Two
   stronger stacks of W 6 that let go at mid-cycle, one with a CLK-gated device in the
   middle of a stack of three and one enabled by the NAND of SAMPLE and CLK, held top_n to
   -0.15 V but moved the residues to about 5.4 mV at ss_cold (up to 8.7 mV at ff_hot).

   The kick deck's waveforms bear out the likely cause. At the edge that ends sampling the
   core's clock rises about 2 ns before sample falls (scratch run kick_tt_w4, tt), so an
   enable made of SAMPLE and the clock alone is high for that moment, and a strong path
   turns on again just as the plates are released. The kept remedy, below, holds the strong
   path off through that edge by construction.

Strong reset in the sample cycle
   Beside each weak stack a single nfet_01v8 of W 8 and L 0.5 holds its plate while the
   bottom plates move. It is drawn as two fingers of 4 um with the plate on the shared middle
   drain, which halves the drain junction on the plate. Its gate, enable, is SAMPLE and
   armed. armed is a static latch, disarmed = !(sharp | CLK & armed), where sharp is the
   delay line's inverted sample_d. It is set while sample_d is low, cleared when the clock
   falls with sample_d high, and held through the clock's rise at the end of the sample
   cycle, so enable cannot rise there whatever the delay from the clock to sample. It is
   set again only once sample_d has fallen, long after sample. The strong device thus
   conducts from the rise of sample to the fall of the clock in cycle 0, and its channel
   charge goes to ground through the weak stacks half a cycle before sampling ends. In sleep
   the clock is low and sample high, so armed stays clear and the plates sit on ground
   through the weak stacks. The clock is the core's buffered clock, a new sampler port CLK.

   The trials ran on the design of commit 9acd274 with the changes applied to scratch copies,
   and with the kick deck of commit 3b1b74e, which there also saved waveforms (scratch
   folders named kick_CORNER_TRIAL). The lowest top plate, in mV, as sampling
   starts after the code 2 and the code 509 conversions:

   ==================================================  ===========  ======  =======  ======
   Strong path                                         Trial        tt      ss_cold  ff_hot
   ==================================================  ===========  ======  =======  ======
   none                                                base         -856    -877     -822
   AND of SAMPLE and CLK, slow enable, two W 4         w4           -286
   AND of SAMPLE and CLK, slow enable, two W 8         w8                   -190     -246
   latch, two W 8 in series                            latch_w8             -123     -183
   latch, one W 6                                      single_w6                     -134
   latch, one W 8 (kept)                               single_w8                     -103
   ==================================================  ===========  ======  =======  ======

   The AND gate needed an L 4 pull-up on enable so that the 2 ns overlap at the end of
   sampling left it at 10 mV, and at ff_hot enable had reached only 1.2 V when sample_d
   rose 30 ns after sample. With the latch, enable follows sample within a nanosecond and the
   strong device is fully on more than 20 ns before the bottom plates move. A stack of two W 8 has the
   on-resistance of one W 4 and, at 1.15 V and ff_hot, the off current of the whole sampler
   was 9.4 pA with it against 10.6 pA with one W 4, so the stack saves little leakage for
   four times the gate charge, and one device was kept.

   With the kept design (commit 3b1b74e, scratch folders kick_CORNER_sch and
   droop_ff_hot_sch) against the design before it (folders kick_CORNER_base and
   droop_ff_hot_base):

   ====================================  ===============  ===============  ===============
   Figure                                tt               ss_cold          ff_hot
   ====================================  ===============  ===============  ===============
   lowest top plate, mV                  -856 / -87       -877 / -65       -822 / -103
   kick, mV                              0.143 / 0.143    0.107 / 0.108    0.275 / 0.275
   residue before decision 8, mV         2.286 / 2.291    2.292 / 2.293    2.287 / 2.362
   residue before decision 9, mV         2.265 / 2.255    2.279 / 2.273    2.241 / 2.158
   droop over 90 us, mV                                                    0.0128 / 0.1161
   ====================================  ===============  ===============  ===============

   The residues are the held differences of the first conversion (code 2), which the
   second repeats with the other sign. They move by at most 83 uV, against 3 to 6 mV in the
   earlier trials. The droop rose ninefold with the strong device's off current but stays
   far inside the droop row's 2 mV. The dc_codes bench converted its eight inputs exactly at
   tt and ss_cold, with the smallest residue before decision 9 at 2.126 and 2.168 mV and the
   model in agreement (scratch runs dc_codes_tt_sch and dc_codes_ss_cold_sch, nominal runs
   only).

   In the kick deck at ff_hot (scratch run kick_ff_hot_single_w8) enable followed sample
   within 1 ns and was at the supply when sample_d rose 31 ns later. The n-side bottom plates
   fell from 1.2 V in about 25 ns, top_n dipped to -102 mV and was back within 1 mV of ground
   55 ns after its lowest point, and top_p rose to +91 mV as its bottom plates rose to the
   input. At the clock's fall in cycle 0 enable fell in 2 ns, and both plates dipped by
   26 mV and were within 1 mV of ground 67 ns later. At the clock's rise that ends sampling
   enable stayed below 25 mV, and the plates moved only by the weak stacks' own release, as
   before.

Junction limit of the lowest top plate
   The lowest_top row holds the lowest top plate above -180 mV. The drains on one plate are
   the strong device's middle column (1.16 um2, 8.58 um of edge) and the weak stack's top
   drain. In the drain_junction bench at ff_hot (kit's nfet_01v8, drain, gate and source
   tied so that no channel current flows, sources given no junction; scratch folder
   drain_junction_ff_hot, commit 3b1b74e) they pass 40 pA forward at -180 mV, 67 pA at
   -200 mV and 0.25 nA at -250 mV. At -180 mV that is less than the 60 pA that the
   sampler's own row lets a held plate lose through the off switches. At tt the same drains
   pass 9.6 pA at -200 mV.

Drawn sampler
   The sampler is painted by one Magic script, with no generated subcells. The NMOS sit in
   one row over a substrate-tapped VSS rail and the PMOS in one n-well under the VDD rail.
   Sources and drains leave downwards (NMOS) or upwards (PMOS) to a channel of metal 2
   tracks, every gate leaves to the channel between the rows, and a net that appears in more
   than one channel crosses on metal 3. The reset section sits at the left, the strong
   devices outside and the weak stacks inside, mirrored about its centre, with TOP_P and
   TOP_N on their own tracks below it. The delay line and the enable logic follow to the
   right, and the two MIM capacitors sit at the right-hand end, their top plates reached on
   metal 4 and their bottom plates tied to the VSS rail on metal 3. The cell is 49.7 by
   12.8 um (638.5 um2).

   The sampler configuration's run at commit 88daceb passed Magic's and KLayout's rules and
   matched the schematic (copied to the scratch folder signoff_sampler_88daceb). The
   extraction adds 78.5 fF of wiring. A plate held at 1.15 V at ff_hot loses 18.2 pA on the
   extracted cell against 16.8 pA on the schematic (scratch run leak_ff_hot_sch), with the
   clock high or low alike, and 2.6 pA before the strong device was added.

Standard-threshold PMOS in the enable logic
   The arm latch and the enable driver were first drawn with minimum-length pfet_01v8. In
   sleep the clock is low and armed is clear, so the armed inverter's PMOS and the enable
   driver's PMOS of W 1 sit off with the whole supply across them, the kind of device that
   leaked about 20 nA at ff_hot in "Static current". The seven PMOS of that logic are now
   pfet_01v8_hvt of the same sizes (commit 7a1221b), as in the SSI cells.
   In the CI run of that commit the sleep bench read 263.29 nW at ff_hot against 263.13 nW
   before the strong reset. The logic was not run with standard-threshold PMOS at ff_hot.

Converter rows on the extracted sampler
   With the sampler's layout key in the converter's configuration (commit 88daceb), the
   kick, droop and dc_codes benches read as follows (scratch folders kick_CORNER_ext,
   droop_ff_hot_ext and dc_codes_CORNER_ext, dc_codes without mismatch samples):

   ====================================  ========  ========  ========
   Figure                                tt        ss_cold   ff_hot
   ====================================  ========  ========  ========
   lowest top plate, mV                  -82.1     -61.3     -97.3
   kick, mV                              0.145     0.110     0.275
   residue before decision 8, mV         2.297     2.298     2.370
   residue before decision 9, mV         2.248     2.267     2.148
   droop over 90 us, mV                                      0.1396
   dc_codes, largest code error, LSB     0         0         0
   smallest residue, decision 9, mV      2.122     2.162     2.032
   ====================================  ========  ========  ========

   The extracted wiring slows the delay line. In the sampler's block bench at tt sample_d
   rose 46.6 ns after sample and fell 58.9 ns after it, against 38.6 and 48.2 ns on the
   schematic and 37.2 and 48.0 ns before the strong reset was added (scratch runs
   sampler_block_tt, sampler_block_tt_sch and sampler_block_tt_base). The supply energy of
   one sample cycle in that bench rose from 0.89 pJ to 1.13 pJ on the schematic and
   1.48 pJ on the extracted cell, about 6 nW at 10 kS/s.

   At tt the power bench read 307.70 nW with the schematic sampler against 306.41 nW before
   it, duty_power 57.64 against 56.26 nW and sleep 15.58 against 14.96 nW (scratch runs
   power_tt_sch and power_tt_base). On the extracted sampler it read 320.44 nW and
   duty_power 59.24 nW (power_tt_ext), but most of that step is not the sampler's. In that
   run the groups of bits 7 and 6 swapped sides in one time step 45 ns after the clock fell
   in decision 9 of the warm-up conversion, which the bench does not judge (scratch run
   power_diag_ext, which saved the bottom plates). That conversion read 511 where 286 is due,
   and at the next sample cycle the reference drew 3.2 pJ to restore the plates, against
   0.1 pJ in the other runs. It looks like the integration error of "Register bits lost to
   the truncation tolerance", here at the default tolerance, which the power deck keeps
   because it holds no XSPICE device.
   A scratch copy of the power deck with trtol 1 on the extracted sampler (power_tt_ext_trtol1)
   converted the warm-up input to 286 and read 310.96 nW, duty_power 58.24 nW and sleep
   15.56 nW, so the drawn sampler costs about 4.6 nW of the power row and 2.0 nW of
   duty_power. The committed power deck is unchanged.

Magic's exit status after a script error
   Magic exits 0 when a layout script stops on a Tcl error, and the pattern rule's test for
   a non-empty .mag passed on the outputs of the previous run. The rule now deletes them
   before it runs the script.

Planted reset fault on the drawn cell
   The converter rows simulate the extracted sampler, so a fault in the schematic alone no
   longer reaches the droop row, and the layout would not match it. The reset_switch_lvt
   patch now draws the same lvt device of W 3 and L 0.15 in the layout, and its build remakes
   the netlists and the layout. In a scratch copy of commit 88daceb with the patch applied,
   the droop at ff_hot read 19.7 mV on the extracted cell (scratch run droop_ff_hot_fault).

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

Offset search at the 2 mV common mode
   The offset bench finds each sample's trip point by bisection on the differential input.
   At reltol 1e-4 with a 20 ns step, one sample swept in 0.5 mV steps at a 2 mV common mode
   decided low at +0.5 mV, high at +1.0 mV and low again at +1.5 mV, and the trip points
   found after a low and after a high decision differed by up to 3 mV over twenty samples.
   At reltol 1e-5 with a 2 ns step the sweep was monotonic. On two samples the offset at
   2 mV moved by 0.9 and 0.75 mV and the one at 0.55 V by at most 0.06 mV, and the two
   latch histories agreed within 0.04 mV. The bench now runs at the tighter setting, which
   takes about 13 minutes a sample on a shared machine instead of about 2.

Comparisons in control blocks
   Inside ``.control`` ngspice reads ``>`` and ``<`` in a ``let`` line as redirection, so a
   window written as ``(time > 9e-6)`` wrote a file and gave a wrong vector. The offset and
   DAC mismatch decks compare with ``gt`` and ``lt``. A ``.meas find`` at the stop time of a
   transient fails as out of interval, so the offset bench reads each decision as the least
   and greatest output difference over a window before the next clock edge, and fails the
   run unless both lie near the same rail.

Mean offset over one seed set
   Over seeds 1 to 20 the offset at 0.55 V had a mean of +1.36 mV, but six samples of
   another seed set had a mean of -1.45 mV, and without mismatch the offset is -0.06 mV.
   The mean of one set of samples is therefore not taken as a systematic offset, and the
   budget is judged on the spread.

Sizes tried for the offset's spread and its change over common mode
   The sizes below ran in the model's trip bench over seeds 1 to 20 at tt, on scratch copies
   of the comparator's netlist. On the present sizes it gave a sigma of 2.21 mV at the 2 mV
   common mode and 1.48 mV at 0.55 V over 19 samples (the bisection of sample 18 ended at its
   window's edge), close to the offset bench's 2.20 and 1.56 mV, and each sample's offset
   moved between the two common modes by 1.03 mV rms and by up to 2.21 mV
   (``run_trip_base``, on commit 9acd274's design). Each trial is set against the present
   sizes on the seeds that both searches completed. The W 22.5 pair and the larger reset
   switches, alone and together, ran on the trip bench's present 1.3 us cycle and the other trials on its earlier
   1 us cycle, which give the same trip points on the present sizes (see Decision time of
   the drawn cell).

   .. list-table::
      :header-rows: 1

      * - Trial
        - Samples
        - Sigma at 2 mV and 0.55 V
        - Present sizes
        - Change over common mode, rms and largest
        - Present sizes
        - Run
      * - M10, M11 W 4 L 1 and M12, M13 W 2 L 1
        - 18
        - 2.55, 1.29 mV
        - 2.25, 1.53 mV
        - 1.69, 3.64 mV
        - 1.02, 2.21 mV
        - ``run_trip_latch4``
      * - pair W 30 L 1
        - 10
        - 2.88, 1.69 mV
        - 2.81, 1.69 mV
        - 1.33, 2.05 mV
        - 1.17, 2.21 mV
        - ``run_trip_w30l1``
      * - pair W 22.5 L 2
        - 19
        - 1.97, 1.13 mV
        - 2.21, 1.48 mV
        - 1.03, 2.51 mV
        - 1.03, 2.21 mV
        - ``run_trip_pair45_t13``
      * - M14, M15 W 0.84 L 0.3
        - 20
        - 1.94, 1.27 mV
        - 2.21, 1.48 mV
        - 1.08, 2.24 mV
        - 1.03, 2.21 mV
        - ``run_trip_rst4_t13``
      * - pair W 22.5 L 2 with M14, M15 W 0.84 L 0.3
        - 20
        - 1.69, 1.06 mV
        - 2.21, 1.48 mV
        - 0.97, 1.99 mV
        - 1.03, 2.21 mV
        - ``run_trip_p45rst4_t13``

   Larger latch devices made the spread and the change over common mode worse at 2 mV, and
   a pair of the same area at a larger W/L changed neither, so the spread at 2 mV follows the
   pair's area. The W 22.5 pair cut the sigma by a tenth at 2 mV and by a quarter at 0.55 V
   but left the change over common mode as it was, and with it the kick read 0.285 mV at
   ff_hot (``run_kick_pair45_ff``). Integration-node reset switches of four times the area,
   at the same W/L, cut the sigma at 2 mV about as much and also left the change as it was,
   so the change over common mode comes from neither the pair, the latch devices nor these
   switches alone. The two together cut the sigma by a quarter at 2 mV and by 28% at 0.55 V,
   and the change by 6% rms and 10% at its largest. That is the best size found, but its
   kick, noise, energy and power rows were not read again nor its offset bench run, so the
   pair stays at W 15 L 2, the reset switches keep their size, and the stretch row on the
   change over common mode stays open. A trial of the W 22.5 pair with M14 and M15 at
   W 0.42 L 0.6 ran only on the trip bench's first version with a 0.2 us reset (see Decision
   time of the drawn cell), which moves trip points at 0.55 V, so only its figures at 2 mV
   compare: a sigma of 2.39 mV over nine seeds against 2.88 mV on the present sizes
   (``run_trip_p45r``).

Clock track beside a latch track
   In the first drawing the clk_b track to the tail's gate ran beside the latch_n track in
   the channel under the latch PMOS and again under the latch NMOS, and the output latch's
   CLK track lay beside latch_p. The extraction gave clk_b 2.72 fF to latch_n and 0.52 fF to
   latch_p, and without mismatch the drawn comparator tripped at -13.6 mV at the 2 mV common
   mode and -3.0 mV at 0.55 V (``run_sys_tt``, tt, drawing before bba2ca1; the schematic
   gave 0.002 mV in ``run_sys_tt_sch``). The latch and integration tracks now run in
   mirrored pairs between shields on vdd or vss, no clock track lies beside them, and the
   clk_b riser sits beyond a vss riser from the latch risers. As a trial without the shields
   below the latch NMOS and beside the output latch's inputs, each latch node's wiring was
   15.4 fF against 17.9 fF with them, but clk_b read 1.31 fF to latch_n against 0.59 fF to
   latch_p and the trip point moved to -6.5 mV (``run_sys5_tt``, tt), so the shields stay.

Latch stubs of unequal length
   With the clock tracks moved, the trip point was still 0.19 mV at tt (``run_sys_tt4``).
   Under the latch NMOS the stubs to the lower of the two latch tracks were longer and
   crossed one more shield, so one latch node read 0.09 to 0.28 fF more to vss than the
   other, depending on the order of the tracks. Each latch stub now runs on under the other
   latch track, so that the two nets' stubs match in length and crossings, and each latch
   track there has a shield on both sides. The two latch nodes then differ by 0.03 fF and
   the two integration nodes by less than 0.01 fF, and the row reads 0.018 mV at tt, ss_cold
   and ff_hot (``run_sys6_tt``, ``run_sys6_ss_cold`` and ``run_sys6_ff_hot``, commit
   074fffe).

Drains of row 1
   Row 1's drains first left upward to straps and m3 risers outside the rows, 29 um of m3
   for each integration node. They now drop into the channel between the rows and run over
   row 2 in m3 to the tracks below it, which cut each integration node's wiring from 13.1 to
   11.6 fF, and narrower tracks for the integration and latch nodes took it to 11.3 fF.

Decision time of the drawn cell
   The extraction adds 11.3 fF to each integration node and 17.9 fF to each latch node. At
   ss_cold and a 0.55 V common mode the drawn cell resolved 1 mV about 0.49 us after the
   clock edge, against 0.24 us for the schematic (``run_sys2_ss_cold`` and
   ``run_sys2_ss_sch``). The model's trip bench read each decision 0.45 us after the edge, so
   on the drawn cell it read the previous decision and its search failed at ss_cold
   (``run_trip_ext_ss``). The trip bench now lets the comparator evaluate for 0.8 us of a
   1.3 us cycle and reads each decision 0.75 us after the edge, and on the drawn cell at
   ss_cold it gives 0.03 to 0.06 mV at the three common modes (``run_trip_ext_ss5``). A first
   version with a 0.2 us reset in a 1 us cycle moved the schematic's trip points at 0.55 V by
   up to 0.8 mV (``run_trip_base_t08``), so the reset stays at 0.5 us, with which the first
   six samples repeat those of the old bench (``run_trip_base_t13``). The converter gives the
   comparator half of a 10 us clock period.

Lean to the last decision
   On the drawn cell without mismatch the trip point after a low decision lies 0.13 mV above
   the one after a high decision at the 2 mV common mode at tt (0.10 mV at ss_cold, 0.16 mV
   at ff_hot) and 0.03 mV above it at 0.55 V. The schematic shows no lean in the same bench.
   The systematic offset bench therefore bisects after low and after high decisions and
   takes the mean of the two trip points.

Integration nodes below ground
   When the clock rises, both integration nodes first fall below ground and only then rise
   with the pair's current: to -0.23 V on the drawn cell at tt and to -0.45 V on the
   schematic, about 10 ns after the edge, in the systematic offset bench's waveforms. Without
   mismatch the two sides fell together within 1 mV. The reset switches' drains are then
   forward biased by a few tenths of a volt, which was not followed further.

Converter rows on the drawn cell
   With the drawn comparator in the converter (commit 8d4f6b3), at tt, the kick read
   0.169 mV, and 0.187 mV at 1.98 V, against 0.143 mV with the schematic comparator
   (``run_conv_kick_tt``). The noise fell from 0.157 to 0.132 mV rms, since the integration
   nodes carry more capacitance (``run_conv_noise_tt``). dc_codes converted its eight inputs
   exactly with the smallest residue at 2.13 mV, the model agreed with the transistors to the
   code and to 0.017 mV in the last residue, and the five mismatch samples were within 1 LSB
   (``run_conv_dc_codes_tt``). The model without mismatch gave 55.30 dB of SNDR
   (``run_conv_model_tt``). At ff_hot the kick read 0.272 mV (``run_conv_kick_ff``), and the
   sndr_no_mismatch row at ss_cold read 55.32 dB (``run_conv_model_ss``), both as on the
   schematic comparator. The power row rose from 306.41 to 329.66 nW at tt, 2.3 pJ more a
   conversion, and duty_power from 56.26 to 59.07 nW against its 60 nW
   (``run_conv_power_tt``). The extracted capacitance of the integration, latch and clock
   nodes, charged at every decision, accounts for about 0.2 pJ a decision by our estimate;
   no breakdown was run.

SSI cells and T-switch
----------------------

Transmission-gate dead zone at ss_cold
   A standard-threshold 1 um by 1 um transmission gate reached 200 kohm near 0.8 V at
   ss_cold, where the NMOS is off and the PMOS not yet on. The bus gate in ssi_mux4 and the
   T-switch use nfet_01v8_lvt and pfet_01v8_lvt (L 0.35 um) instead. Their off current is
   about 3 pA/um at tt and 100 pA/um at ff_hot for the NMOS, which only loads the driven
   bottom-plate side.

T-switch widened for its on-resistance row
   The T-switch's row is its on-resistance at the input level where it peaks, at ss_cold,
   at most 3.5 kohm, which with the 1 kohm source and the mux keeps the bus within 0.1 LSB of
   a full-scale 5 kHz sine into 5.4 pF. With gates of NMOS W 3 and PMOS W 6 the schematic read
   7.91 kohm in the block bench at ss_cold (run block_ss_cold_sch, commit 9acd274). A sweep of
   the two widths on a scratch copy of the switch, input 0 to 1.2 V in 10 mV steps at
   ss_cold (run sizing), gave these peaks:

   ===========  ===========  ===========
   NMOS W (um)  PMOS W (um)  Peak (kohm)
   ===========  ===========  ===========
   3            6            7.86
   6            6            6.15
   3            12           4.68
   6            12           3.47
   6            15           2.91
   6            18           2.53
   9            18           2.29
   ===========  ===========  ===========

   Above about 0.9 V the PMOS carries the switch alone, so the PMOS width sets the peak,
   and a wider NMOS helps less, mostly by moving the peak up the range. We took NMOS W 6
   and PMOS W 15, the narrowest pair in the sweep with some margin under the row. The ON inverter stays at its
   minimum size. A scratch bench that drove ON from a buf_1 at 10 kS/s with the input at
   0.6 V read 1.26 nW per switch at tt against 0.70 nW at the old sizes (run sizing), so the
   two switches cost about 1.1 nW more from the supply. The power bench on the extracted
   switch read 308.52 nW at tt against 306.41 nW before, and 56.70 nW of duty power against
   56.26 nW (run power_tt, commit 70519e5).

   On the extracted switch the block bench counted no errors at any corner (runs
   block_CORNER_extracted, commit 70519e5):

   ========  ===========  ===========  ==============  =========
   Corner    Peak (kohm)  Settle (ns)  Injection (mV)  Hold (mV)
   ========  ===========  ===========  ==============  =========
   tt        1.03         79           3.0             0.05
   ss_cold   2.89         124          1.7             0.002
   ff_hot    0.60         55           4.0             3.2
   ========  ===========  ===========  ==============  =========

   Settling halved against the old sizes at ss_cold (256 ns). The injection is the bus's step
   as ON falls, which the muxes leave behind as they take the bottom plates to vref. The hold
   change at ff_hot is the held bus leaking into the grounded middle node through the wider
   off gates, within the bench's one-LSB check.

Drawn T-switch
   ``layout/tswitch.tcl`` paints the switch as one row of columns: the ON inverter at the
   left, then the input gate, the grounding device and the output gate, with the input
   strap at the left end of the gates and the bus strap at the right end. Each gate's NMOS
   sits under its PMOS, and a metal 2 strap joins the two strips of one net. The middle node
   crosses the grounding device on metal 2, and the ON and ONB lines run between the NMOS and
   PMOS rows on metal 1. The kit keeps every PMOS diffusion within 15 um of an n-tap (LU.3),
   which the tap row above the 15 um PMOS alone missed, so an n-tap column runs down the well
   between the two PMOS. The cell is 8.0 by 24.1 um (193.16 um2), and
   ``doc/tswitch_layout.png`` shows it.

   ``signoff run signoff/tswitch.toml`` passed DRC in both decks and LVS, and its row read
   2.89 kohm at 0.86 V at ss_cold (commit 70519e5). The on-resistance of the extracted switch
   against the input level at ss_cold, from a copy of that run's deck (run rtable), has one
   peak:

   =========  ======  ======  ======  ======  ======  ======  ======  ======  ======
   Input (V)  0       0.4     0.6     0.7     0.8     0.85    0.9     1.0     1.2
   R (kohm)   0.24    0.38    0.64    1.07    2.28    2.87    2.70    1.81    1.03
   =========  ======  ======  ======  ======  ======  ======  ======  ======  ======

   The NMOS fades from about 0.6 V and the PMOS takes over from about 0.9 V. At tt the
   peak is 1.03 kohm at 1.1 V and at ff_hot 0.60 kohm at 1.2 V (runs ron_tt, ron_ff_hot),
   since a higher supply drives the NMOS gate harder and it conducts further up the range.

   With the extracted switch named in the converter's configuration, dc_codes at tt converted
   the eight inputs and the wake conversion exactly, with the smallest residue before decision
   9 at 2.13 mV and the model within 0.020 mV of the transistors (run dc_codes_tt, commit
   70519e5). Ripple at tt shifted no code and gave four successive clean codes (run
   ripple_tt). A copy of the dc_codes deck cut to 200 us that saved the buses (run bus_look,
   tt) shows each bus within 0.06 mV of its input 0.5 us after sample_d rises, and within
   0.21 mV after the step from 0.52 to 1.19 V on bus_n at 185 us, and both buses on their
   inputs to within 1 uV well before sample_d falls. The wider switch steps the bottom
   plates a little faster as sampling starts, and top_p dipped to -0.508 V at 185 us against
   -0.493 V in the same deck with the old schematic switch (run bus_look, 10 ns grid).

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

Register bits lost to the truncation tolerance
   ``make static-power`` at ff_hot on the design with the power-down (commit b96aeb0) stopped
   in its post, because decision 2 read 1 where code 286 needs 0. A scratch copy that saved
   the register's nodes (trtol_loose, ff_hot) shows the decision line rising for decision 5,
   45 ns after the clock fell, from 0 to 0.58 V in one time step, and in that same step the
   storage node QI of the closed latch 2 went from 0 to 0.98 V with en2 at 0 V. Latches 3 and
   4, also closed and holding 0, flipped with it to within a microvolt of the same level.
   Both static and sleep decks carried ``.option trtol=10``. The same copy with the default
   trtol (trtol_tight) held every latch, converted code 286 exactly and took 207 s of CPU
   against 212 s, so the loose tolerance bought nothing there. A real latch does not move
   1 V in one step through its gate overlap, so the flip is taken as an integration error,
   which answers for this case the question of the design review on bits that let go
   together. On the routed sequencer of commit 028280a the same bench had stopped at ss_cold
   on latch 3, which did not recur on the closed flow's netlist.

   The power bench, which also ran at trtol 10, then failed at ss_cold (``make power-corners``
   on b96aeb0): conversion 3 read 481 for code 160. Its top plates followed a correct
   conversion down to a residue of -2.2 mV before decision 9, and then jumped by -1.25 V during
   decision 9 as bits 8 and 6 went from 0 to 1. A scratch copy with the default trtol
   converted every code exactly at ss_cold (ptight_ss_cold, 244.91 nW) and read 306.41 nW at
   tt against 306.74 nW (ptight_tt), in 1,086 s of CPU against 925 s. The static, sleep and
   power decks now all keep the default trtol, and the power bench's 17 % is paid in CI.

   With the comparator, sampler and T-switches drawn, the same error came back at tighter
   tolerances. In the CI run of commit 7a1221b the sleep bench at tt, at the default trtol of
   7, read dout 126 in sleep: 35 ns after the clock fell at 50 us, as the register took
   decision 2, the dout flops took the register's bits with no clock edge of their own. The
   same deck with trtol 1 held dout at 0 (scratch run s_trtol1, 4 minutes), and so did copies
   with the schematic comparator or the schematic sampler in place of the drawn one at trtol 7.
   The sleep deck now runs at trtol 1, as every d_cosim deck does. In the same CI run the
   dc_codes bench, which runs at trtol 1, lost bit 8 of a closed latch at the rising edge of
   cycle 8 in mismatch sample 4 and read 107 for code 363. The same deck and netlists stopped
   at 392 us in place of 900 us, which changes the time steps and nothing else, held the bit
   (scratch run save). That case stays open in ``signoff/pending``. The power bench's warm-up
   conversion, which it does not judge, read 511 for 286 in one scratch run on the drawn
   sampler (see "Converter rows on the extracted sampler"), and it converted 286 in the CI run.

   On the laid-out kit cells the error came back in the power bench. A run of the first
   thermometer sequencer (scratch run power_thermo_tt) read 480 for code 416. Between 8 ns
   and 71 ns after the falling clock edge of cycle 4 ngspice took one step of 63 ns, while the
   comparator integrated, and in it the storage node QI of the closed latch 3 went from 0 to
   1.80 V with its enable, R, SB and the decision line all still. The latch's nodes hold about
   2 fC, well under the default chgtol of 10 fC. On a copy of that deck chgtol 1e-15 held the
   bit in 32 minutes of CPU against 21, 1e-16 held it in 41 minutes, and method gear lost
   several bits earlier (scratch runs chg15, chg16 and gear). No setting cured it in general,
   though. On the final sequencer the deck at chgtol 1e-15 flipped a latch in the warm-up
   conversion, and with the KLU solver it read 480 for 416 at the default chgtol and 446 for
   416 at 1e-15. The committed deck at the default chgtol converted all four codes exactly on
   the final sequencer (scratch run power_v3_tt). Every deck therefore keeps the default
   chgtol, and the power bench's post, which stops on a wrong code, is what catches a flip.

Sequencer
---------

Random flop flips at transistor level
   With a plain pulse clock of 2 ns edges, flops of the gate-level sequencer took wrong
   states at random: lost or doubled tokens, flops changing on the falling edge, a stuck
   synchroniser and missing done pulses. Neither the integration method (trap or gear), nor
   reltol down to 1e-5, nor trtol or chgtol, nor the kit's extracted cells cured it, and a
   full run with a 5 ns step limit passed but took about 1040 s of CPU. Short runs of the
   sequencer's block bench at tt traced it to the time steps. At most rising edges ngspice
   put points 0.2, 0.6, 1.4 and 2.0 ns into the edge, so the clock crossed mid-supply inside
   one 0.8 ns step. At 4 of the 39 rising edges it put no point inside the edge at all and
   stepped about 25 ns from its start. At one of these, at 275 us, the synchroniser released
   the reset of 30 flops in the same step as the clock edge, and the st1 flop took its D
   input of 1 instead of staying reset, which doubled the token for a conversion and lost
   done. Giving every kit transistor junction areas (ad and as of 0.29 um times W, with
   their perimeters) did not help: the same four edges were skipped and a st3 flop whose D
   and reset were both 0 came up 1. A PWL clock with corners only at the ends of each edge
   kept the ring right, but four dout bits failed to load at one edge. The flips are
   therefore numerical, from steps as long as the flops' switching, not from the missing
   junction areas. A clock with a corner every 200 ps through each edge and for 3 ns after
   it puts 42 to 48 points in every edge and gave no errors. The power bench and the
   sequencer's block bench take that clock from one include file, benches/clock.sp.

Thermometer state
   The one-hot ring of ten flops and the t register of eight were replaced by the sample flop
   and the t register alone, with st decoded from neighbouring t bits and a phase flop that
   checks the count of bit cycles. On the flow's clock tree of six clkbuf_2 and with 19 hold
   buffers, the first cut lost a bit of code 416 in the power bench (scratch run
   power_thermo_tt, see "Register bits lost to the truncation tolerance"). Without the tree,
   with the flow's tree step pointed at the reset synchroniser's clock, the power bench read
   367.35 nW (scratch run power_v2_tt). The review of the change found that a parked state
   is one sample upset away from a bit cycle, so sample is now kept twice. Synthesis merged
   the two copies even with a keep attribute, so the copy holds the complement. The review
   also found that the clock gate, now driving all twelve sinks, gave the core_clk port an
   edge of 1.1 ns at ss_cold and raised the lag of the core's clock buffer behind a line
   buffer to 0.46 ns against the 0.5 ns rule. One kit clock buffer in the RTL now carries the
   sequencer's own sinks, which cuts the lag to 0.27 ns (clock_lag bench). The flow removed
   that buffer before placement until ``flow/pre_floorplan.tcl`` marked it dont_touch.

Power counted without a converter check
   The power figure was once taken without checking that the converter converted, although
   a clock that upset the sequencer's flops would have stopped it. The power post now reads
   the codes of the four conversions in its window and fails unless each is within 1 LSB of
   its ideal code. The last of them is read when done falls at 535 us, so the run was
   lengthened from 530 to 540 us. The clock's 200 ps corners add time points, and the run
   took about 21 minutes on a shared machine and 13.6 minutes in an idle CI run.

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
   ``$countones`` of ``{st, sample}`` returned 8 for a ring with one token, so the sequencer
   bench copies the ring into a vector and counts its bits in a loop.

Power of the routed sequencer
   The power row first ran the synthesised gate netlist, about 60 kit cells. The stock flow
   then added a clock tree, hold repair and a buffer on each of the 39 ports, and the flow
   chose a clkdlybuf4s15_1 delay buffer for every port. With the routed netlist in its place,
   the power bench at tt read 392.03 nW against 365.25 nW. The ports need no buffers, since
   every input comes from a static inverter of the core and every output enters the core
   through its own kit buffer, so the flow now runs with DONT_BUFFER_PORTS. The tree builder
   then balanced one leaf of the clock tree with a bufinv_16 as a dummy load, and the power
   bench read 402.32 nW. With dummy loads turned off in the tree's arguments, the routed
   netlist has 72 cells and the power bench reads 382.04 nW (``signoff sim signoff/sar9.toml
   power --corner tt``). The power bench now runs the routed netlist (``make routed``).

Power bench run time
   The power bench is the longest single run in CI. A copy of its deck that also saved the
   sequencer's outputs (working tree of f20e68a, tt, seed 1, scratch run folder ref)
   took 1267 s of CPU while other ngspice runs shared the 8 cores. ngspice accepted
   26,111 time points and rejected 3,072 in 106,847 Newton iterations, and spent 61 % of its
   time loading the devices, 22 % factoring and 7 % solving. The points gather at the clock,
   whose PWL had a corner every 200 ps through each 2 ns edge and for 3 ns after it. Every
   corner is a breakpoint, after which ngspice restarts at a tenth of the step with first-order
   integration. The two edges of each cycle took 33 % of the points and the 3 ns after them
   30 %. The sequencer's flops and buffers switch 1.6 to 1.9 ns into the rising edge, and the
   comparator's regeneration and the register's write are over 0.5 ns after the falling edge
   ends. The next 100 ns after the edges took 15 %, and the quiet stretches between edges,
   through the hold, 22 %, about 5,000 of them at the 100 ns cap that the print step sets.

   Each setting was first tried on a 60 us copy of the deck (reset, the first sample and the
   first decisions), and those that saved time were run in full. A setting is kept only if
   total_nw moves by at most 0.5 nW, the four codes stay, and each of the sequencer's outputs
   that the core takes (sample, conv, st1 to st9, t1 to t8) switches at the same clock edge as
   in the copy of today's deck over the whole run. The baseline is ``signoff sim
   signoff/sar9.toml power --corner tt`` on the unchanged deck (run folder base), which read
   382.04 nW and codes 30, 416, 160 and 481. The copy of today's deck wrote its table with
   ngspice's default eight digits, which round the time column, and read 382.01 nW from the
   same time points as the baseline, so the later copies write ten digits, as the bench's own
   runs do. The run folders named below are scratch folders.

   =====================================  ===================  =====  =======  ==========  ========  ===========  ====
   Whole run                              Run folder           CPU s  Change   Iterations  total_nw  Codes        Kept
   =====================================  ===================  =====  =======  ==========  ========  ===========  ====
   Copy of today's deck                   ref                  1267            106,847     382.01    baseline's
   Maximum step 1 us                      f_tmax1u             1155   -8.8 %   96,162      382.02    same         yes
   No corners after the falling edge      f_k4                 1202   -5.1 %   97,957      382.11    same         yes
   Corners only through the edges         f_k3                 1035   -18.3 %  88,760      381.23    same         no
   Maximum step 1 us, chgtol 1e-13        f_tmax1u_chgtol      805    -36.4 %  67,305      383.22    first is 31  no
   Both kept settings                     f_k4_tmax1u          1200   -5.3 %   87,191      382.13    same         yes
   Both kept settings, trtol 10           f_k4_tmax1u_trtol10  928    -26.7 %  80,763      381.95    same         yes
   =====================================  ===================  =====  =======  ==========  ========  ===========  ====

   ============================================  ===========  =====  =======
   60 us copy                                    Run folder   CPU s  Change
   ============================================  ===========  =====  =======
   Copy of today's deck                          s_ref        124.5
   Maximum step 1 us                             s_tmax1u     112.3  -10 %
   Gear integration, order 2                     s_gear       145.4  +17 %
   trtol 10                                      s_trtol10    114.0  -8 %
   chgtol 1e-13                                  s_chgtol     91.7   -26 %
   abstol 1e-11 and vntol 1e-5                   s_abstol     132.8  +7 %
   Corners only through the rising edge          s_k1         105.0  -16 %
   No corners through or after the falling edge  s_k2         108.7  -13 %
   Corners only through the edges                s_k3         91.7   -26 %
   Copy of today's deck, run again               s_ref2       121.3
   Today's deck saving only what the post reads  s_lean       136.7  +13 %
   ============================================  ===========  =====  =======

   CPU time moves with the machine's load, so the iteration count is the steadier figure. The
   run with both kept settings took 18 % fewer iterations than the copy of today's deck but
   only 5 % less CPU, as it ran beside more of the other runs, at 13.8 ms an iteration against
   11.9 ms.

   In every full run the sequencer's outputs switched at the same clock edges as in the copy of
   today's deck, 193 transitions in all, within 0.4 ps, except with the looser chgtol, which
   moved them by up to 33 ps. Without the corners after the rising edge, total_nw fell by
   0.81 nW. Nearly all of it came where sample_d falls, 48 ns after the clock edge that ends
   sampling, and the bottom plates leave the input for vref or ground. No breakpoint marks that
   event, the run entered it with different steps, and the reference gave 2 % less charge
   there. The corners after the rising edge therefore stay. The looser chgtol turned the first
   code from 30 to 31, as a coarse step can at a residue of 2 mV (see "Last bit lost at
   mid-scale"). Gear integration and the looser abstol and vntol took longer. A trtol of 10 on
   top of both kept settings moved total_nw by 0.18 nW from them and by 0.09 nW from the
   baseline, kept the codes, moved the sequencer's edges by at most 3.9 ps and took 7 % fewer
   iterations, so it was kept as well. Saving 24 more vectors, as the copies did, left the time
   points and iterations as they were. The 60 us copy that saved only what the post reads took
   13 % more CPU than the one that saved all, so the saved vectors are no lever, and a single
   run's CPU time carries about 10 % of noise from the load.

   We read the waveforms of the runs with the kept settings against the baseline at the rising
   edges at 305 and 525 us, the falling edge at 310 us and the end of sampling at 135 us. The
   sequencer's outputs, comp_clk and the supply current at the edges lie on the baseline's, and
   the supply current of the comparator and the register has settled before the falling edge's
   corners would have ended. With 1 us steps the reference current's recovery after a switch, an
   exponential of 1 us through the 10 ohm source resistor, is drawn in steps of about 0.5 us and
   stays within a few percent of the baseline's curve, also with trtol 10. Between edges the
   baseline's supply current rings by about 20 uA from point to point, as trapezoidal
   integration does (see "Clock current ringing"). The rings average out over the window, and
   the longer steps mostly remove them.

   The bench keeps a maximum step of 1 us and a trtol of 10, and the clock drops its corners
   after the falling edge. With the maximum step and the new clock, ``signoff sim
   signoff/sar9.toml power --corner tt`` read 382.13 nW and the same four codes in 1168 s of CPU
   and 19.5 minutes, and with trtol 10 as well 381.95 nW and the same codes in 869 s and 14.5
   minutes, against 382.04 nW, 1351 s and 22.6 minutes for the unchanged deck, each with its
   post (run folders final, final_trtol and base). The three accepted 18,592, 17,300 and 26,111
   time points. The sequencer's block bench at tt with the new clock printed errors = 0,
   done_count = 3, sequencer_nw = 74.528 and clock_nw = 0.55319, against 0, 3, 74.582 and
   0.55385 with the old clock, in 118 s of CPU instead of 151 s (run folders gates_final and
   gates_base). The register energy bench, which takes the same clock, read 1175.3, 1334.3,
   2509.7 and 2547.4 fJ for the SSI register and 1437.7, 828.84, 2266.6 and 2302.3 fJ for the
   kit latches with the new clock (run folder energy_new), the same as the datasheet's figures
   to the digits that it prints. It was not run with the old clock alongside.

Cold static current of the sequencer
   With the clock stopped in cycle 1 of a conversion, the routed sequencer drew 76.4 nA at
   ss_cold against 1.4 nA at tt. A scratch copy of the power bench with each kit cell's
   supply through its own 0 V source, the clock held high from 35 us and the current taken
   from 80 to 120 us (run folder r_split_high_ss, commit 5754dda), put 37.7 nA on each of the
   two hold buffers that the flow placed on the synchronised reset (xhold7 and xhold8,
   dlygate4sd3_1), and at most 0.03 nA on any other cell. The clock held low gave the same
   (r_split_low_ss). The converter's supply drew 77.2 nA in both.

   The cause is the kit's model, not the circuit. Every node of the two buffers sat within
   0.3 mV of a rail, and the same cell alone with clean rail inputs and an inverter load drew
   37.7 nA at ss_cold with its input high or low, 0.014 nA at tt and 0.062 nA at ff_hot (run
   folders r_dly_CORNER). The current flows through whichever of its two long PMOS is off
   (pfet_01v8_hvt, W 0.42, L 0.5, X1 and X6 of the cell). Such a device alone, with its gate
   on its source and 1.62 V across it, passes 37.8 nA at ss_cold against 2.4 pA at tt. At the
   ss corner it does so at any temperature (18 nA at -40 C, 140 nA at 27 C, 316 nA at 70 C),
   so this is the ss corner's model and not the cold. ngspice selects bin phighvt_model.45 of
   the continuous models (models_fet.spice, L 0.5 to 1 um, W 0.42 to 0.55 um) and reports
   these thresholds at ss_cold (run folder r_bin45_ss_cold):

   =========  ==========  ========  ==================
   W (um)     L (um)      Vth (V)   Off current
   =========  ==========  ========  ==================
   0.42       0.50        0.009     37.8 nA
   0.42       0.51        -351      14.6 uA
   0.42       0.52        -0.21     566 nA
   0.42       0.54        1.02      1.8 pA
   0.42       0.60        1.10      1.8 pA
   0.45       0.50        1.05      1.8 pA
   =========  ==========  ========  ==================

   At tt the same bin gives 0.96 V at W 0.42 and L 0.5. The bin's threshold diverges near its
   narrow, short corner once the ss parameters apply, and a copy with the ss threshold shift of
   this device set to its tt value still read 74 nA (run folder r_show_sw_vth0). We did not
   trace the divergence to one term of the bin. An off-current run of every device size in the
   sky130_fd_sc_hd netlists at ss_cold (run folder r_geoms_ss_cold) found no other size above
   2.4 pA, near the 1.6 pA that the solver's gmin passes at 1.62 V, and dlygate4sd3_1 is the
   library's only cell with this device.

   The flow now lists dlygate4sd3_1 among its cells not to use (flow/config.mk). Hold repair
   took clkdlybuf4s50_1 for the same two buffers, the rest of the routed netlist is unchanged,
   and the flow reads no violations, 8.170 ns of setup slack and 0.143 ns of hold slack. The
   split copy with the new netlist read 0.98 nA for the sequencer and 1.79 nA for the
   converter's supply at ss_cold with the clock high (r_split_high_ss_fix), 0.98 and 1.77 nA
   with it low (r_split_low_ss_fix), and 1.36 nA for the sequencer at tt and 6.0 nA at ff_hot.
   None of our own cells uses pfet_01v8_hvt at W 0.42 with L from 0.5 to 0.54 um, and a new
   device size is checked at ss_cold before it is taken.

Power-down logic
   The first constraints of the power-down (commit 028280a) listed core_clk among the core
   lines. The flow routed with no violations but read -4989.9 ns of setup slack and -1.14 ns of
   hold slack at the slow view (scratch run flow_first_cut), both on the core_clk port. As a
   data output it was timed from the falling edge of the clock to the next rising edge, and its
   rising edge, which leaves the clock gate 1.1 ns ahead of the registers' mean clock arrival,
   was held to that arrival. What the core needs is an order. The SSI enables and the
   comparator clock, en_k = !clk_core & st_k and comp_clk = !clk_core & conv, close only once
   the rising edge of core_clk has passed the core's clkbuf_2, so st and conv must change after
   it. The core lines are therefore also timed from the arrival of core_clk at its port, taken
   as the reference pin of their output delays. They must change no earlier than 0.5 ns after
   it, which covers the 0.37 ns by which the core's clkbuf_2 on about 70 fF lags a buf_2 on an
   st line on 25 fF at the slow view (Liberty alone, scratch run bufs), and settle within 10 ns
   of it. Each edge of core_clk is bounded
   to 10 ns from the registers' clock, its port has no hold check, and the constraints of the
   other ports are as they were.

   A generated clock on the core_clk port was tried first. check_setup still listed the port
   as an unconstrained endpoint, and in the flow's own OpenROAD run, which loads both views, the
   hold check took the generated clock's latency from the slow view and the data from the fast
   one. The core lines read -1.32 ns of hold slack after the clock tree, hold repair inserted
   102 buffers, and the step stopped at the resizer's buffer limit (scratch runs flow_try1 and
   flowdbg, working tree of 028280a).

   With the reference pin the stock tree timed clean, 7.227 ns of setup slack and 0.101 ns of
   hold slack with no routing violations (scratch run flow_v2, commit 076857f). The tree
   builder had, however, balanced the four synchroniser flops on the free-running clock against
   the gated flops with a chain of 11 delay buffers, beside 6 more tree buffers on clk, and all
   17 run through sleep. Liberty power at tt with the clock running put 71.7 nW on them, against
   18.2 nW on the four synchroniser flops and 11.5 nW on the clock gate, while the whole mode
   is budgeted at 20 nW. With -delay_buffer_derate 0 the builder still inserted 12 delay
   buffers (scratch run varA). The tree is now built on the gated clock alone (-clk_nets
   core_clk in flow/config.mk), so clk drives the four synchronisers and the gate's clock pin
   directly. Hold repair instead delays the synchronised reset and pd, which switch only at a
   reset or a pd edge, and eight core lines, which switch once or twice a conversion, with 12
   buffers. The flow reads 6.503 ns of setup slack, 0.077 ns of hold slack at the fast view and
   no routing violations, and the routed netlist has 96 cells against 105 (scratch run varB and
   ``make routed`` at commit 69d8173).

   A scratch copy of the sequencer's block bench at tt ran each routed netlist with pd raised
   at 302.5 us and read the sequencer's supply from 340 to 390 us, where the ring is parked.
   The netlist of the first constraints drew 56.41 nW there and 141.78 nW while converting
   (scratch run gates_first_sleep_tt), and the netlist of 69d8173 13.52 nW and 97.72 nW
   (gates_final_sleep_tt). Run without pd, the same bench on the new netlist read no errors
   and three done pulses (gates_routed_tt).

   In the sequencer bench core_clk read unknown through the first high phase, since rst_n
   started low without an edge and the clock gate's latch kept an unknown enable until the first
   rising edge. The bench now asserts rst_n 1 ns into the run. The planted ring fault applied
   40 lines below its hunk's place after the power-down was added, and its line numbers were
   brought up to date. With it the sequencer bench reads 16 failures, two for each of the eight
   ring upsets.

DAC array
---------

Tables from the DAC mismatch bench
   The simulation's setup defines a two-argument function ``max``, so ``max`` of one vector
   fails with "no function as max with that arity", and the deck uses ``vecmax``. The INL and
   DNL vectors differ in length and have no common scale, so ``wr_singlescale`` is refused.
   The deck sets each vector's scale with ``setscale`` before ``wrdata``.

Charge steps read solver error
   The first weight bench stepped each group from 0 to 1 V with a 1 ns edge and integrated
   the top-plate source's current. At tt it read errors of up to 0.63 LSB, where the
   extracted coupling predicts about 0.02 LSB. The kit's MIM model and the extracted wiring
   are linear capacitors, so the weight benches drive one node at a time with a 1 V AC
   source at 1 MHz and read each capacitance from the top-plate source's current.

Cell named after its folder
   Saving with ``save build/layout/dac_array`` gave the GDS cell the name
   build/layout/dac_array. The script now moves into the output folder before it saves the
   cell and writes the GDS.

Dummy ring without a port
   Tying the dummy ring to a new VSS port would have changed the subcircuit that sar9_core
   instantiates. One substrate tap ties the ring's m3 sheet to the substrate instead. Magic
   extracts the shorted dummies on the substrate net, LVS drops them, and dac_array keeps
   its 20 ports.

Cross coupling between the two sides
   In the converter a group's weight is its capacitance to its own top plate less its
   capacitance to the other side's, so the row group_weights judges that differential
   weight, normalised to the side's sum of differential weights (a coupling shared by every
   unit is then a gain error and is left out). In the first drawing each column's m4
   top-plate strip ran along the edge facing the other side's column, 1.5 um from its m3
   bottom plates, and the extraction gave every group about 0.02 fF per unit to the other
   top plate (2.56 fF for BN1, 0.14 LSB of its weight when normalised to the own
   capacitances). Every odd column is now mirrored so that each strip faces a column of its
   own side, and a grounded m4 shield, tied to the dummy ring, runs down each gap between a
   p and an n column. The largest coupling from a bottom plate to the other top plate fell
   to 0.028 fF, and the top plates' coupling to each other from 43 to 16.5 fF.

Crossings
---------

Folder of a run with a moved supply
   ``signoff sim --at vdd=1.62`` writes its run under ``ff_hot_vdd_1.62`` rather than
   ``ff_hot``, so the first ``make crossing-dc-codes`` ended with an error after a good run,
   when it read the post log. The target now reads it from the longer name.

Model
-----

Trip search bounded by its first span
   The DNL levels were first bisected within 0.25 V of their ideal values, and the
   comparator's trip point searched over +-200 mV. With the length slip described below, the
   comparator tripped at -330 mV, and the level bisection stopped the model bench with an
   error, so it printed no SNDR at all. The trip search now starts from a span of +-600 mV,
   and the levels are bisected over +-2.4 V, so such a comparator prints a poor SNDR instead.

Input-pair width slip moves the offset too little
   With one input device typed at a tenth of its twin's width (W 1.5 against 15), the trip
   search at ss_cold read 14.4 mV at a 2 mV common mode and 9.9 mV at 0.55 V. The narrow
   device's drain capacitance falls with its current, so the integration nodes still race
   nearly evenly. That offset is 3 LSB, inside the 14 LSB of headroom of the -0.5 dBFS sine,
   and the SNDR row would not see it. The same device drawn from the high-threshold symbol
   read 74 mV and 65 mV, and an SNDR of 51.3 dB, a fail by too narrow a margin to serve as a
   planted fault. With L 0.2 in place of 2 it read -330 mV, which is the planted fault
   comparator_input_length.

Top plates unequal in parasitic
   At ss_cold the drawn array with its loads gives the p-side top plate 143.8 fF of
   parasitic and the n side 140.0 fF. The two plates are attenuated differently, so their
   difference moves with the common mode by 0.6 mV per volt, and the MSB decision, taken at a
   0.58 V common mode, trips 0.36 mV low. The model carries this, and it is the largest DNL
   on the model without mismatch (0.09 LSB at code 256).

Trip decisions lean on the decisions before them
   A first draft of the faster trip search ran a successive approximation of 15 decisions
   and then a rising staircase of six steps of 25 uV. In scratch runs with the model bench's
   header for ss_cold, mismatch sample 1, at the 2 mV common mode, that staircase decided
   high, low and then high four times, so it failed. A
   staircase of 25 uV steps from -1.9 mV, after one low decision at -2.4 mV, turned high at
   -1.625 mV, fell back to low at -1.575 mV and turned high again from -1.55 mV. The same
   inputs, each after a decision at -2.4 mV, turned from low to high once, between -1.625
   and -1.600 mV. Changing only how the search source held its decisions moved the result at
   0.55 V by 32 uV, so the trip point is defined to a few tens of microvolts at reltol 1e-5.
   Each fine decision of the search now follows a low decision 750 uV below the
   approximation's result, and the fine window is 110 uV wider on each side than the
   approximation's last bracket.

Scratch runs without the run's ngspice settings
   A copy of the trip deck run by hand with ngspice, outside signoff, started from an
   operating point with the comparator's output latch at mid-supply (q at 0.74 V, qb at
   0.75 V), and its search turned at +2.43 mV where the model bench's run of the same deck,
   corner and seed turned at -1.60 mV. signoff points ngspice at a .spiceinit of its own
   (``SPICE_USERINIT_DIR``, the ``spice`` folder of the run folder), which among other
   settings selects HSPICE compatibility, and the hand run lacked it. We did not find which
   setting moves the operating point. Scratch runs of a block deck now set
   ``SPICE_USERINIT_DIR`` to the spice folder of a run folder.

CPU time of a deck
   ``rusage`` in ngspice 45 as built here counts wall time. Two copies of a short deck pinned
   together to one processor each reported 27.8 s of analysis time, while ``/usr/bin/time``
   counted 13.9 s of user and system time for each. The trip deck therefore reads its CPU
   time from ``/proc`` with a ``shell`` command. ngspice's ``shell`` drops single quotes,
   substitutes words that begin with ``$`` and takes ``<`` as a redirection, so that command
   is written in double quotes, without ``$`` or ``<``.
