SAR9 datasheet
==============

SAR9 is a 9-bit differential successive-approximation ADC for SKY130, delivered as hard IP for
a wearable biosignal chip. It converts at 10 kS/s from a 100 kHz clock and draws 372 nW from
its 1.8 V supply and its 1.2 V reference at the typical corner. Full scale is ±1.2 V
differential, so one LSB is 4.6875 mV. The input is sampled on the bottom plates of a
binary-weighted array of 256 MIM units a side, which is switched monotonically between ground
and the reference. A PMOS-input StrongARM comparator decides each bit. The bit register and
the switch control are soft-supply inverters (SSI, Y = !A & B) after the maximal-simplicity SAR
of the soft-supply inverter thesis, and a sequencer of sky130_fd_sc_hd cells steps the
conversion.

Block diagram
-------------

::

   vinp --[T-switch]-- bus_p --[SSI 4-1 mux x9]------------------------ DAC p, 256 units -- top_p --+
   vinn --[T-switch]-- bus_n --[SSI 4-1 mux x9]------------------------ DAC n, 256 units -- top_n --+
   vref, ground ---------------------------^                                                         |
                               select = t_k & q_k (n side), t_k & qb_k (p side)   [sampler] top reset
                                           ^                                                         |
   core_clk --[en_k = !clk & st_k]--[SSI register, 9 D-latches]<-- dec <--[StrongARM, NOR SR latch]<-+
     ^                                 | q[8:0]                        ^ comp_clk = !clk & conv
     |                                 v
   clk, pd --[sequencer, clock gate]-- sample, conv, st[9:1], t[8:1] --[20 kit buffers]--> core
              dout[8:0], done --> outputs

The top-level subcircuit is ``sar9`` in ``spice/sar9.spice``. It holds the gate netlist of the
sequencer and the analog core ``sar9_core``. The core's clock, core_clk, is the sequencer's
clock after its kit clock gate, so the core stops with the sequencer in power-down.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 56

   * - Port
     - Direction
     - Level
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - One supply for the analog core, the SSI logic and the sequencer
   * - vref
     - supply
     - 1.2 V
     - Reference. Every bench feeds it through 10 ohm with 100 nF of board decoupling
   * - vinp, vinn
     - analog input
     - 0 to 1.2 V each
     - Differential input, sampled in cycle 0
   * - clk
     - input
     - CMOS
     - 100 kHz, 50 % duty cycle
   * - rst_n
     - input
     - CMOS
     - Active low, asserted asynchronously and released through two flops
   * - pd
     - input
     - CMOS
     - Power-down, high to sleep, asynchronous and taken through two flops
   * - dout[8:0]
     - output
     - CMOS
     - Offset binary, 0 at -1.2 V and 511 at +1.2 V, loaded at the start of cycle 0
   * - done
     - output
     - CMOS
     - High for cycle 0 after a complete conversion. Read dout on its falling edge

Code c has its centre at vinp - vinn = (c - 255.5) x 4.6875 mV.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Condition
     - Range
     - Note
   * - Supply vdd
     - 1.62 to 1.98 V
     - 1.8 V nominal
   * - Temperature
     - -20 to 70 C
     -
   * - Reference vref
     - 1.2 V
     - every figure below is taken at 1.2 V
   * - Clock
     - 100 kHz
     - 10 cycles a conversion, 10 kS/s
   * - vinp and vinn, each
     - 0 to 1.2 V
     -
   * - Differential input
     - -1.2 to +1.2 V
     - full scale
   * - Input common mode
     - 0.15 to 0.75 V
     - tt only, see below
   * - Input source resistance
     - 1 kohm
     - as in every bench

During cycle 0 each input charges its side's 256 units of 20.3 fF through its T-switch, and
every bench drives it through 1 kohm.

Both inputs must stay inside 0 to 1.2 V, so an input of differential amplitude V allows common
modes from V/2 to 1.2 V - V/2, and a full-scale input needs exactly 0.6 V. Within that, the
common mode is limited by the top plates. Every group is grounded on exactly one side by the
last decision, so the two top plates then add up to 2 vref - (vinp + vinn) - 255/256 vref and
each sits about 0.6 V less the input common mode from ground. The input_common_mode run at tt
converted the centres of codes 77, 256 and 437 as below.

.. list-table::
   :header-rows: 1

   * - Input common mode
     - Codes converted
     - Top-plate common mode before decision 9
     - Largest code error
   * - 0.15 V
     - 256
     - +442 mV
     - 0
   * - 0.45 V
     - 77, 437
     - +149 mV
     - 0
   * - 0.60 V
     - 256
     - +2 mV
     - 0
   * - 0.75 V
     - 77, 437
     - -145 mV
     - 0
   * - 1.05 V
     - 256
     - -374 mV
     - 11 LSB (code 267)

At 1.05 V the top plates sat at -375 mV, about 60 mV above the -438 mV that a straight line
through the other four common modes gives, so charge reached them while they were below
ground. The reset switches' drain junctions are the likely path, but no run has isolated it.
The limit therefore lies between 0.75 and 1.05 V at tt. The other corners were not run, and
at ff_hot a junction conducts at a smaller forward bias, so we state the range as 0.15 to
0.75 V at tt only. Codes 77 and 437 at 0.6 V are dc_codes inputs
and converted exactly at every corner.

Conversion timing
-----------------

One conversion takes ten clock cycles. Cycle 0 samples the input, and cycles 1 to 9 each decide
one bit, MSB first. State changes on the rising clock edge and the comparator fires on the
falling edge. Latch k is transparent while en_k = !clk & st_k is high and closes on the next
rising edge. A decided bit moves its group with t_k on the rising edge of the next cycle, which
leaves half a cycle (5 us) to settle before the next decision. The hold runs from the rising
edge of cycle 1 to the last decision, 85 us.

::

              0         1         2         3              9         0
    clk       /~~~~\____/~~~~\____/~~~~\____/~~~~\____ ... /~~~~\____/~~~~\____
    sample    /~~~~~~~~~\_____________________________ ... __________/~~~~~~~~~
    sample_d  _/~~~~~~~~~\____________________________ ... ___________/~~~~~~~~
    conv      __________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~ ... ~~~~~~~~~~\_________
    st1       __________/~~~~~~~~~\___________________ ... ____________________
    st2       ____________________/~~~~~~~~~\_________ ... ____________________
    st9       ________________________________________ ... /~~~~~~~~~\_________
    t1        ~~~~~~~~~~\_________/~~~~~~~~~~~~~~~~~~~ ... ~~~~~~~~~~~~~~~~~~~~
    t8        ~~~~~~~~~~\_____________________________ ... /~~~~~~~~~~~~~~~~~~~
    comp_clk  _______________/~~~\_____/~~~\_____/~~~\ ... _____/~~~\__________
    en1       _______________/~~~\____________________ ... ____________________
    en9       ________________________________________ ... _____/~~~\__________
    dec       ================X=========X=========X=== ... ======X=============
    done      ________________________________________ ... __________/~~~~~~~~~
    dout      ======================================== ... ==========X=========

sample_d is sample delayed by the sampler, so the top plates are reset before the bottom plates
reach the input and released before they leave it. The t lines stay high through cycle 0 and
clear at the start of cycle 1, so a group leaves the input bus for vref without passing through
ground. The first cycle after rst_n is released is a full sample cycle, and done stays low
after a partial conversion.

The sequencer holds its state in the sample flop and the t register itself, which fills by one
bit at each edge of a conversion, and decodes each st line from two neighbouring t bits. A phase
flop and a second copy of sample check that nine bit cycles followed a whole sample cycle, so
a single upset of any state flop keeps done low for the conversion that it hits, and the state
is back in cycle 0 within one conversion.

Power-down
----------

pd stops the converter between conversions, for rates below 10 kS/s. It is asynchronous and
enters through two flops on clk. Once the second flop has taken it, the next rising edge
returns the sequencer to cycle 0 from whatever cycle it was in, and the conversion in progress
is abandoned without done. The kit clock gate (sky130_fd_sc_hd__dlclkp_1) then stops the clock
of the sequencer's other flops and of the core in the low phase after that edge. If that edge
ends a conversion, done rises on it as usual, and the gate closes one cycle later, after done
has fallen. In sleep only the two pd flops and the latches of two clock gates are clocked, the
main gate and the one that stops the reset synchroniser's two flops once they have released a
reset. rst_n sets the pd flops, so the clock stays stopped through a reset, and opens the
synchroniser's gate, so a reset in sleep completes. After the release the converter starts
with a full sample cycle from the second edge, as before, but only if pd is low by then.

When pd is raised mid-phase, the sequencer parks on the third rising edge after it. The usual
way to duty-cycle is to raise pd once done has risen, which lets the sequencer run two cycles
of the next conversion before it parks, and to read dout when done falls as usual. A pd pulse
that meets no rising edge of clk is ignored.

.. list-table:: State in sleep
   :header-rows: 1
   :widths: 30 70

   * - Block
     - State
   * - Sequencer
     - sample high, conv and st[9:1] low, done low, dout held. t[8:1] keeps the groups of the
       abandoned conversion. rst_n still clears dout, and the clock stays stopped through it
   * - Core clock
     - core_clk low, so every SSI enable and comp_clk are low
   * - Comparator
     - In reset. The NOR SR latch holds the last decision
   * - Register
     - Closed, holding the bits of the last or the abandoned conversion
   * - Sampler
     - Both top plates held on ground by the weak reset stacks. The strong reset is off
   * - Muxes, T-switches and DAC
     - Every bottom plate on its input bus, and both T-switches on
   * - Reference
     - No group on vref, only leakage

No node of the core floats. Each input stays connected to its side of the array, 256 units of
20.3 fF and the bus, through its T-switch, so after the first few microseconds of sleep it
draws only leakage, and a source that changes during sleep charges that capacitance. A fast
step also moves the top plates until the reset switches pull them back, and in sleep only the
weak reset stacks hold them. In a trial of the literal duty-cycled run, before the strong reset
was added, an input step of 0.9 V in 100 ns during sleep took the top plates to +0.42 and
-0.40 V for about half a microsecond (design notes, "Power-down power"). A plate below about
-0.4 V forward-biases its reset switches' drain junctions. A source that moves during sleep or
in the second half of cycle 0 should slew no faster than about 1 V/us, which by hand estimate
keeps the plates within about 50 mV of ground through the weak stacks' 10 kohm. The
converter's own sampling edges keep the plates above -0.18 V with a 1 kohm source (row
lowest_top).

When pd falls, the first rising edge of clk after the fall starts the count. The second flop
takes the fall one edge later, the gate opens in the low phase after it, and the sequencer
leaves cycle 0 on the next edge. The input is thus sampled through the whole sleep and taken at the
rising edge two cycles after the first, and done for that first conversion rises N = 11
cycles after the first rising edge. Where the first flop misses a fall that comes close
before an edge, it is N + 1 = 12 cycles.

.. list-table:: Wake timing, counted from the first rising edge of clk after pd falls
   :header-rows: 1
   :widths: 20 80

   * - Edge
     - Event
   * - 0
     - The first flop takes pd low
   * - 1
     - The second flop takes it, and the clock gate opens in the low phase that follows
   * - 2
     - sample falls and the first conversion starts
   * - 11
     - done rises for that conversion, and dout carries its code
   * - 12
     - done falls, and the next conversion starts unless pd has been taken high again

The dc_codes bench raises pd in cycle 1 of a conversion and lowers it mid-phase 35 us
later, and its first conversion after the wake is one of its eight codes. The plot below is its
run at tt. The abandoned conversion's first three decisions show on the top plates, which
return to ground when the sequencer parks and stay there through the sleep. The d_cosim sequencer
of this bench drives the core's clock buffer from clk, so the plot shows clk rather than
core_clk.

.. image:: wake_tt.png

Performance
-----------

Every transistor figure is taken on the drawn DAC array, comparator, sampler and T-switches,
each extracted with capacitance only. Every kit cell, in the routed sequencer and among the
core's buffers, is simulated from the kit's own layout of the cell, extracted by Magic with its
junction areas and wiring, and the routed sequencer's nets carry the wire capacitance of the
flow's extraction. The SSI cells are schematics netlisted from xschem, and the upper levels
are SPICE with estimated wire loads between the blocks. The comparator's noise is an estimate
from ``.noise`` at its integration point, because ngspice has no periodic noise analysis.
Limits are the specification's, except in the rows marked as our own, and the margin is the
limit less the worst figure. The runs are listed under Runs below.

.. list-table::
   :header-rows: 1
   :widths: 28 10 8 8 8 10 14 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Margin
     - Source
     - Run
   * - Largest code error, eight DC inputs
     - 1 LSB
     - 0
     - 0
     - 0
     - 1 LSB
     - drawn blocks
     - CI
   * - The same, five fixed mismatch seeds, untrimmed
     - 2 LSB
     - 8 (open, see below)
     -
     -
     - missed
     - drawn blocks
     - CI
   * - Power from supply and reference at 10 kS/s
     - 400 nW
     - 372.19
     -
     -
     - 27.81 nW
     - drawn blocks, routed sequencer of laid-out kit cells
     - CI
   * - Power in sleep, clock running (nW, own row)
     - 20 at tt
     - 19.10
     - 13.13
     - 261.09
     - 0.90 nW at tt
     - drawn blocks, routed sequencer of laid-out kit cells
     - CI
   * - Power at 1 kS/s with pd between conversions (nW, own row)
     - 60
     - 69.15
     -
     -
     - missed by 9.15 nW (open)
     - drawn blocks, routed sequencer of laid-out kit cells
     - CI
   * - Differential droop over the 90 us hold near full scale
     - 2 mV
     -
     -
     - 0.0265
     - 1.97 mV
     - drawn blocks
     - CI
   * - Largest code shift under 100 mV supply ripple
     - 1 LSB
     - 0
     - 0
     - 0
     - 1 LSB
     - drawn blocks
     - CI
   * - Shift of the mean of four codes under ripple
     - 0.5 LSB
     - 0
     - 0
     - 0
     - 0.5 LSB
     - drawn blocks
     - CI
   * - Ripple-free codes 254 to 257 in order (own row)
     - yes
     - yes
     - yes
     - yes
     -
     - drawn blocks
     - CI
   * - Comparator input-referred noise (mV rms)
     - 1.0
     - 0.132
     - 0.111
     - 0.151
     - 0.85
     - drawn blocks
     - CI
   * - Comparator kick on the top plates (mV, own row)
     - 0.5
     - 0.169
     - 0.132
     - 0.272
     - 0.23
     - drawn blocks
     - CI
   * - The same at ss, -20 C and 1.98 V (mV, own row)
     - 0.5
     -
     - 0.191
     -
     - 0.31
     - drawn blocks
     - CI
   * - Lowest top plate as sampling starts and ends (mV, own row)
     - -180
     - -100.6
     - -77.8
     - -116.0
     - 64 mV
     - drawn blocks, 1 kohm source
     - CI
   * - DAC group weight error (LSB, own row)
     - 0.1
     - 0.0151
     - 0.0128
     - 0.0180
     - 0.082
     - extracted array alone
     - CI
   * - Comparator trip point without mismatch, 2 mV and 0.55 V common modes (mV, own row)
     - 0.2
     - 0.018
     - 0.018
     - 0.018
     - 0.18
     - extracted comparator alone
     - CI
   * - Off leakage from a top plate held at 1.15 V (pA, own row)
     - 60
     -
     -
     - 18.17
     - 41.8
     - extracted sampler alone
     - CI
   * - T-switch on-resistance at its peak, 0.86 V (kohm, own row)
     - 3.5
     -
     - 2.89
     -
     - 0.61
     - extracted T-switch alone
     - CI
   * - SNDR at -0.5 dBFS, 3916.015625 Hz, lowest of five seeds (dB)
     - 52 (54 stretch)
     -
     - 55.27
     -
     - 3.27 dB
     - model
     - CI
   * - SNDR, the same record without mismatch (dB, own row)
     - 52
     -
     - 55.32
     -
     - 3.32 dB
     - model
     - CI
   * - DNL, largest of five seeds (LSB, stretch)
     - 0.5
     -
     - 0.412
     -
     - 0.088 LSB
     - model
     - CI
   * - Model codes against transistor codes, eight inputs
     - 1 LSB
     - 0
     - 0
     - 0
     - 1 LSB
     - model, and the drawn blocks in the same dc_codes run
     - CI
   * - Code error of the first conversion after pd falls (LSB, own row)
     - 1
     - 0
     - 0
     - 0
     - 1 LSB
     - drawn blocks
     - CI
   * - Cycles from the first rising edge after pd falls to done (own row)
     - 11 or 12
     - 11
     - 11
     - 11
     -
     - drawn blocks, sequencer in Icarus
     - CI
   * - Sequencer bench failures, reset test unknown outputs
     - 0
     - 0, 0
     -
     -
     -
     - RTL and gate netlist
     - CI
   * - Sequencer flow: route violations, worst setup and hold slack
     - 0, 0 ns, 0 ns
     - 0, 6.299 ns, 0.078 ns
     -
     -
     - 6.299 ns setup, 0.078 ns hold
     - flow
     - CI

The model's figures come from the real-number model with the comparator's offset and noise,
the group capacitances and the leakage taken from block simulations at ss_cold for each of
the five mismatch seeds (``doc/model.rst``). The five SNDR figures lie between 55.27 and
55.45 dB, against 55.4 dB for an ideal 9-bit converter. The DNL of the five seeds reads 0.09
to 0.41 LSB. Before the comparator's tail was lengthened, one seed read 0.704 LSB at the MSB
transition, because that sample's comparator offset moved by 2.7 mV between the common modes
of the first and the last decisions. The flow's slack is taken at the kit's
ss, 1.60 V, -40 C and ff, 1.95 V, -40 C views with a 5 % derate, since the kit has no views at
the converter's own corners.

The rows marked as our own are not in the specification. The kick row holds the error budget's
0.1 LSB share for the comparator's turn-on, the group weight row the budget's share for the
drawn array, and the ordered-codes row catches a last capacitor that never moves, which the
code rows alone would pass. The second kick row holds the kick at the crossing of the supply
range where the bottom-plate switches once parted most. The lowest-top row keeps the reset
switches' drain junctions from conducting as sampling starts and ends, and the three block
rows come from the drawn blocks' own configurations. In the mismatch run one seed converted
all eight inputs 1 LSB high, as an input offset of a few millivolts does, and three converted
them exactly. The fourth seed converted seven exactly and read its wake input, code 290, as
298. Its top plates followed a correct conversion to a residue of 2.37 mV before decision 9
and then moved by 8 LSB in the last cycle, as bit 3's closed register latch let go. Closed
latches have let go in single long time steps before, and in other runs the same latch held,
so we take it for a solver error (design notes, "Register bits lost to the truncation
tolerance"). The row stays open until it is mended. The duty-cycled row misses by 9.15 nW and
stays open too. The kit cells' own junctions and wiring add to the energy of each conversion
and of its wind-down, and the pd flops and the latches of the two clock gates are still
clocked in sleep (see Power). The sleep row holds the plan's budget for the mode at tt and is
printed at the other corners, where leakage dominates at ff_hot. The duty-cycled row is
computed from the power bench's own run, as the Power section explains.

The droop run below was made on the design files of commit 607bb32, before the strong reset,
for its waveform, and printed the same 0.0128 mV as the CI run of that time.
The first 4 us of the trace carry the simulator's point-to-point ringing of about 1 uV while
the clock is high, and the step of 5 uV at 4 us comes as the comparator's clock rises, after
which the difference falls smoothly.

.. image:: droop_ff_hot.png
   :width: 640px

The model's spectrum below is that of the seed with the lowest SNDR (sample 5 at ss_cold), and
its linearity that of the seed with the largest DNL (sample 3), both from the CI run of commit
607bb32. The CI run of commit 0c4c5a1 gave the same lowest SNDR and largest DNL, from the
same two seeds. With the drawn blocks the lowest SNDR, 55.27 dB, comes from sample 3 and the
largest DNL, 0.412 LSB, from sample 4 (CI runs of commits 5c8a049 and 4114ba5), and the
plots were not drawn again.

.. image:: model_spectrum_ss_cold.png
   :width: 640px

.. image:: model_linearity_ss_cold.png
   :width: 640px

Power
-----

The converter draws from its supply and its reference. Every figure here comes from the whole
converter at transistor level, with the drawn DAC array, comparator, sampler and T-switches,
the sequencer as the flow routed it with its wire loads, and every kit cell from its extracted
layout. The figures at tt and the sleep power at every corner come from the CI run of commit
4114ba5, and the rest from ``make power-corners static-power`` on the same design files. Running
power is the average over four whole conversions of the power bench at 10 kS/s, of codes 30,
416, 160 and 481, from the first rise of sample to the fifth. Sleep power comes from the sleep
bench, which raises pd in cycle 1 of a conversion and reads the rails over four whole cycles
of sleep with the clock running. Static power comes from the static-power bench, which stops
the clock in cycle 5 of a conversion, first high and then low, and reads the rails once they
have settled. The larger of the two states is given, and the two differ by at most 3 %. The
runs are listed under Runs below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Running power at 10 kS/s
     - Energy per conversion
     - Sleep power, clock running
     - Static power, clock stopped
     - Static supply current
   * - tt, 1.8 V, 27 C
     - 372.19 nW
     - 37.2 pJ
     - 19.10 nW
     - 4.81 nW
     - 2.63 nA
   * - ss_cold, 1.62 V, -20 C
     - 298.51 nW
     - 29.9 pJ
     - 13.13 nW
     - 2.88 nW
     - 1.72 nA
   * - ff_hot, 1.98 V, 70 C
     - 591.71 nW
     - 59.2 pJ
     - 261.09 nW
     - 94.85 nW
     - 47.63 nA

The specification's power limit of 400 nW holds at tt. At ff_hot the running power is higher
because the logic switches faster and with more charge at 1.98 V, and about 95 nW of it is
leakage. A run with each block's supply through its own 0 V source, made on an earlier design,
put about 36 nA of it in the 18 muxes, whose minimum-length PMOS inverters stay
standard-threshold, and 6 nA in the routed sequencer. The register, the SSI selects and the
sampler use high-threshold PMOS, which took the static power at ff_hot from 336 nW to 95 nW
(design notes, "Static current").

Power-down and duty cycling
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In sleep the clock still reaches the two pd flops and the latches of the two clock gates. At
tt they take most of the sleep power, and the core leaks about 5 nW of it, as the static
power shows. At ff_hot leakage dominates. A run with each block's supply through its own
source, on an earlier design, put 210 nW of 263 nW in the 18 muxes, where sample_d holds three
minimum-length standard-threshold PMOS of each mux off with the whole supply across them
(design notes, "Sleep leakage at ff_hot"). In the hold state of a conversion the same muxes
leak through one such device each, which is why sleep leaks more than the static power at that
corner.

The power bench raises pd 2.5 us after done rises at the end of its window, the usual way to
duty-cycle, and runs on into sleep. From its run at tt in CI, one conversion takes 37.22 pJ,
the three cycles from the fall of done to the closed gate take 15.31 pJ, and sleep draws
19.10 nW. With one conversion every period T and pd high for the rest of it, the average
power is

    P = (E_conversion + E_wind_down + P_sleep (T - 13 clock cycles)) / T,

which at 1 kS/s gives 69.15 nW against the 60 nW of the duty_power row of our own, which is
therefore missed. The power bench at ss_cold and ff_hot gives 54.58 and 309.23 nW by the same
formula. The literal run of one conversion a millisecond, ``make duty-power``, woke the
converter twice with pd's edges mid-phase, converted both its codes (30 and 416) exactly and
read 69.64 nW over the period from one rise of done to the next. Its sleep read 19.16 nW over
815 us. The plot below takes the formula from 10 S/s up to 7.7 kS/s, where the 13 running
cycles fill the period, and marks the running power at 10 kS/s. It is computed from the
measured energies and sleep power, not simulated at each rate. Below about 100 S/s the average
is within a few nanowatts of the sleep power.

.. image:: duty_power_tt.png

The two cycles that the duty-cycling move spends on the next conversion can be saved. A pd
raised in the middle of cycle 7 is taken by the edge that ends the conversion, or by the one
after it, so the conversion ends with its done and the sequencer parks with it. Raised in
cycle 6, it can abandon the conversion in progress, and raised after cycle 7 it lets the
sequencer start the next conversion for one or two cycles. The sequencer bench raises pd in
every cycle and checks done and dout in each case, but the energy of this timing was not
simulated.

Power by block
~~~~~~~~~~~~~~

The breakdown bench runs the power deck on copies of the upper levels in which every block
draws from vdd, and every mux from vref, through its own 0 V source, and it checks that the
parts add up to the rails' power. At tt it read 371.09 nW from the rails, and the parts add up
to 371.10 nW. The rails read 1.1 nW below the power row's run, which has no such sources.

.. list-table::
   :header-rows: 1

   * - Part
     - Power at tt
   * - Reference (DAC switching)
     - 58.47 nW
   * - Routed sequencer
     - 129.28 nW
   * - Comparator
     - 94.95 nW
   * - Kit buffers of the 19 sequencer lines and the clock
     - 50.09 nW
   * - Muxes
     - 14.36 nW
   * - Switch-control SSIs
     - 0.48 nW
   * - Register (nine SSI latches, enables and comp_clk)
     - 8.07 nW
   * - Sampler
     - 13.30 nW
   * - T-switches
     - 2.10 nW
   * - Total
     - 371.10 nW

The extracted array needs about 55 nW of reference power for the power bench's four codes.
Its units alone need 34 nW, and the coupling between the bottom plates of one side adds most
of the rest, so little of the reference's 58 nW is lost in the switches. Most of the routed
sequencer's power is the clocking of its flops. With its layout a dfrtp_1 draws about 45 fJ
from the supply in a clock cycle with its data still (design notes, "Power judged on the kit's
pre-layout cells"), which is why the sequencer holds its state in twelve flops on the gated
clock and clocks its dout flops only as a conversion ends. Of the kit buffers, the core's clock
buffer takes 22.72 nW, the conv and sample buffers 6.27 and 2.68 nW, and each of the 17 st and
t line buffers about 1.1 nW.

Figure of merit
~~~~~~~~~~~~~~~

The Walden figure of merit is

    FOM = P / (2^ENOB fs), with ENOB = (SNDR - 1.76 dB) / 6.02 dB,

where P is the running power at tt and fs is 10 kS/s. The SNDR is the model's at ss_cold, so
the figure combines the typical corner's power with the slow corner's SNDR. With the lowest
SNDR of the five seeds, 55.27 dB, ENOB is 8.89 bits and the figure of merit is 78.5 fJ a
conversion step. The best seed, 55.45 dB, gives 76.9 fJ.

Duty-cycled at 1 kS/s, with the 69.15 nW of the duty_power row and the same lowest SNDR, the
figure of merit is 145.9 fJ a conversion step. It is nearly twice the running figure,
because sleep and the three cycles of wind-down cost nearly as much as the conversion itself.

Area
----

The DAC array, the comparator, the sampler and the T-switches are drawn, and
``tcl/device_area.tcl`` reads their sizes from the layouts. It estimates the other blocks of
the core from their netlists. Each transistor is given a footprint of (W + 0.4 um)(L + 0.6 um)
for its contacted diffusion and poly end caps, and the estimate is twice the sum of
footprints, MIM plates and kit cell areas (from the kit's LEF), to leave room for wells, taps
and wiring. The drawn comparator takes seven times its estimate, since its input pair is a
cross-quad with dummies and its integration and latch tracks run between shields.

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors
     - Kit cells
     - W x L (um²)
     - Area (um²)
     - How
   * - DAC array, 2 x 256 units and dummies
     - 0
     - 0
     -
     - 17227
     - drawn, 154.6 x 111.4 um
   * - Comparator
     - 29
     - 0
     - 66.9
     - 1604
     - drawn, 40.7 x 39.4 um
   * - Switch control and bottom-plate switches
     - 458
     - 0
     - 70.9
     - 929
     - estimated
   * - Sampler
     - 28
     - 0
     - 20.5
     - 634
     - drawn, 49.7 x 12.8 um
   * - T-switches, two
     - 14
     - 0
     - 25.0
     - 384
     - drawn, 8.0 x 24.0 um each
   * - Bit register
     - 239
     - 0
     - 15.1
     - 294
     - estimated
   * - Sequencer line buffers
     - 0
     - 20
     -
     - 200
     - estimated
   * - Core, without the sequencer
     -
     -
     -
     - 21272
     -

The sequencer is placed and routed by the flow bench at 30 % utilisation in a core of
2781 um², of which the cells take 1002 um² and fill the rest (the flow of the CI run of commit
4114ba5). With it the converter comes to about 24100 um².

The array takes 90 % of the core. The estimates only say that the rest of the core is small
beside it, and they stand until the core is drawn.

Bit register energy
-------------------

The register_energy bench drives the SSI register (``spice/sar_register.spice``: the comparator
clock, nine enables and nine SSI D-latches) with three conversions of the core's clocking
through the core's kit buffers and wire loads, and loads each output with its next stage. The
decision line toggles at every decision, so every latch changes state once a conversion. The
same register is built beside it from kit cells, with each enable a sky130_fd_sc_hd__nor2_1 of
clk and an inverted st_k, nine sky130_fd_sc_hd__dlxtp_1 latches and an inverter for each qb.
Each register's own supply and the buffers that drive its inputs are counted over the second
conversion, less the buffers' own energy, which a third set of buffers with the same wires
measures. The third conversion repeats the figure.

.. list-table::
   :header-rows: 1

   * - Register
     - Own supply
     - Inputs
     - Energy per conversion
     - Repeated conversion
     - At 10 kS/s
   * - SSI (sar_register)
     - 1.07 pJ
     - 1.51 pJ
     - 2.58 pJ
     - 2.62 pJ
     - 25.8 nW
   * - Kit latches
     - 2.18 pJ
     - 1.05 pJ
     - 3.23 pJ
     - 3.27 pJ
     - 32.3 nW

The SSI register takes about 20 % less energy than the kit-latch register at tt, with both
registers' kit cells taken from their extracted layouts. The SSI enables and comp_clk take
their charge from st_k and conv, which are their soft supplies, so the SSI register draws less
from its own supply but more through its inputs. Both registers hold about 240 transistors.

Changes from the high-threshold form
------------------------------------

In its high-threshold form the converter samples through high-threshold switches and runs at
1 kS/s. SKY130 has no high-threshold NMOS, so the converter was changed as follows.

Rate raised from 1 to 10 kS/s
   A plain switch drains the held charge at the fast hot corner. At 10 kS/s the hold falls to
   90 us, over which 2 mV on the top plates' 5.4 pF allows 120 pA of differential leakage.
   The droop at ff_hot is 0.0128 mV.

Reset switches built for low leakage
   Each top plate is reset through two stacked nfet_01v8 of W 0.42 um and L 0.5 um. The
   planted fault reset_switch_lvt puts a low-threshold device of W 3 and L 0.15 in that
   place, and the droop row fails on it. Beside each stack a strong nfet_01v8 of W 8 and L 0.5
   holds the plate only from the rise of sample to the fall of the clock in cycle 0, while the
   bottom plates move to the input. Without it the plates fell to about -0.86 V as sampling
   started. Its off current raises the droop at ff_hot from 0.013 to 0.027 mV.

PMOS-input StrongARM comparator
   Monotonic switching walks the top-plate common mode down to about 2 mV by the last decision
   at a 0.6 V input common mode, where an NMOS input pair would be off. The PMOS StrongARM
   resets its outputs low, so a NOR SR latch holds each decision through the reset.

A comparator kick that stays common mode
   The comparator's turn-on lifts both top plates by about 10 mV. In the first cut every group
   had the same small switches and the vref path was five times weaker than the ground path,
   so the plates on vref followed the kick and near the ends of the range it became a
   differential error of 1 LSB. The vref PMOS was widened from W 2 to W 10 um to match the
   ground path, its n-well sits on vref so that the body effect does not weaken it at a
   high supply, and the comparator's tail PMOS has L 4, which limits the tail to a few
   microamps. The kick then rises over the tens of nanoseconds of the integration, while the
   largest group's bottom plate settles through its mux with about 2 ns, so the plates on
   vref and on ground move alike and the kick stays common mode. Each mux drives its whole
   group.

SSI cells that feed only gates
   The thesis's D-latch (design II) and 4-1 mux feed one SSI's output into another as its soft
   supply, which loses charge to the load. Both cells were rebuilt with in-cell inverters and a
   NOR, and every SSI B input is a rail, the sample bus or a static CMOS output.

Low-threshold input gates
   A standard-threshold transmission gate reached 200 kohm near 0.8 V at ss_cold, so the
   T-switches and the muxes' bus gates use nfet_01v8_lvt and pfet_01v8_lvt. Their off current
   only loads the driven side.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - Run
     - Command
     - Design
   * - CI
     - ``.ci/run`` on a clean clone, which runs ``signoff run`` on ``signoff/sar9.toml`` at tt,
       ss_cold and ff_hot, five mismatch seeds at tt for the code rows, and five and one without
       mismatch at ss_cold for the model rows, and on the configurations of the four drawn blocks
     - commit 4114ba5
   * - input_common_mode
     - ``signoff sim signoff/sar9.toml input_common_mode --corner tt --out
       build/signoff/sheet_input_common_mode``
     - design files of commit 607bb32, which printed the same codes and top-plate common
       modes within 1 mV as the design files of commit a882d34
   * - register_energy
     - ``signoff sim signoff/sar9.toml register_energy --corner tt --out
       build/signoff/sheet_register_energy``
     - design files of commit 66548cc
   * - droop picture
     - ``signoff sim signoff/sar9.toml droop --corner ff_hot --out build/signoff/sheet_droop``,
       then ``make plot-droop``
     - design files of commit 607bb32
   * - power at ss_cold and ff_hot
     - ``make power-corners``
     - design files of commit 66548cc
   * - static power
     - ``make static-power``
     - design files of commit 66548cc
   * - power by block
     - ``make power-breakdown``
     - design files of commit 66548cc
   * - one conversion a millisecond
     - ``make duty-power``
     - design files of commit 66548cc
   * - wake and duty-cycle pictures
     - ``make plot-wake plot-duty``, on copies of the CI run's dc_codes and power folders at tt
     - commit 4114ba5
   * - area
     - ``make all``, then ``tclsh tcl/device_area.tcl``
     - design files of commit 7a1221b

The plots need gnuplot (Debian package gnuplot-nox). ``make plots`` draws all five, and the
droop, wake and duty-cycle plots run their own simulation when their run folder is missing.
