DAWPA datasheet
===============

DAWPA is an 8-bit clockless ripple-pipeline ADC in IHP SG13G2 for the energy channel of an X-ray spectrometer. It converts a held peak of 0.3 to 0.9 V into a registered code without a clock near the charge front end. Six single-ended 1.5-bit resistive stages and a 2-bit flash settle as one continuous-time chain once the input is held. A start-of-conversion edge starts an RC ramp whose taps freeze the stage decisions one after another, and the end of the ramp (EOC) registers the digitally corrected code. The IP runs from one 1.08 to 1.32 V supply on sg13_lv devices, from -40 to 85 C, with no trim.

Every figure below names the run that made it and whether it comes from the real-number model, the schematic or the extracted layout. Stage 1 is drawn, and every transistor figure of the chain uses its extracted netlist (Magic, capacitance only). The other blocks are schematics with junction areas and estimated wire loads. The run named CI is the clean-clone run of ``.ci/run`` at b8a333d, which ran ``signoff run`` on both configurations. Minimum and maximum are taken over the four corners of the specification, tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), and the typical value is the one at tt.

Operation
---------

VIN is held by the peak detector before SOC rises. An SOC rising edge while BUSY is low starts a conversion. BUSY rises within a few ns, the ramp freezes stages 1 to 6 and then the flash, and EOC rises at the end of the ramp. The logic registers the corrected code on EOC's rising edge and raises VALID with it. EOC then resets the ramp, the freezes fall and reopen the latches, and BUSY falls once EOC and every freeze are low. SOC edges while BUSY is high are ignored. VALID falls when the next conversion starts or on RST_N.

RST_N low clears CODE and VALID and holds the run flop clear, so no conversion starts without an accepted SOC edge after reset. VALID stays low from reset until the first EOC.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VIN
     - in
     - 0.3 to 0.9 V
     - held peak, into 40 kOhm and 1 pF to VCM
   * - VREFL, VCM, VREFH
     - in
     - 0.3, 0.6, 0.9 V
     - references, each from a source of 5 Ohm or less
   * - SOC
     - in
     - logic
     - a rising edge starts a conversion when BUSY is low
   * - RST_N
     - in
     - logic
     - clears CODE and VALID, and holds the run flop clear
   * - BUSY
     - out
     - logic
     - high from an accepted SOC edge until EOC and every freeze are low again
   * - EOC
     - out
     - logic
     - end of the ramp, registers CODE
   * - CODE[7:0]
     - out
     - logic
     - corrected code, registered on EOC's rising edge
   * - VALID
     - out
     - logic
     - rises with CODE, falls when BUSY rises or on RST_N
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     -

CODE and VALID change on the same EOC edge from two flops, so read CODE while VALID is high rather than on VALID's rising edge.

Timing
------

The EOC block sets the conversion's timing. The characterisation of the staircase bench in CI measured it at each corner on the schematic of the EOC block, from SOC's rising edge to each output's crossing of VDD/2.

.. list-table::
   :header-rows: 1

   * - Event after SOC
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - BUSY rises
     - 0.7 ns
     - 1.1 ns
     - 1.2 ns
     - 0.5 ns
   * - FZ1, stage 1 frozen
     - 37.4 ns
     - 46.3 ns
     - 42.4 ns
     - 29.5 ns
   * - FZ6, stage 6 frozen
     - 177.0 ns
     - 217.5 ns
     - 204.9 ns
     - 140.6 ns
   * - FZQ, flash frozen
     - 203.8 ns
     - 250.4 ns
     - 236.1 ns
     - 161.9 ns
   * - EOC rises, CODE registered
     - 228.0 ns
     - 280.3 ns
     - 264.3 ns
     - 181.0 ns
   * - BUSY falls, after EOC
     - 4.9 ns
     - 6.9 ns
     - 7.8 ns
     - 3.8 ns

The freezes between FZ1 and FZ6 follow at even steps of 28 ns at tt. SOC may rise again as soon as BUSY is low. A conversion of the whole chain from SOC to a valid registered code, measured by the conversion bench with the extracted stage 1, is given under key parameters.

Key parameters
--------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - From
     - Run
   * - Resolution
     -
     - 8
     -
     - bit
     - design
     -
   * - Input range, VIN
     - 0.3
     -
     - 0.9
     - V
     - design
     -
   * - Supply, VDD
     - 1.08
     - 1.2
     - 1.32
     - V
     - specification
     -
   * - Temperature
     - -40
     - 27
     - 85
     - C
     - specification
     -
   * - Code error, sixteen staircase levels
     - 0
     - 0
     - 1
     - LSB
     - extracted stage 1, other blocks schematic
     - staircase, CI
   * - Model against transistors, same levels
     - 0
     - 0
     - 1
     - LSB
     - model and transistors
     - staircase, CI
   * - DNL
     - 0.064
     - 0.064
     - 0.190
     - LSB
     - model
     - model bench, CI
   * - INL
     - 0.105
     - 0.105
     - 0.227
     - LSB
     - model
     - model bench, CI
   * - ENOB, no thermal noise
     - 7.65
     - 7.94
     - 7.94
     - bit
     - model
     - model bench, CI
   * - Conversion time, SOC to valid code
     - 183.6
     - 230.2
     - 282.4
     - ns
     - extracted stage 1, other blocks schematic
     - conversion, CI
   * - First-stage gain error, worst of 30 mismatch samples
     -
     - 0.22
     -
     - %
     - extracted stage 1
     - gain, CI
   * - Comparator hysteresis, stage 1
     - 25.3
     - 35.6
     - 42.3
     - mV
     - extracted stage 1
     - hysteresis, CI
   * - Loop phase margin, worst stage
     - 74.9
     - 76.9
     - 81.5
     - deg
     - extracted stage 1
     - loop, CI
   * - Supply power, four conversions
     -
     - 2.79
     -
     - mW
     - extracted stage 1, other blocks schematic
     - power, CI
   * - Bias start-up after the supply ramp
     - 0
     - 0
     - 0.022
     - us
     - schematic
     - startup, CI
   * - Stage 1 area
     -
     - 65458
     -
     - um2
     - layout
     - stage-1 configuration, CI
   * - Logic cell area, routed, without fill
     -
     - 3021
     -
     - um2
     - routed logic
     - flow, CI
   * - Logic setup slack, slow and fast corners, 5 % derate
     -
     - 17.06
     -
     - ns
     - routed logic
     - flow, CI
   * - Logic hold slack, slow and fast corners, 5 % derate
     -
     - 0.112
     -
     - ns
     - routed logic
     - flow, CI

The model rows come from CI, whose characterisation ran at ngspice's default trtol of 7. It now runs at trtol 1, after it stopped under a planted fault at ss_hot, and the model bench then gave DNL of 0.064 to 0.189 LSB and ENOB of 7.88 to 7.97 bit over the four corners with ``signoff sim``, outside CI. Supply power was simulated at tt only, as the specification sets it. The gain error and the op-amp gain come from 30 fixed-seed mismatch samples at tt, whose lowest loaded op-amp gain is 85.1 dB at 0.9 V out. The ENOB leaves out thermal noise. The model adds none, since ngspice has no periodic noise analysis and no ``.noise`` estimate was made for this datasheet.

Curves
------

Each figure names its run in its title. The staircase comes from the transistor staircase at tt in CI, drawn by ``tools/plot_staircase.py``.

.. image:: staircase_tt.png

DNL and INL of the model ramp at tt, with parameters that CI's model bench measured on the blocks at tt, drawn by ``tools/plot_linearity.py``. The steps sit where stage 1 and stage 2 change their decisions.

.. image:: linearity_tt.png

Spectrum of the model sine at tt from the same run and script.

.. image:: spectrum_tt.png

Settling of stage 1 after a forced decision is released, from the step bench at tt on the extracted stage (``signoff sim``, outside CI), drawn by ``tools/plot_settling.py``. Stage 1's output steps 300 mV and stage 2 follows.

.. image:: settling_tt.png

Stage 1 as drawn by ``layout/dawpa_stage1.py``, plotted by ``tools/plot_layout.py``.

.. image:: stage1_layout.png

Unmet and open
--------------

Every row of the specification is met in CI, where one planted fault went unjudged at ss_hot (see the README). The settling design figure, the loop bench's DC operating point at ff_cold and the CI budget are not met and stand in ``signoff/pending`` after the attempts recorded in ``doc/failures.rst``.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Best so far
   * - CI cost
     - 200 CPU-minutes
     - 651 CPU-minutes, 112 minutes on 8 cores
   * - Stage-1 settling of a forced flip to 1 mV (design)
     - 50 ns at tt, 65 ns at the slowest corner
     - 51.0, 72.9, 68.6 and 52.1 ns at tt, ss_hot, ss_cold and ff_cold
   * - Loop bench operating point from DC (design review)
     - DC at every corner
     - DC at tt, ss_hot and ss_cold, a settled transient at ff_cold
