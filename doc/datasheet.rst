DAWPA datasheet
===============

DAWPA is an 8-bit clockless ripple-pipeline ADC in IHP SG13G2 for the energy channel of an X-ray spectrometer. It converts a held peak of 0.3 to 0.9 V into a registered code without a clock near the charge front end. Six single-ended 1.5-bit resistive stages and a 2-bit flash settle as one continuous-time chain once the input is held. A start-of-conversion edge starts an RC ramp whose taps freeze the stage decisions one after another, and the end of the ramp (EOC) registers the digitally corrected code. The IP runs from one 1.08 to 1.32 V supply on sg13_lv devices, from -40 to 85 C, with no trim.

Every figure below names the run that made it and whether it comes from the real-number model, the schematic or the extracted layout. Stage 1 is drawn, and every transistor figure of the chain uses its extracted netlist (Magic, capacitance only). The other blocks are schematics with junction areas and estimated wire loads. The run named CI is the clean-clone run of ``.ci/run`` at c052a83, which ran ``signoff run`` on both configurations and ended SIGNOFF PASS on each. Minimum and maximum are taken over the four corners of the specification, tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), and the typical value is the one at tt.

Operation
---------

VIN is held by the peak detector before SOC rises. An SOC rising edge while BUSY is low starts a conversion. BUSY rises within a few ns, the ramp freezes stages 1 to 6 and then the flash, and EOC rises at the end of the ramp. The logic registers the corrected code on EOC's rising edge and raises VALID with it. EOC clears the run flop at once and is held by its latch until an rppd and MIM delay has run, so it is at least 17.9 ns wide at every corner. The ramp then resets, the freezes fall and reopen the latches, EOC falls, and BUSY falls once EOC and every freeze are low. SOC edges while BUSY is high are ignored. VALID falls when the next conversion starts or on RST_N.

RST_N low clears CODE and VALID and holds the run flop clear, so no conversion starts without an accepted SOC edge after reset. VALID stays low from reset until the first EOC. Hold RST_N low while VDD ramps up, because a run flop that powers up set starts one conversion without an SOC edge.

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
     - DAC references, each into an on-chip buffer with 50 pF on its output
   * - VREFL_LAD, VREFH_LAD
     - in
     - 0.3, 0.9 V
     - ladder, EOC divider and ramp string, about 37 uA
   * - SOC
     - in
     - logic
     - a rising edge starts a conversion when BUSY is low
   * - RST_N
     - in
     - logic
     - clears CODE and VALID, and holds the run flop clear. Hold RST_N low while VDD ramps up, because a run flop that powers up set starts one conversion without an SOC edge.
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

Sources
-------

Each pin needs a source under which the figures of this datasheet hold. The table gives the source that the named runs used, and what is known beyond it.

.. list-table::
   :header-rows: 1

   * - Pin
     - Source required
     - Shown by
     - Beyond it
   * - VIN
     - at most 50 Ohm, with at least 20 pF at the pin
     - staircase, conversion and power benches in CI, step bench at tt
     - a DAC flip of stage 1 draws about 0.4 mA through the input units' lead capacitors, so VIN dips 4.5 mV behind 10 Ohm, 33 mV behind 100 Ohm and 70 mV behind 1 kOhm with no capacitor, and 2.7 mV at the stated source, back within 0.1 mV after 39 ns
   * - VREFL, VCM, VREFH
     - at most 200 Ohm, with 2 nH and 1 pF at the pin
     - reference bench at the four corners (signoff sim at 1cf0e75 before the bench read the buffered nets), chain benches in CI behind 5 Ohm
     - the pins drive only the buffers' inputs behind a 20 kOhm and 2 pF filter, and the reference bench counted no comparator edge in idle at any corner behind 200 Ohm and 2 nH
   * - VREFL_LAD, VREFH_LAD
     - at most 5 Ohm
     - every chain bench in CI; the EOC block alone behind 200 Ohm, 2 nH and 1 pF (eoc bench in CI)
     - the ladder's taps set every comparator threshold, so their pins carry a static 37 uA only

A DAC flip draws about 0.35 pC from the reference that it selects, and the error it leaves reaches the stage that flipped through every earlier stage at d = 0 with a gain of up to 19. Each DAC reference is therefore driven by a buffer inside the IP, whose output impedance is 16 to 29 Ohm up to 100 MHz with its decoupling (buffer bench, schematic), and whose systematic error is at most 0.65 mV (VREFH at ss_hot). Their offsets under mismatch are not yet characterised, and no trim corrects them. The buffered references settle about 650 ns after a 100 ns supply ramp at ss_hot, so the first conversion must start no earlier than 1 us after the supply is up.

Timing
------

The EOC block sets the conversion's timing. The eoc bench in CI measured it at each corner on the schematic of the EOC block, with its reference pair behind 200 Ohm, 2 nH and 1 pF, from SOC's rising edge to each output's crossing of VDD/2, as the latest of its accepted starts.

.. list-table::
   :header-rows: 1

   * - Event after SOC
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - FZ1, stage 1 frozen
     - 36.0 ns
     - 44.3 ns
     - 39.9 ns
     - 28.4 ns
   * - FZ6, stage 6 frozen
     - 175.7 ns
     - 215.5 ns
     - 202.4 ns
     - 139.5 ns
   * - FZQ, flash frozen
     - 202.5 ns
     - 248.5 ns
     - 233.7 ns
     - 160.8 ns
   * - EOC rises, CODE registered
     - 226.8 ns
     - 278.3 ns
     - 261.9 ns
     - 180.0 ns
   * - EOC width
     - 22.95 ns
     - 30.24 ns
     - 31.76 ns
     - 17.93 ns

The freezes between FZ1 and FZ6 follow at even steps of 28 ns at tt. BUSY falls once EOC and every freeze are low, after the EOC latch's delay has run and the ramp has reset. SOC may rise again as soon as BUSY is low. A conversion of the whole chain from SOC to a valid registered code, measured by the conversion bench with the extracted stage 1, is given under key parameters.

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
     - 0
     - LSB
     - extracted stage 1, other blocks schematic
     - staircase, CI
   * - Model against transistors, same levels
     - 0
     - 0
     - 0
     - LSB
     - model and transistors
     - staircase, CI
   * - DNL
     - 0.064
     - 0.065
     - 0.127
     - LSB
     - model
     - model bench, CI
   * - INL
     - 0.078
     - 0.107
     - 0.166
     - LSB
     - model
     - model bench, CI
   * - ENOB, no thermal noise
     - 7.89
     - 7.94
     - 7.97
     - bit
     - model
     - model bench, CI
   * - Conversion time, SOC to valid code
     - 183.1
     - 229.9
     - 281.7
     - ns
     - extracted stage 1, other blocks schematic
     - conversion, CI
   * - First-stage gain error, worst of 30 mismatch samples
     -
     -
     - 0.263
     - %
     - extracted stage 1
     - gain, CI
   * - Comparator hysteresis, stage 1, static
     - 22.5
     - 32.5
     - 38.4
     - mV
     - extracted stage 1
     - hysteresis, signoff sim at baf9b37
   * - Loop phase margin, worst stage
     - 68.3
     - 70.7
     - 74.9
     - deg
     - extracted stage 1
     - loop, signoff sim at 88658c6
   * - Supply power from VDD, four conversions
     -
     - 4.77
     -
     - mW
     - extracted stage 1, other blocks schematic
     - power, clean-clone CI at 8688251
   * - Bias start-up after the supply ramp
     - 0
     - 0
     - 0.022
     - us
     - schematic
     - startup, CI
   * - Stage 1 area
     -
     - 73708
     -
     - um2
     - layout
     - stage-1 configuration, signoff run at 3ce3c74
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

The model rows come from CI, whose characterisation ran at trtol 1. Supply power was simulated at tt only, as the specification sets it. It counts what VDD delivers, the reference buffers included, and leaves out the current that the reference pins deliver. The gain error and the op-amp gain come from 30 fixed-seed mismatch samples at tt, whose lowest loaded op-amp gain is 85.2 dB at 0.3 V and at 0.9 V out. The ENOB leaves out thermal noise. The model adds none, since ngspice has no periodic noise analysis and no ``.noise`` estimate was made for this datasheet.

The hysteresis is read statically, on a triangle of 4 mV/us through each trip point. Beyond the four corners it is least at ff, 1.08 V and -40 C (21.1 mV) and largest at ss, 1.32 V and 85 C (41.6 mV), in the stage-1 configuration's bench with a fixed stage-2 load (``signoff sim`` at baf9b37, extracted stage 1).

The loop bench measures stages 1, 2 and 6 at VIN = 0.62 V, with the stage-1 output near 0.56 V. Over the four corners their margins run from 68.3 deg (stage 1 at ff_cold) to 80.2 deg (stage 6 at ss_cold). The margin is least at ff with fast passives and 85 C, 58.4 deg at 1.32 V and 58.8 deg at 1.08 V, both in stage 1 (``signoff sim`` at 88658c6, outside CI). Margins at outputs near 0.3 and 0.9 V were not run.

Under 30 fixed-seed mismatch samples (``make mismatch`` at baf9b37, outside CI, extracted stage 1 in the hysteresis bench) the static stage-1 hysteresis spans 31.7 to 41.3 mV at ss_hot and 18.5 to 27.3 mV at ff_cold, with sigmas of 2.36 and 1.71 mV. Two samples at ff_cold fall under 20 mV.

Curves
------

Each figure names its run in its title. The staircase comes from the transistor staircase at tt in CI, drawn by ``tools/plot_staircase.py``.

.. image:: staircase_tt.png

DNL and INL of the model ramp at tt, with parameters that CI's model bench measured on the blocks at tt, drawn by ``tools/plot_linearity.py`` from that bench's codes. The steps sit where stage 1 and stage 2 change their decisions.

.. image:: linearity_tt.png

Spectrum of the model sine at tt from the same run and script.

.. image:: spectrum_tt.png

Settling of stage 1 after a forced decision is released, from the step bench at tt on the extracted stage (``signoff sim``, outside CI, before the changes to the mux, the comparator and the references), drawn by ``tools/plot_settling.py``. Stage 1's output steps 300 mV and stage 2 follows.

.. image:: settling_tt.png

Stage 1 as drawn by ``layout/dawpa_stage1.py`` and checked by ``signoff run`` of the stage-1 configuration on the layout of 3ce3c74, plotted by ``tools/plot_layout.py``.

.. image:: stage1_layout.png

Unmet and open
--------------

Every row of the specification is met in CI. The items below are not met and stand in ``signoff/pending`` after the attempts recorded in ``doc/failures.rst``.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Best so far
   * - CI cost
     - 200 CPU-minutes
     - 298.9 CPU-minutes, 41 minutes on 8 cores
   * - Idle chain behind a board reference source
     - no comparator edge in idle behind 200 Ohm and 2 nH
     - no edge at any corner with the reference buffers (signoff sim); buffer offsets under mismatch and start-up open
   * - Stage-1 settling of a forced flip to 1 mV (design)
     - 50 ns at tt, 65 ns at the slowest corner
     - 49.6, 70.8, 70.8 and 34.9 ns at tt, ss_hot, ss_cold and ff_cold, step bench with ``signoff sim``, VIN behind 50 Ohm and 20 pF
   * - Loop bench operating point from DC (design review)
     - DC at every corner
     - DC at tt, ss_hot and ss_cold, a settled transient at ff_cold
