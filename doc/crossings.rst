Crossings of the corners
========================

The locked corners tie process, supply, temperature and passives together: tt at 1.8 V and
27 C, ss_cold with slow transistors, high passives, 1.62 V and -20 C, and ff_hot with fast
transistors, low passives, 1.98 V and 70 C. The specification's ranges (1.62 to 1.98 V, -20
to 70 C) also allow the crossings of these, such as slow and cold at the high supply, fast
and hot at the low supply, and passives that run against the transistors. Before the corners
count as closed, each block's shortest bench was run once at the crossings below, outside CI.

The crossings have their own configuration, ``benches/crossings.toml``, with the library of
the sign-off configuration and its own corners, each with vref at 1.2 V. It sits outside
``signoff/`` so that CI does not run it. ``make crossings`` runs every block bench at its
crossings, three ngspice runs at a time, into ``build/signoff/crossings/``, and
``make crossing-dc-codes`` runs the converter's dc_codes bench at ff_hot with the supply at
1.62 V. The block benches took 9 CPU minutes in all (4 minutes on three cores).

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - Supply
     - Resistors and capacitors
     - Blocks
   * - ``ss_cold_low_supply``
     - ss
     - -20 C
     - 1.62 V
     - typical
     - all six
   * - ``ss_cold_high_supply``
     - ss
     - -20 C
     - 1.98 V
     - typical
     - all six
   * - ``ff_hot_low_supply``
     - ff
     - 70 C
     - 1.62 V
     - low
     - all six
   * - ``ff_hot_passives_high``
     - ff
     - 70 C
     - 1.98 V
     - high
     - all six
   * - ``ss_cold_passives_low``
     - ss
     - -20 C
     - 1.62 V
     - low
     - all six
   * - ``sf_cold``
     - sf
     - -20 C
     - 1.62 V
     - typical
     - ssi, ssi_latch, ssi_mux4, tswitch
   * - ``sf_hot``
     - sf
     - 70 C
     - 1.62 V
     - typical
     - ssi, ssi_latch, ssi_mux4, tswitch
   * - ``fs_cold``
     - fs
     - -20 C
     - 1.62 V
     - typical
     - ssi, ssi_latch, ssi_mux4, tswitch
   * - ``fs_hot``
     - fs
     - 70 C
     - 1.62 V
     - typical
     - ssi, ssi_latch, ssi_mux4, tswitch

The skewed corners are taken at the low supply, where a transmission gate is weakest, and
only for the blocks that pass a signal through one. Slow and cold at 1.62 V is run with typical
passives, since ss_cold already has them high and ``ss_cold_passives_low`` has them low.

How the runs are judged
-----------------------

A run passes when the block does what its bench checks. The ssi, ssi_latch, ssi_mux4 and
tswitch benches count their own errors (a wrong output level, an output that has not settled
to within 1 mV or 0.5 mV, or a held bus that moves by 5 mV), and a run passes with none. The
comparator bench sets one flag for each pair of decisions, at 0.55 V and at 20 mV common
mode, and a run passes with all four set. The sampler bench checks nothing itself and prints
figures only. We read them against what the converter needs. sample_d must lag sample by more
than the t lines lag it, and those pass one SSI and the mux's own gates beyond the kit buffer
that both share, well under 1 ns by the ssi rows. The reset must bring top_n to ground, and
the hold droop must stay far below the specification's 2 mV.

The other figures are printed beside the same bench's figures at the locked corners, so that
a drift shows. Those rows come from
``signoff sim signoff/sar9.toml BENCH --corner tt,ss_cold,ff_hot -j 3 --out build/signoff/crossings_reference/BENCH``.
Blocks with no kit resistor or capacitor (ssi, ssi_latch, and the comparator, whose bench
uses ideal top-plate resistors and capacitors) print the same figures at ss_cold,
``ss_cold_low_supply`` and ``ss_cold_passives_low``, and at ff_hot and
``ff_hot_passives_high``, as they should. These are separate runs all the same.

Every figure below comes from the schematic netlists of the leaf cells.

Block benches
-------------

SSI
~~~

The bench steps A and B through every pair of states with a kit inverter driving each
input and one on the output, and checks the output level in each state.

The crossing rows were made by::

    signoff sim benches/crossings.toml ssi_block -j 3 --corner ss_cold_low_supply,ss_cold_high_supply,ff_hot_low_supply,ff_hot_passives_high,ss_cold_passives_low,sf_cold,sf_hot,fs_cold,fs_hot --out build/signoff/crossings/ssi_block

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Slowest delay (ns)
     - Lowest high (V)
     - Highest low (mV)
     - Glitch (mV)
     - Leakage (pA)
     - Result
   * - ``tt``
     - 0
     - 0.158
     - 1.80
     - 0.000
     - 8.4
     - 22.2
     - pass
   * - ``ss_cold``
     - 0
     - 0.243
     - 1.62
     - 0.000
     - 8.5
     - 6.73
     - pass
   * - ``ff_hot``
     - 0
     - 0.133
     - 1.98
     - 0.005
     - 12.8
     - 1963
     - pass
   * - ``ss_cold_low_supply``
     - 0
     - 0.243
     - 1.62
     - 0.000
     - 8.5
     - 6.73
     - pass
   * - ``ss_cold_high_supply``
     - 0
     - 0.171
     - 1.98
     - 0.000
     - 8.0
     - 26.5
     - pass
   * - ``ff_hot_low_supply``
     - 0
     - 0.149
     - 1.62
     - 0.004
     - 5.4
     - 1392
     - pass
   * - ``ff_hot_passives_high``
     - 0
     - 0.133
     - 1.98
     - 0.005
     - 12.8
     - 1963
     - pass
   * - ``ss_cold_passives_low``
     - 0
     - 0.243
     - 1.62
     - 0.000
     - 8.5
     - 6.73
     - pass
   * - ``sf_cold``
     - 0
     - 0.224
     - 1.62
     - 0.000
     - 4.5
     - 5.80
     - pass
   * - ``sf_hot``
     - 0
     - 0.199
     - 1.62
     - 0.000
     - 9.1
     - 12.8
     - pass
   * - ``fs_cold``
     - 0
     - 0.175
     - 1.62
     - 0.000
     - 5.9
     - 19.2
     - pass
   * - ``fs_hot``
     - 0
     - 0.157
     - 1.62
     - 0.010
     - 9.0
     - 2579
     - pass

SSI latch
~~~~~~~~~

The bench writes a one and a zero, holds each for 90 us while D moves and the
switch-control SSIs on q and qb open, and checks q and qb at ten times. The lowest held
high is a transient dip, 0.13 V below the supply at 1.62 V, which is the same at ss_cold.

The crossing rows were made by::

    signoff sim benches/crossings.toml ssi_latch_block -j 3 --corner ss_cold_low_supply,ss_cold_high_supply,ff_hot_low_supply,ff_hot_passives_high,ss_cold_passives_low,sf_cold,sf_hot,fs_cold,fs_hot --out build/signoff/crossings/ssi_latch_block

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - D to Q (ns)
     - Lowest held high (V)
     - Highest held low (mV)
     - Leakage (pA)
     - Result
   * - ``tt``
     - 0
     - 0.275
     - 1.676
     - 2.11
     - 65.3
     - pass
   * - ``ss_cold``
     - 0
     - 0.575
     - 1.488
     - 1.85
     - 24.1
     - pass
   * - ``ff_hot``
     - 0
     - 0.096
     - 1.848
     - 2.97
     - 5388
     - pass
   * - ``ss_cold_low_supply``
     - 0
     - 0.575
     - 1.488
     - 1.85
     - 24.1
     - pass
   * - ``ss_cold_high_supply``
     - 0
     - 0.326
     - 1.839
     - 2.36
     - 45.3
     - pass
   * - ``ff_hot_low_supply``
     - 0
     - 0.180
     - 1.516
     - 1.89
     - 3857
     - pass
   * - ``ff_hot_passives_high``
     - 0
     - 0.096
     - 1.848
     - 2.97
     - 5388
     - pass
   * - ``ss_cold_passives_low``
     - 0
     - 0.575
     - 1.488
     - 1.85
     - 24.1
     - pass
   * - ``sf_cold``
     - 0
     - 0.504
     - 1.493
     - 2.10
     - 23.4
     - pass
   * - ``sf_hot``
     - 0
     - 0.422
     - 1.507
     - 1.79
     - 90.4
     - pass
   * - ``fs_cold``
     - 0
     - 0.478
     - 1.512
     - 1.66
     - 60.9
     - pass
   * - ``fs_hot``
     - 0
     - 0.491
     - 1.510
     - 2.10
     - 7295
     - pass

SSI 4-1 mux
~~~~~~~~~~~

The bench drives a 128-unit group as group 1 of the converter (the mux's own switches and
15 bottom_switch slices on its enables, with the group's 74 fF of wire), an 8-unit group and
a 1-unit group from one mux each, and checks each output 1.9 us after every change of
selection. Settling is taken on the 128-unit group, whose enables carry the largest load, and
the on-resistances on single muxes. The overlap figures are the largest of the three groups,
and each comes from the 128-unit group (see the findings below).

The crossing rows were made by::

    signoff sim benches/crossings.toml ssi_mux4_block -j 3 --corner ss_cold_low_supply,ss_cold_high_supply,ff_hot_low_supply,ff_hot_passives_high,ss_cold_passives_low,sf_cold,sf_hot,fs_cold,fs_hot --out build/signoff/crossings/ssi_mux4_block

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Settle vref / ground / bus (ns)
     - On-resistance vref / ground / bus (kohm)
     - Overlap vref-ground / vref-bus / bus-ground (fC)
     - Leakage supply / vref (pA)
     - Result
   * - ``tt``
     - 0
     - 5.0 / 7.4 / 101
     - 0.94 / 0.97 / 4.5
     - 2798 / 135 / 146
     - 115 / 94.6
     - pass
   * - ``ss_cold``
     - 0
     - 8.1 / 11.2 / 269
     - 1.39 / 1.06 / 13.3
     - 2923 / 115 / 151
     - 56.3 / 90.1
     - pass
   * - ``ff_hot``
     - 0
     - 4.0 / 5.6 / 53
     - 0.70 / 0.91 / 2.4
     - 2952 / 161 / 143
     - 6009 / 319
     - pass
   * - ``ss_cold_low_supply``
     - 0
     - 7.8 / 10.9 / 230
     - 1.39 / 1.06 / 13.3
     - 3003 / 128 / 153
     - 57.3 / 81.6
     - pass
   * - ``ss_cold_high_supply``
     - 0
     - 6.1 / 7.1 / 106
     - 1.76 / 0.88 / 4.7
     - 3517 / 31 / 152
     - 144 / 80.7
     - pass
   * - ``ff_hot_low_supply``
     - 0
     - 4.6 / 7.4 / 83
     - 0.66 / 1.06 / 4.5
     - 2413 / 296 / 141
     - 4249 / 338
     - pass
   * - ``ff_hot_passives_high``
     - 0
     - 4.1 / 6.0 / 75
     - 0.70 / 0.91 / 2.4
     - 2782 / 130 / 140
     - 6009 / 444
     - pass
   * - ``ss_cold_passives_low``
     - 0
     - 7.3 / 10.6 / 196
     - 1.39 / 1.06 / 13.3
     - 3004 / 141 / 154
     - 57.7 / 72.9
     - pass
   * - ``sf_cold``
     - 0
     - 6.8 / 10.8 / 122
     - 1.63 / 0.89 / 8.4
     - 2651 / 120 / 147
     - 58.0 / 78.9
     - pass
   * - ``sf_hot``
     - 0
     - 5.5 / 9.9 / 123
     - 0.94 / 1.13 / 6.3
     - 2393 / 304 / 149
     - 125 / 272
     - pass
   * - ``fs_cold``
     - 0
     - 5.7 / 8.2 / 129
     - 0.83 / 1.00 / 6.5
     - 2565 / 147 / 144
     - 92.5 / 78.0
     - pass
   * - ``fs_hot``
     - 0
     - 5.6 / 8.4 / 112
     - 0.68 / 1.27 / 5.7
     - 2430 / 247 / 147
     - 7791 / 96.8
     - pass

T-switch
~~~~~~~~

The bench samples 1.2 V, 0 V and 0.8 V onto the 256-unit bus through 1 kohm and checks the
final value, then holds each sample while the input moves.

The crossing rows were made by::

    signoff sim benches/crossings.toml tswitch_block -j 3 --corner ss_cold_low_supply,ss_cold_high_supply,ff_hot_low_supply,ff_hot_passives_high,ss_cold_passives_low,sf_cold,sf_hot,fs_cold,fs_hot --out build/signoff/crossings/tswitch_block

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - On-resistance max / min (kohm)
     - Settle (ns)
     - Hold change (mV)
     - Injection (mV)
     - Leakage (pA)
     - Isolation at 1 MHz (dB)
     - Result
   * - ``tt``
     - 0
     - 2.77 / 0.59
     - 138
     - 0.0230
     - 1.37
     - 13.1
     - 177
     - pass
   * - ``ss_cold``
     - 0
     - 7.91 / 0.60
     - 256
     - 0.00245
     - 0.83
     - 0.818
     - 177
     - pass
   * - ``ff_hot``
     - 0
     - 1.52 / 0.57
     - 81
     - 2.50
     - 2.06
     - 1181
     - 176
     - pass
   * - ``ss_cold_low_supply``
     - 0
     - 7.91 / 0.60
     - 218
     - 0.00288
     - 0.98
     - 0.818
     - 177
     - pass
   * - ``ss_cold_high_supply``
     - 0
     - 2.77 / 0.53
     - 120
     - 0.00353
     - -0.01
     - 0.458
     - 178
     - pass
   * - ``ff_hot_low_supply``
     - 0
     - 2.83 / 0.64
     - 116
     - 2.50
     - 2.17
     - 1185
     - 175
     - pass
   * - ``ff_hot_passives_high``
     - 0
     - 1.52 / 0.57
     - 112
     - 1.79
     - 1.48
     - 1181
     - 176
     - pass
   * - ``ss_cold_passives_low``
     - 0
     - 7.91 / 0.60
     - 184
     - 0.00342
     - 1.16
     - 0.818
     - 177
     - pass
   * - ``sf_cold``
     - 0
     - 5.63 / 0.53
     - 160
     - 0.00500
     - 0.78
     - 2.77
     - 178
     - pass
   * - ``sf_hot``
     - 0
     - 3.98 / 0.67
     - 167
     - 0.886
     - 0.85
     - 498
     - 175
     - pass
   * - ``fs_cold``
     - 0
     - 3.80 / 0.58
     - 149
     - 0.00288
     - 1.86
     - 0.840
     - 177
     - pass
   * - ``fs_hot``
     - 0
     - 3.37 / 0.74
     - 142
     - 0.0930
     - 2.04
     - 51.6
     - 174
     - pass

Sampler
~~~~~~~

The bench measures the non-overlap delay of sample_d, the reset of the top plates and their
droop over 90 us. A row reads in range when both delays are far longer than the t path, top_n
is reset to within 1 mV of ground and the droop is below 2 mV.

The crossing rows were made by::

    signoff sim benches/crossings.toml sampler_block -j 3 --corner ss_cold_low_supply,ss_cold_high_supply,ff_hot_low_supply,ff_hot_passives_high,ss_cold_passives_low --out build/signoff/crossings/sampler_block

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay rise / fall (ns)
     - top_n at reset (nV)
     - Hold droop (mV)
     - Leakage (pA)
     - Energy (pJ)
     - Reading
   * - ``tt``
     - 37.1 / 48.0
     - 27.0
     - 0.024
     - 1.44
     - 0.88
     - in range
   * - ``ss_cold``
     - 57.6 / 75.9
     - 12.9
     - 0.030
     - 1.80
     - 0.76
     - in range
   * - ``ff_hot``
     - 24.9 / 31.5
     - 1.6
     - 0.021
     - 1.26
     - 1.21
     - in range
   * - ``ss_cold_low_supply``
     - 52.6 / 70.8
     - 12.8
     - 0.030
     - 1.80
     - 0.68
     - in range
   * - ``ss_cold_high_supply``
     - 31.2 / 36.6
     - 24.0
     - 0.020
     - 1.20
     - 1.14
     - in range
   * - ``ff_hot_low_supply``
     - 42.1 / 48.9
     - 21.0
     - 0.041
     - 2.46
     - 0.84
     - in range
   * - ``ff_hot_passives_high``
     - 30.9 / 36.3
     - 1.7
     - 0.023
     - 1.38
     - 1.39
     - in range
   * - ``ss_cold_passives_low``
     - 47.6 / 65.9
     - 12.7
     - 0.030
     - 1.80
     - 0.63
     - in range

Comparator
~~~~~~~~~~

The bench makes eight decisions on +-1 mV, four at a 0.55 V common mode and four at 20 mV,
with the register's load on each output.

The crossing rows were made by::

    signoff sim benches/crossings.toml comparator_block -j 3 --corner ss_cold_low_supply,ss_cold_high_supply,ff_hot_low_supply,ff_hot_passives_high,ss_cold_passives_low --out build/signoff/crossings/comparator_block

.. list-table::
   :header-rows: 1

   * - Corner
     - Correct decisions
     - Decision at 0.55 V / 20 mV (ns)
     - Energy (fJ per decision)
     - Kickback (mV)
     - Result
   * - ``tt``
     - 4 of 4
     - 22.7 / 24.0
     - 951
     - 1.15
     - pass
   * - ``ss_cold``
     - 4 of 4
     - 145.7 / 40.3
     - 634
     - 0.77
     - pass
   * - ``ff_hot``
     - 4 of 4
     - 11.5 / 15.9
     - 1335
     - 1.36
     - pass
   * - ``ss_cold_low_supply``
     - 4 of 4
     - 145.7 / 40.3
     - 634
     - 0.77
     - pass
   * - ``ss_cold_high_supply``
     - 4 of 4
     - 17.2 / 20.3
     - 1170
     - 1.27
     - pass
   * - ``ff_hot_low_supply``
     - 4 of 4
     - 31.0 / 26.6
     - 756
     - 1.01
     - pass
   * - ``ff_hot_passives_high``
     - 4 of 4
     - 11.5 / 15.9
     - 1335
     - 1.36
     - pass
   * - ``ss_cold_passives_low``
     - 4 of 4
     - 145.7 / 40.3
     - 634
     - 0.77
     - pass

Converter at ff, 70 C and 1.62 V
--------------------------------

The dc_codes bench converted its eight DC inputs once at ff_hot with the supply moved to
1.62 V (ff, 70 C, low passives, vref 1.2 V), with no mismatch, on the extracted DAC array::

    signoff sim signoff/sar9.toml dc_codes --corner ff_hot --at vdd=1.62 --samples 0 --out build/signoff/crossing_dc_codes

The inputs were the centres of codes 290, 2, 363, 77, 437, 150, 509 and 223. The run took
about 16 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Conversion
     - vinp - vinn (V)
     - Code
     - Ideal code
     - Residue before decision 9 (mV)
   * - 1
     - +0.16172
     - 290
     - 290
     - 2.280
   * - 2
     - -1.18828
     - 2
     - 2
     - 2.135
   * - 3
     - +0.50391
     - 363
     - 363
     - 2.127
   * - 4
     - -0.83672
     - 77
     - 77
     - 2.175
   * - 5
     - +0.85078
     - 437
     - 437
     - 2.264
   * - 6
     - -0.49453
     - 150
     - 150
     - 2.167
   * - 7
     - +1.18828
     - 509
     - 509
     - 2.072
   * - 8
     - -0.15234
     - 223
     - 223
     - 2.258

Every code is the ideal code (max_error_lsb 0), against the specification's limit of 1 LSB
at every corner.

Findings
--------

No block failed or missed what its bench checks at any crossing, and no cell was changed. The
points below are the narrowest margins and the one figure that moved.

The 128-unit group of the mux passes charge between its sources while the selection changes:
2.4 to 3.5 pC from vref to ground when the group goes from ground to vref, up to 0.30 pC
from vref into the bus when sampling starts (sf_hot), up to 0.10 pC from vref to ground when
a decision grounds the group (fs_hot), and about 0.15 pC from the bus to ground when a
grounded group returns to the bus. The mux's minimum-size REF_OFF inverter drives the gates
of the group's 16 vref PMOS, so REF_OFF, and GROUND_ON, which takes REF_OFF as its soft supply,
lag REF_ON. A probe of the tt run showed REF_OFF falling 1.1 ns and GROUND_ON 1.7 ns after
REF_ON rose. The previous bench, in which one mux drove the whole group, ran on the previous
cell at tt, ss_cold and ff_hot and passed 13 to 14 fC. The single muxes of the 8-unit and
1-unit groups now pass at most 30 fC, with their vref PMOS at W 10.

In the converter's sequence a group goes from ground to vref only when a reset clears t_k in
mid-conversion. In a conversion a group leaves vref for the bus or for ground, which costs at
most 0.30 pC and 0.10 pC from the reference. These figures gate nothing. A REF_OFF inverter of
W 4 and W 2 was tried in one run at tt, ss_cold and ff_hot on a copy of the netlist. It cut
the ground-to-vref charge to 0.70 to 0.96 pC but raised the group's supply leakage at ff_hot
from 6.0 nA to 81 nA, so the cell was left as it is.

The ssi_latch's lowest held high is 0.13 V below the supply at 1.62 V (1.488 V at
``ss_cold_low_supply``), 30 mV above 90% of the supply, the level that the bench checks at
its ten times. It is the same at ss_cold, so the crossings add nothing to it.

The tswitch's held bus moves by 3.2 mV at ``ff_hot_low_supply``, as at ff_hot, against the
bench's 5 mV (2.5 mV before its gates were widened). The bus is not connected to the bottom plates during the hold, so this does
not reach the converter's codes.

Runs after the power work
-------------------------

The tables above were made before the power work removed the bottom_switch slices, gave the
comparator a tail of L 4, put the mux's vref PMOS in an n-well on vref with GROUND_ON supplied
from a NOR, and moved every PMOS of ssi and ssi_latch and the sampler's sample_d driver to
pfet_01v8_hvt. ``make crossings`` was run again on the design files of commit 0b593d9, and
every run passed what its bench checks. The ssi, ssi_latch, ssi_mux4 and tswitch benches
counted no error at any of their nine crossings, and the comparator decided all eight inputs
right at its five.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Slowest crossing
     - Value
   * - ssi
     - slowest delay
     - ``sf_cold``
     - 0.299 ns
   * - ssi_latch
     - D to Q
     - ``ss_cold_low_supply``
     - 0.821 ns
   * - ssi_mux4, 128-unit group on one mux
     - settling to vref, to ground
     - ``sf_cold``, ``fs_hot``
     - 32.3 ns, 33.2 ns
   * - comparator
     - decision of 1 mV at 0.55 V
     - ``ss_cold_low_supply``
     - 241 ns
   * - sampler
     - sample_d falling delay
     - ``ss_cold_low_supply``
     - 70.8 ns

Each of these stays far inside the half cycle of 5 us that it has. The sampler's hold droop
is at most 0.041 mV, at ``ff_hot_low_supply``.

The converter's kick deck was also run at the crossings, since the kick depends on how well
the vref and ground paths match. With the vref PMOS's well on vdd it read 0.709 mV at ss,
-20 C and 1.98 V, over the kick row's 0.5 mV, and the well was moved to vref. The design notes
("Power margin") give the runs, and the present design reads at most 0.275 mV, at ff_hot.
That crossing is now the row kick_high_supply of ``signoff/sar9.toml``.

The T-switch's gates were then widened to NMOS W 6 and PMOS W 15 for its on-resistance row
(design notes, "T-switch widened for its on-resistance row"). Its bench was run again at the
nine crossings on the design files of commit 70519e5 (run crossings_tswitch) and counted no
error at any of them.
Its largest on-resistance was 2.93 kohm at ``ss_cold_low_supply``, the same as at ss_cold, and
its slowest settling 107 ns, there too.
