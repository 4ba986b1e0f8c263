Error budget
============

The budget splits the specification's limits into block figures. The plan column is the allocation made before design. The first-cut column gives what the schematic blocks reached, with the run that gave each figure. Block runs named "block deck" were made on the block alone with an ideal bias current and stage-like loads, outside CI; every other run is a bench of ``signoff/dawpa.toml``.

First-stage gain error
----------------------

The gain-error limit is 0.4 % at the stage's VIN pin, under mismatch and untrimmed. Gain and ratio errors add as follows.

.. list-table::
   :header-rows: 1

   * - Source
     - Plan
     - First cut
     - Run
   * - Loaded op-amp gain, 4/A
     - 74 dB minimum, 0.08 %
     - 87 dB at tt (0.02 %), 79 dB worst at ss_hot
     - gain bench at tt, op-amp block deck at four corners
   * - Resistor ratio, unit 2 um by 615 um
     - 0.13 % at the worst of 30
     - part of the gain bench figure
     - gain bench, 30 samples
   * - Unit gates, mismatch and current dependence
     - under 0.05 %
     - gate resistance 1.4 % of Ru, falling by 0.05 % of Ru from 0.1 to 8 uA
     - gate bench at ss_cold
   * - Total at the VIN pin
     - 0.26 %
     - 0.07 to 0.12 % in the samples read so far
     - gain bench, 30 samples at tt

Offsets and redundancy
----------------------

Each stage absorbs a decision error of up to 75 mV at its input. The plan spends it as follows.

.. list-table::
   :header-rows: 1

   * - Source
     - Plan
     - First cut
     - Run
   * - Half the hysteresis
     - 22.5 mV at most
     - 12.9 to 21.1 mV
     - hysteresis bench at four corners, stage-1 comparators with the bias generator
   * - Comparator offset, 3 sigma
     - 15 mV
     - 6.1 mV (sigma 2.04 mV)
     - comparator block deck, 30 mismatch samples at tt
   * - Previous residue offset, 4 Vos at 3 sigma
     - 12 mV
     - 8 to 11 mV (op-amp sigma 0.68 to 0.92 mV)
     - op-amp block deck, 200 mismatch samples at tt
   * - Ladder error
     - 2 mV
     - not measured separately
     -
   * - Coupling
     - 5 mV
     - not measured separately
     -
   * - Total
     - 57 mV
     - about 45 mV
     -

Switch resistance
-----------------

The unit gates cancel in the ratio because every branch has one. Each must drop less than a tenth of its overdrive at the largest unit current, so that its resistance stays the same in every branch. The DAC mux gates are in series with the DAC unit alone and must stay below 0.1 % of Ru, so that a DAC level moves by under 0.3 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan
     - First cut
     - Run
   * - Gate drop over overdrive at 8 uA, ss_cold
     - under 0.1
     - 0.046
     - gate bench at ss_cold
   * - Mux gate over Ru
     - under 0.1 %
     - sized by hand, not yet measured by a bench
     -

Settling against the delay
--------------------------

Each stage is frozen by its own tap of the ramp, in order, and the flash bits are frozen before EOC. Between two freezes a stage's residue must settle to well within the next stage's redundancy. At the last freeze the whole chain must hold the code within the code row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan
     - First cut
     - Run
   * - Loop time constant, stage 1
     - 6.4 ns (100 MHz, beta 1/4)
     - loop crossover 22 MHz, so about 7 ns
     - loop bench at tt
   * - Summing-node capacitance
     - about 0.33 pF plus gates
     - 0.97 pF in stage 1, 0.53 pF in later stages
     - loop bench at tt
   * - 300 mV step settled to 1 mV
     - about 30 ns
     - 100 to 114 ns
     - op-amp block deck at four corners
   * - Phase margin
     - 60 degrees aim, 55 minimum
     - 75 to 84 degrees at mid-range
     - loop bench at tt

The summing-node capacitance makes the feedback factor fall from one quarter at DC to about 0.17 in stage 1 above the units' corner near 4 MHz. The closed loop then carries a slow doublet whose tail, about 3 % of a step decaying with roughly 40 ns, sets the 1 mV settling time. The redundancy absorbs it between freezes, but not after a forced decision at a trip point. There the chain is still settling at the flash freeze, and the conversion bench registers a code 1 LSB off the settled one at tt and ff_cold.
