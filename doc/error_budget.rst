Error budget
============

The code rows hold DC inputs at code centres, so each input sits half an LSB (2.34 mV)
from both of its transitions, and about 2.28 mV on the top plates after the attenuation by
their parasitic. A conversion gives the ideal code while the errors that the last decisions
see stay under that half LSB. The corner rows allow 1 LSB and the mismatch row 2 LSB, so
the budget below leaves room for a sum of worst cases at the corners and for about three
sigma of the random sources in the mismatch samples.

Shares
------

.. list-table::
   :header-rows: 1
   :widths: 30 22 28 20

   * - Source
     - Budget
     - Measured
     - Where
   * - Comparator offset, untrimmed
     - sigma 2.5 mV (0.53 LSB)
     - sigma 2.20 mV at a 2 mV common mode, 1.56 mV at 0.55 V
     - comparator_offset bench, 20 samples at tt
   * - DAC capacitor mismatch
     - INL sigma 0.15 LSB, MSB DNL sigma 0.21 LSB
     - INL sigma 0.017 LSB at worst, MSB DNL sigma 0.014 LSB
     - dac_weights_mismatch bench, 20 samples at tt, schematic array
   * - DAC layout, differential group weights of the drawn array
     - 0.1 LSB
     - 0.018 LSB at worst (ff_hot)
     - row group_weights of ``signoff/dac_array.toml``
   * - Droop at the fast corner
     - 2 mV (0.43 LSB)
     - 0.0128 mV at ff_hot
     - row droop
   * - Comparator turn-on kick on the top plates
     - 0.5 mV (0.1 LSB)
     - 0.143, 0.107 and 0.275 mV at tt, ss_cold and ff_hot, 0.164 mV at ss_cold and 1.98 V
     - rows kick and kick_high_supply
   * - Settling, reference and charge injection
     - 0.1 LSB
     - model and transistors agree within 0.042 mV (0.009 LSB) at every corner
     - residues of the dc_codes runs, below
   * - Comparator noise
     - 0.6 mV rms (row limit 1.0 mV)
     - 0.140 to 0.187 mV rms
     - row comparator_noise

The kick's share sets the limit of the kick row. 0.1 LSB is 0.47 mV, which we round to
0.5 mV. The kick bench reads it at decisions 8 and 9, where the residue is within a few LSB.
Earlier decisions also show a differential kick of a few millivolts, but it comes from the
input pair's own imbalance and grows with the residue, so it only shrinks a residue of tens
of millivolts.

The layout's share sets the limit of the group_weights row. It is the largest error of a
group's differential weight (its capacitance to its own top plate less that to the other
side's) with no mismatch, so it adds to the random share above.

Residues without mismatch
-------------------------

With no mismatch, the smallest residue before decision 9 over the eight dc_codes inputs shows
what the deterministic errors leave of the 2.28 mV. The first three rows come from the
dc_codes runs of the clean-clone CI run of commit 607bb32, and the last from
``make crossing-dc-codes`` on the same design, all on the extracted array. The CI run of
commit 0c4c5a1 gave the same smallest residue at each of the three corners, to 0.01 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Smallest residue
     - At input
   * - tt
     - 1.8 V
     - 2.13 mV
     - code 150 (code 2 gave 2.27 mV)
   * - ss_cold
     - 1.62 V
     - 2.17 mV
     - code 363 (code 2 gave 2.27 mV)
   * - ff_hot
     - 1.98 V
     - 2.09 mV
     - code 150 (code 2 gave 2.24 mV)
   * - ff, 70 C
     - 1.62 V
     - 2.09 mV
     - code 363

Before the power work, the two inputs nearest the ends of the range lost 0.7 to 0.8 mV (up
to 0.17 LSB) toward mid-scale at ff_hot, and the smallest residue there was 1.51 mV at code
509 (CI run of commit 44c9db3). The loss was already in the held charge before the first
decision, so it arose while sampling, and it went away at the same corner with a 1.62 V
supply. It left with the bottom_switch slices, and the model's residues did not change.

One kick run at ff_hot on each design, with probes added around the end of sampling, found the
mechanism. On the design files of commit 5754dda, the last with the slices, the bus and the
bottom plates sat within 1 uV of the input just before the reset opened, but as sample_d fell
the top plate whose input sat near 1.19 V dipped to -0.73 V (top_n in the code 2
conversion, top_p in the code 509 one). The reset had just opened, so that plate floated, and its reset switches' drain
junctions conducted until it came back. The held difference before decision 1 already read
0.65 and 0.73 mV less than on the design files of commit 9acd274, where the lowest top plate
at the end of sampling read -0.021 V and the transistors agree with the model within
0.042 mV at every input and corner. The bottom plates were not probed through the dip, so
which of the slices' paths pulled the plate down is not known. A top plate that stays above
ground while it floats keeps its charge, and the row on the lowest top plate covers the end
of sampling as well as its start.

The figures in the table of shares without their own run named come from the CI run of
commit 0c4c5a1, except the comparator offset and the DAC mismatch, which have their own runs
below.


Mismatch
--------

DAC mismatch
   The dac_weights_mismatch bench reads the group capacitances of the schematic array with
   the kit's cap_mim_m3_1 mismatch and derives every transition level of the converter from
   them. Over 20 fixed-seed samples at tt (seeds 1 to 20, run with ``signoff sim`` from a
   scratch copy of the configuration before the bench joined ``signoff/sar9.toml``), the
   largest INL sigma of any code was 0.017 LSB against 0.15, and the DNL sigma at the MSB transition 0.014 LSB against
   0.21. The worst INL of any sample was 0.056 LSB and the worst DNL 0.043 LSB. The kit's
   coefficient is 0.47 % um against the 2.8 % um that the budget assumed. Scaled by hand to
   the budget's coefficient (not simulated), the figures would be about 0.10 and 0.084 LSB.
   The same bench on the extracted array, ``signoff sim signoff/sar9.toml
   dac_weights_mismatch --corner tt --samples 20``, gave a worst INL of 0.016 to 0.070 LSB
   and a worst DNL of 0.011 to 0.056 LSB over its 20 samples, and a DNL sigma of 0.017 LSB
   at the MSB transition, so the drawn array's wiring adds little to the mismatch.

Comparator offset
   The comparator_offset bench finds the offset of one mismatch sample by bisection on the
   comparator alone, clocked as in the converter, with 5.4 pF top plates fed through 50 kohm
   and the register's load on the decision line, at the two common modes that the decisions
   see. Over the 20 fixed-seed samples of ``signoff sim signoff/sar9.toml comparator_offset
   --corner tt --samples 20 -j 5`` on the design files of commit 607bb32, the offset had a
   sigma of 2.20 mV at a 2 mV common mode and 1.56 mV at 0.55 V, within the budget of
   2.5 mV, and ranged from -4.63 to +3.89 mV and from -2.71 to +2.44 mV. Its mean was -0.40
   and -0.71 mV, and taken about zero the spread at 2 mV is 2.18 mV rms. The hysteresis was
   0.04 mV or less, and no sample's offset moved by more than 1.95 mV between the two common
   modes. With the tail of L 1, the same seeds gave a sigma of 2.21 and 1.60 mV, means of
   +1.55 and +1.35 mV and a spread of 2.65 mV rms about zero at 2 mV, just over the budget.
   The pair's mismatch dominates the code error in the mismatch row. Three sigma at the 2 mV
   common mode is 6.6 mV, 1.4 LSB, against the row's 2 LSB, and in the CI run of 0c4c5a1 three
   of the five dc_codes samples converted inputs 1 LSB off.

Breakdown
   For the mismatch row the comparator offset (sigma 0.47 LSB at 2 mV) outweighs every
   other source by far: the DAC's random error adds a sigma of under 0.02 LSB, the drawn
   array's layout 0.02 LSB, the kick under 0.06 LSB and the droop under 0.01 LSB. At the
   corners, without mismatch, the smallest residue is 2.09 mV, 0.04 LSB short of a code
   centre's 2.28 mV.
