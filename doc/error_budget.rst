Error budget
============

The budget splits the specification's limits into block figures. The plan column is the allocation made before design. The design column gives what the blocks reach now, with the run that gave each figure. Stage 1 is simulated as extracted from its layout wherever a run names the models configuration. Block runs named "block deck" were made on the block alone with an ideal bias current and stage-like loads, outside CI, on the first cut. Every other run is a bench of ``signoff/dawpa.toml`` or ``signoff/dawpa_stage1.toml``.

First-stage gain error
----------------------

The gain-error limit is 0.4 % at the stage's VIN pin, under mismatch and untrimmed. The summing-node shunt raises the noise gain of stage 1 from 4 to 6.3, so the op-amp's finite gain costs 6.3/A.

.. list-table::
   :header-rows: 1

   * - Source
     - Plan
     - Design
     - Run
   * - Loaded op-amp gain, 6.3/A
     - 74 dB minimum, 0.13 % at 6.3/A
     - 86 dB at tt (0.03 %), 78 dB at ss_hot (0.08 %)
     - gain bench at tt and ss_hot, extracted stage 1, nominal
   * - Resistor ratio, unit of eight 2 um by 76.64 um segments
     - 0.13 % at the worst of 30
     - part of the gain bench figure
     - gain bench, 30 samples
   * - Unit gates, mismatch and current dependence
     - under 0.05 %
     - gate resistance 1.25 % of Ru at tt, falling by 0.02 % of Ru from 0.1 to 8 uA
     - gate bench at tt
   * - Total at the VIN pin
     - 0.26 %
     - 0.11 % at tt and 0.15 % at ss_hot nominal, worst of 30 samples in the README
     - gain bench, extracted stage 1

At ss_hot the first segment (VIN from 0.305 to 0.48 V, output from 0.89 to 0.54 V) has the largest gain error, 0.15 %, against 0.11 % in the segment from 0.71 to 0.895 V. About half of it is 6.3/A at 78 dB, and the rest comes from the resistors and gates at 85 C. At the staircase's lowest level the stage-1 output sits at 0.86 V, where this error moves the residue by about 0.8 mV, or 0.18 LSB referred to the input. Together with the offsets of the later stages this is what the earlier schematic chain showed at ss_hot as code 7 for the ideal 8. The op-amp output is not the cause: its loaded gain at 0.9 V out is 78 dB at ss_hot.

Offsets and redundancy
----------------------

Each stage absorbs a decision error of up to 75 mV at its input. The plan spends it as follows.

.. list-table::
   :header-rows: 1

   * - Source
     - Plan
     - Design
     - Run
   * - Half the hysteresis
     - 22.5 mV at most
     - 10.6 to 20.8 mV, static, extracted stage 1
     - hysteresis bench at four corners and the stage-1 configuration at five
   * - Comparator offset, 3 sigma
     - 15 mV
     - 6.1 mV (sigma 2.04 mV)
     - comparator block deck, 30 mismatch samples at tt, first cut
   * - Previous residue offset, noise gain times Vos at 3 sigma
     - 17 mV at a noise gain of 6
     - 13 to 17 mV (op-amp sigma 0.68 to 0.92 mV, noise gain 5.2 to 6.3)
     - op-amp block deck, 200 mismatch samples at tt, first cut, and the loop bench's noise gain
   * - Ladder error
     - 2 mV
     - not measured separately
     -
   * - Coupling
     - 5 mV
     - not measured separately
     -
   * - Total
     - 61 mV
     - about 50 mV
     -

Switch resistance
-----------------

The unit gates cancel in the ratio because every branch has one. Each must drop less than a tenth of its overdrive at the largest unit current, so that its resistance stays the same in every branch. The DAC mux gates are in series with the DAC unit alone and must stay below 0.1 % of Ru, so that a DAC level moves by under 0.3 mV. The VCM path carries no current at d = 0, but it is held to the same figure because it sets the far end of the DAC unit while the chain settles.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan
     - Design
     - Run
   * - Gate drop over overdrive at 8 uA
     - under 0.1
     - 0.020 to 0.046, worst at ss_cold
     - gate bench at four corners
   * - VREFL mux path over Ru
     - under 0.1 %
     - 0.031 to 0.068 %
     - gate bench at four corners
   * - VCM mux path over Ru
     - under 0.1 %
     - 0.010 to 0.077 %, and 0.094 % with fast passives at ss_cold
     - gate bench at four corners and at the crossing ss_cold_bcs
   * - VREFH mux path over Ru
     - under 0.1 %
     - 0.025 to 0.030 %
     - gate bench at four corners

Settling against the delay
--------------------------

Each stage is frozen by its own tap of the ramp, in order, and the flash bits are frozen before EOC. Between two freezes a stage's residue must settle to well within the next stage's redundancy, which after a forced decision takes about 2.5 loop time constants and a comparator delay. At the flash freeze the first stage's residue must be within about 1.4 mV, so that the whole chain holds the code within half an LSB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan
     - Design
     - Run
   * - Summing-node capacitance, stage 1
     - about 0.33 pF plus gates
     - 0.89 to 0.96 pF on the schematic, 1.08 pF extracted at tt
     - loop bench
   * - Feedback factor of stage 1, DC and crossover
     - flat
     - 0.158 and 0.158 at tt with the 34 kOhm shunt, extracted
     - loop bench
   * - 300 mV DAC flip of stage 1 settled to 1 mV
     - 50 ns at tt, 65 ns at the slowest corner
     - 51 ns at tt, 73 ns at ss_hot, 69 ns at ss_cold, 52 ns at ff_cold extracted
     - step bench
   * - Freeze spacing, stage to stage
     - about 30 ns
     - 28 ns at tt, 34 ns at ss_hot
     - EOC block deck (one conversion) at tt and ss_hot
   * - Flash freeze and EOC after SOC
     - EOC within 300 ns
     - 203 and 227 ns at tt, 249 and 279 ns at ss_hot
     - EOC block deck at tt and ss_hot
   * - Phase margin
     - 60 degrees aim, 55 minimum
     - 68.3 to 80.2 degrees, 58.4 at ff, 85 C and 1.32 V
     - loop bench at four corners and at ff, 85 C

The tail of the first cut came from the doublet between the lead capacitors and the summing-node capacitance. The shunt of Ru Cu/Cp leaves the loop's own time constant, about 9 ns at tt. The extracted stage then showed two more doublets of the same sign, the op-amp's output-load bias line recovering slowly from each output swing and 5.8 fF of extra coupling from the DAC net to the summing node. With the load bias at 40 uA and free tracks beside the summing node, the step bench settles in 51 ns at tt and 73 ns at ss_hot. What remains is the kick of stage 3's DAC as stage 2's output passes its trip point, which reaches the stage-1 output through stage 2's summing node, and at ss_cold a feedback factor that rises by 5.6 % up to 16 MHz because the MIM lead capacitors and the summing node's gate and wiring capacitance move differently with the corner. The conversion bench measures what matters for the code, the residue error at the flash freeze, referred to the input. The freeze spacing was cut from 30 to 28 ns, which keeps about 2.5 time constants and a comparator delay between freezes at every corner.

Sources of the inputs
---------------------

The stated sources of the datasheet enter the budget as follows.

.. list-table::
   :header-rows: 1

   * - Source
     - Plan
     - Design
     - Run
   * - VIN source into the 40 kOhm input
     - 10 Ohm, 0.025 % of ADC gain
     - 50 Ohm with 20 pF, 0.125 % of ADC gain, outside the stage gain that the row measures
     - staircase and conversion benches
   * - DAC reference source, DAC current up to 25 uA
     - 5 Ohm, 0.13 mV
     - 5 Ohm, 0.13 mV, and the DACs alone on their pins
     - every chain bench
   * - Nominal first-stage gain error, op-amp and unit gates only
     - 0.18 %, the plan's 0.13 % and 0.05 %
     - the row stage_gain_nominal at every corner, which the planted gain fault also aims at
     - gain bench, nominal
