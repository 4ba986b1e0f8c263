Design failures
===============

Each entry names the block, what failed, the cause and the fix. All were seen in schematic simulations.

Comparator delay of 52 ns
-------------------------

The first comparator had weak-inversion loads at L = 1 um and took 52 ns to decide. The node on the off side had to slew about 0.44 V down from VDD on roughly a sixth of the tail current. Shorter loads and a replica-biased swing clamp, which holds the off node about 0.3 V below VDD, brought the delay to 5 to 6 ns at tt.

Comparator hysteresis lost to drain-voltage sensitivity
-------------------------------------------------------

With the pair at L = 0.5 um and the loads at L = 0.25 um, the hysteresis fell from 31 to 20 mV. At the trip point the two sides sit at different drain voltages, and the short devices' drain sensitivity took up part of the mirror ratio. The pair went to L = 1 um, the loads to L = 0.35 um, and the ratio was raised to 11 to 6.

Comparator clamp conducting at the trip point
---------------------------------------------

The first swing clamp had its replica at twice the load current and conducted near the trip point, which shorted the two sides and cut the hysteresis to 3.8 mV. The replica now runs at 16 times the load size and 0.75 uA, so the clamp is off at the trip point.

Bias generator without a core connection
----------------------------------------

The first netlist of the bias generator left the drain of the degenerated transistor unconnected from the PMOS diode, so the loop never closed and the outputs carried 1.4 uA of leakage-driven current. The drain now drives the diode. The start-up pull-up had also been drawn as a diode, which kept the kick node at 0.3 V; its gate now sits at VSS.

Inline comments in SPICE
------------------------

ngspice rejects a `*` comment after a device on the same line ("unknown parameter"). Inline comments use `;`.

Op-amp cascode mirror in triode
-------------------------------

With the output NMOS in weak inversion, the first-stage output sat at 0.32 V and squeezed the NMOS cascode mirror into triode, which left 67 dB of gain. A strong-inversion output NMOS and mirror lift that node to about 0.45 V, and the matched mirror gate also brought the systematic offset down to 0.01 mV.

Op-amp cascode bias sink in triode
----------------------------------

The sink of the PMOS cascode bias sat at 0.26 V at ss_hot and was a plain copy of the reference with 0.27 V of saturation voltage. It now runs from a wide, long low-saturation bias line.

Op-amp output source in triode at 0.9 V
---------------------------------------

At ss_hot the output PMOS current source left the saturation region at 0.9 V out, and the gain fell to 72 dB. It now has its own bias line at 0.25 uA/um and a 400 um by 1 um device, so it saturates within 180 mV.

Op-amp Miller capacitor and nulling resistor
--------------------------------------------

A 0.8 pF Miller capacitor gave only 23 MHz of unity-gain frequency. It went down to 0.39 pF with a nulling resistor. An 8 kOhm nulling resistor showed 74 degrees of phase margin but only 4.8 dB of gain margin at ss_cold with 14 uA of bias, because the loop gain stayed near 0 dB up to 63 MHz. The resistor is now 5 kOhm, and the op-amp loop deck prints the gain margin too.

Stage settling slower than planned
----------------------------------

A 300 mV step of a closed stage settled to 1 mV in 100 to 114 ns, against about 30 ns in the plan. The summing-node capacitance Cp (input pair, gates and resistor parasitics, 0.94 pF in stage 1) beside the 0.47 pF lead capacitors made the feedback factor fall from one quarter at DC to about 0.17 above the units' corner near 4 MHz, which left a slow doublet in the closed loop. Three attempts that kept the network (a 0.8 pF Miller capacitor, 0.39 pF with a nulling resistor, and a shunt unit with its own lead capacitor) gave 113, 98 and 86 to 90 ns. The fix is a plain rppd shunt from the summing node to VCM of Ru Cu/Cp with no lead capacitor, which makes the feedback factor flat from DC up (0.166 at DC and at crossover in stage 1 at tt). The step bench now gives 52 ns at tt and 73 ns at ss_hot for a forced DAC flip of stage 1. What remains is the disturbance from stage 2's comparators and DAC as its input swings through its trip points.

EOC ramp starting at VREFL
--------------------------

A ramp starting at VREFL cannot place the freezes between 40 and 245 ns with every threshold inside 0.45 to 0.75 V. The comparators now watch the node one unit up a five-unit resistor, so the ramp starts at 0.42 V.

EOC comparator node slow to reset
---------------------------------

The comparator node, behind 8 to 11 kOhm and about 0.4 pF of comparator inputs, took 17 ns to reset and was 77 mV off after 5 ns. It has its own reset switch now, and a 0.5 pF capacitor across the start resistor.

EOC too close to the flash freeze
---------------------------------

With EOC 22 ns after the flash freeze at tt, ff_cold left only 17.5 ns. EOC moved to 245 ns at tt, which leaves 21 ns at ff_cold.

No operating point for the comparators and the chain
----------------------------------------------------

At ss_cold the operating point of the EOC block fails (gmin and source stepping fail, then the transient operating point stops with "timestep too small"), and the whole chain of six stages fails at every corner. The chain benches now ramp VDD from 0 V and skip the operating point (``uic``). The loop bench needs an operating point for its AC runs, so it measures the six loops side by side, each stage loaded by a copy of its next stage, where source stepping converges.

Bias current low at ss_cold
---------------------------

The first bias generator gave 6.0 uA into each block at ss_cold, below the 7 uA that the blocks were designed for. The degeneration resistor went from 76 to 66 um, which gives about 12 uA at tt and 7.3 uA at ss_cold.

Logic threshold taken before the supply was up
----------------------------------------------

The first sequence measurement took the logic threshold from the supply at time zero, which is 0 V in a ramped bench, and counted noise as edges. The threshold now comes from the settled supply, and a test covers a ramped supply.

Chain benches past their time limit
-----------------------------------

A staircase run takes about 33 CPU minutes at tt on its own, and with eight chain runs side by side on eight cores it needs over 40 minutes of wall time, so the 40-minute limits of the staircase and conversion benches stopped four of the staircases and all the conversions. Setting ``xtrtol=7`` (the bridges otherwise force trtol to 1) saved about 30 % but stopped the tt and ff_cold staircases with "timestep too small", so it was dropped. The limits are now 90 minutes for the staircase and 100 for the conversion bench.

Code moved by a forced first-stage decision
-------------------------------------------

At tt, a step onto the lower trip point of stage 1 registered code 104, where a second conversion of the settled input gave 103, and the conversion bench stopped. Two causes were found. The chain settled slowly after the forced decision (see the stage settling entry), and the bench demanded equal codes where both 103 and 104 are right for a level 0.1 LSB from their edge. The bench now judges each code against the ideal code of its held level with the code row's tolerance and measures settling as the residue error at the flash freeze. With the shunt, every slot at tt, ss_hot and ss_cold gives the ideal code or one 1 LSB off at a code edge, and a residue error under 0.2 LSB.

Summing-node capacitance that moved with the corner
---------------------------------------------------

The loop bench's estimate of Cp moved from 141 fF at ss_cold to 630 fF at ff_cold. The load stages returned their output current through a 40 kOhm resistor into the 5 Ohm VCM source, which moved VCM in the AC run and corrupted the feedback factor. The loads now end on their own 0.6 V source, and the feedback factor is taken relative to VCM. Cp of stage 1 then reads 0.89 to 0.96 pF at the four corners on the schematic.

DAC mux paths over their resistance budget
------------------------------------------

At d = -1 the NMOS of the VREFH gate is nearly off, and the 40 um PMOS alone was 0.32 % of Ru at tt and 0.49 % at ss_cold. The mux now has its own cell with a 160 um PMOS behind a buffer. The VCM path was 0.55 % at ss_cold, because its NMOS sees only 0.48 V of gate drive there. A 400 um NMOS at L = 0.3 um behind its own buffer brings it to 0.077 % at ss_cold and 0.094 % with fast passives at the same corner.

Gain samples without an operating point
---------------------------------------

In the first clean-clone CI run, 6 of the 30 mismatch samples of the gain bench gave no figure, because the operating point of one of its five DC sweeps failed. The bench now reaches each level by a transient from a supply ramp. Its first version held the first level for 450 ns, which was too short for the bias to settle to a few microvolts, so the op-amp gain at 0.9 V out read 58 to 64 dB instead of about 87 dB, and the first segment's gain error 0.28 % instead of 0.09 %. The first hold is now 1.45 us.

Run flop forced set by initial conditions
-----------------------------------------

The first test of the run flop's reset set the flop with initial conditions at a supply step. A glitch of EOC in the first nanosecond cleared the flop again, so the test passed with the flop's reset removed and proved nothing. The eoc bench now ramps the supply and sets the flop with a short charge pulse while RST_N is low. Without the reset gating it gives one EOC and VALID before any SOC, and with it none.

Stage 1 hysteresis over the limit on the first layout
-----------------------------------------------------

The first drawn stage 1 ran every net to a common vertical bus, which put 100 to 170 fF on each comparator node against the 5 fF estimate. The slower comparators widened the measured window to 42.7 and 49.1 mV at tt, over the 45 mV limit. The PMOS rows now face their NMOS rows across one shared channel, the NMOS and PMOS of each block are aligned, each net has its own Metal4 vertical near its terminals, and same-net fingers are joined on Metal2, which brings the comparator nodes to about 40 fF.

Stage 1 layout against the design rules
---------------------------------------

Three rules failed in the first drawn stage: via pads on short fingers under the Metal1 minimum area (now 0.29 by 0.34 um), the op-amp's 200 um resistor split into pieces off the 5 nm grid (segment lengths now snapped to 10 nm), and the buried n layer under the two well taps 2.5 um apart where 3.2 um is required (now 4.5 um).

Held level read while the input stepped
---------------------------------------

In the first clean-clone CI run with the new conversion bench, the first conversion of every slot failed with errors of 53 to 130 LSB, although its code was right. The input steps together with the slot's first start of conversion, and the measurement read the held level at that instant, halfway through the step. The held level is now read where the code is read, 10 ns before the next start, and a test steps the input at the start of conversion.

Loop bench load stage on half its bias
--------------------------------------

The loop bench's spare diode sat on the bias line that feeds stage 2's load stage instead of the unused sixth line, so that load ran on about half its bias (0.43 V on its line against 0.485 V on the others). The diode now sits on the sixth line.

No DC operating point for the loop bench at ff_cold
---------------------------------------------------

Gmin stepping fails at every corner and source stepping at ff_cold, in the comparators' cross-coupled loads and the op-amps' self-biased cascode loops. Nodesets of the known state at VIN = 0.62 V for every comparator, latch and op-amp fold node give a true DC solution at tt and ss_hot after source stepping and at ss_cold directly. At ff_cold the rounded nodesets do not hold, and the bench falls back to a settled transient with a supply ramp. Exact nodesets of one corner converge at that corner only.

Stage settling slower on the extracted stage
--------------------------------------------

The step bench settled the extracted stage 1 in 84.9 ns at tt against 54.6 ns on its schematic. An AC run of stage 1 alone predicted the step's tail to 0.4 mV, so the tail is linear. Two doublets of the same sign added up. Each swing of the op-amp output kicked the gate line of the output PMOS load through its gate-drain capacitance and 18.9 fF of wiring, and that line recovered in about 15 ns through a 10 uA diode, so the op-amp's gain-bandwidth fell by 10 % between 2 and 16 MHz. On the schematic, a shunt sized for a larger Cp let the feedback factor rise by 4.4 % at 10 MHz and hid it. The DAC net also ran on the track beside the summing node and gave the DAC unit 5.8 fF more than the feedback unit. The load bias now runs at 40 uA from a four times wider diode, and the layout keeps the tracks beside the summing node free. A 300 mV step of isolated stage 1 is then 0.45 mV off at 50 ns instead of 3.17 mV. The step bench reads 51.0 ns at tt, 72.9 ns at ss_hot, 68.6 ns at ss_cold and 52.1 ns at ff_cold. What remains is stage 3's DAC switching, whose kick reaches the stage-1 output through stage 2's summing node and units (5.2 mV at 44 ns at tt), and at ss_cold a feedback factor that rises by 5.6 % up to 16 MHz, because the MIM lead capacitors and the gate and wiring capacitance of the summing node move differently with the corner. The design figures of 50 and 65 ns are not met and stay in signoff/pending.

Staircase stopped by the reset edge at ss_hot
---------------------------------------------

In the clean-clone CI run after the op-amp's load bias went to 40 uA, the staircase at ss_hot stopped at 150.4 ns, right at the falling edge of RST_N, with timestep too small and no node named. The other three corners and the other chain benches, which share that reset pulse, ran through. Holding RST_N low through the supply ramp passed the reset at every corner, but gave no VALID at ff_cold, because a reset that is low from time zero has no falling edge and the logic's asynchronous reset then never acts in simulation. The staircase now pulses RST_N from 250 to 300 ns, after the supply and the bias have settled.

CI over its CPU budget
----------------------

The first clean-clone CI run with the extracted stage cost 655 CPU-minutes against 200. The conversion bench took 69 to 91 minutes a corner and the staircase 44 to 63, on a chain that grew by about 30 % in equations with the mux and the extracted stage. The staircase dwell went from 500 to 400 ns and the conversion slots from 900 to 800 ns.

A profile of the first 1.3 us of the staircase at tt (one start-up and two conversions, 7.9 CPU-minutes) shows where the time goes. Loading the matrix takes 89 % of it, about 18 ms an iteration for some 1400 MOS transistors in the kit's PSP model, and solving it 1.3 %. The extracted stage 1 alone holds 454 transistors, because the extraction keeps every finger as its own device, against 113 in its schematic. Each conversion costs about 1500 time points, most of them within 50 ns of the input step and the start of conversion and around EOC, while a settled level costs 25 points in 50 ns. The bridges to the logic force trtol to 1. The same deck without the logic, at the default trtol of 7, took 1013 accepted points instead of 4690 and 2.7 CPU-minutes.

Six attempts on the step control failed. Setting xtrtol to 7 stopped two staircases with timestep too small, xtrtol of 3 stopped the staircase at ss_cold at its first freeze, and chgtol of 1e-13 stopped runs at a stage freeze at tt. In the profile, xtrtol of 7 gave no VALID at the first conversion and stopped at the second EOC with timestep too small, with itl4 raised to 40 and to 100 alike, and with the logic's input thresholds spread to 0.45 and 0.55 VDD. The same deck without the logic at trtol 7 stopped at the first EOC with trouble at VREFL. The step control stays at trtol 1.

What was cut instead: the conversion bench's ramp runs at 0.15 mV/ns only across the two windows that hold the four trip points at every corner and at 1 mV/ns between them, and the measurement fails when a trip point lies outside those windows. The gain bench takes 5 ns steps in its settled holds, which gave the same gain figures to four digits at 66 % of the CPU time. A shorter hysteresis step (2 ns) read 0.13 mV less at ss_hot, 2.7 mV from the limit, so the hysteresis bench keeps 0.5 ns. The budget is not met and stays in signoff/pending with the figure of the last CI run.

Once the EOC block no longer depended on the step, the conversion bench ran under both step controls at the four corners (the decks of `make stepcontrol`, through `signoff sim`). Under xtrtol 7 with a 1 ns step the four corners took 71.8 CPU-minutes against 126.6, a factor of 1.76. Every trip-point slot's code agreed within 1 LSB. At ff_cold, on stage 2's lower trip point, stage 6 froze at 0 under trtol 1 and at +1 under xtrtol 7, because its input lay on its 0.675 V trip and 4.5 mV apart between the two runs. The flash took up the difference, and both codes read 146. The chain moves to the relaxed control only where the frozen decisions agree as well, so the chain benches stay at trtol 1.

Real-number model too slow
--------------------------

A first model that stepped the whole chain at a fixed 0.5 ns would have taken about 650 CPU-seconds for the 8192 conversions of the ramp and the sine, because vvp spends about 0.5 us on a statement. Each stage now runs in its own block on its own variables, the comparator crossings are interpolated within a step so that steps can be 2 ns, the step grows to 8 and 32 ns as the chain settles, and the model sleeps while the chain is settled until the input or a latched bit moves. The 8192 conversions take about 25 CPU-seconds.

Icarus pitfalls in the model and its benches
--------------------------------------------

Icarus 13's ``$isunknown`` returned 1 on a fully known concatenation that held a net, so the runner and the logic bench test for unknown bits with a reduction XOR against ``1'bx``. vvp crashed on an automatic task whose ``inout`` arguments were bound to bit-selects, and the model avoids such tasks.

Model decisions lost at the first conversion
--------------------------------------------

With characterised parameters the model gave ENOB 4.9 on its sine. The first sixteen samples read 127 and 191 in place of codes up to 255, and every later sample was right. All comparator decisions start low, and the first step interpolated the crossing time from the input's change over that step. With VCM at 0.599998 V against a first level of 0.6 V, that change was 2 uV, so the crossing fell far before time zero, its due time came out negative, which the model reads as no change, and stage 1's decision never reached its output until the input crossed back. The crossing is now kept within the step. A model test starts with VCM 2 uV off and checks the first codes.

Characterisation against a real next stage
-------------------------------------------

The characterisation first loaded each stage under test with a real ``dawpa_stage``, and the run stopped three times with timestep too small at the load stage's summing node, where its own comparators switched, at reltol of 1e-4 and 1e-3 and with KLU and Sparse alike. Each stage now drives the fixed kit-device copy of a stage input that the stage-1 bench uses. At reltol 1e-4 the run still stopped at 4.26 us at stage 2's summing node, so the characterisation runs at reltol 1e-3 with KLU, whose held levels and gains agree with a 1e-4 run to 0.3 uV and 1e-6.

EOC run flop at coarse time steps
---------------------------------

With reltol 1e-3 and no XSPICE device in the deck, ngspice took 2 to 5 ns steps through the EOC block, and at ss_hot and ff_cold the run flop fell into its other state within one step, so BUSY dropped with no freeze. With steps of at most 1 ns, or with the trtol of 1 that the logic bridges force in the chain benches, EOC came at 280 ns at ss_hot. The characterisation runs the EOC block from its own deck with steps of at most 0.5 ns.

Model fault common to every stage cancels
-----------------------------------------

The first planted model fault drew the DAC unit 3 % long in the shared stage cell, so that every stage's DAC weight fell by 3 %. The model's ramp then read a DNL of only 0.48 LSB at tt, although stage 1's residue alone moved by 9.8 mV. Across stage 1's lower trip point stage 2's decision moves from -1 to +1, and stage 2's equal weight error, twice over and at half the weight, cancels stage 1's step to first order. A weight error in one stage is what the code shows. The planted fault now gives stage 1's DAC unit alone the wrong length, and the ramp reads a missing code (DNL of 1 LSB) at tt.

Characterisation stopped under the planted model fault
------------------------------------------------------

In the clean-clone CI run at b8a333d every row was met, but the planted fault that draws stage 1's DAC unit 3 % long was not judged at ss_hot. There the characterisation of the patched circuit stopped at 4.99 us, on the falling ramp, with timestep too small at the summing node of the characterised ``dawpa_stage``, and the dnl row had no figure at that corner, while it read a missing code at the other three. The characterisation ran at ngspice's default trtol of 7, where the chain benches run at the trtol of 1 that their logic bridges force. At trtol 1 the patched circuit runs through at ss_hot and reads a missing code there too, and the product's model bench gives the same DNL at every corner to 0.002 LSB except ss_cold (0.064 for 0.190 LSB). A characterisation and model run then takes about 3.5 CPU-minutes a corner instead of 2.6.

Comparator hysteresis under mismatch
------------------------------------

The schematic comparator alone (comparator bench, 30 fixed-seed mismatch samples) gave 33.3 to 42.2 mV at ss_hot with a sigma of 2.2 mV and 19.5 to 26.5 mV at ff_cold, where two samples fell below 20 mV. In the chain the stage-1 comparators read 3 to 5 mV more, so one sample in ten left the window at ss_hot. Doubling the width of every load device cut the sigma only to 2.0 mV, raised the hysteresis to 37.3 to 45.4 mV at ss_hot and made the comparator 40 % slower, so the loads were not the main source. Doubling the input pair put it deeper into weak inversion, where the hysteresis follows absolute temperature alone. The spread over the corners fell from 1.62 to 1.51, the sigma to 1.5 to 1.8 mV, and the delay stayed as it was. The cross-coupled load went from 14 to 15 fingers against 8 to centre the window again. The comparator alone then reads 22.4 to 34.7 mV over the corners, with 31.9 to 38.3 mV at ss_hot and 19.7 to 24.9 mV at ff_cold over 30 samples.

Freezes later with the wider comparator pair
--------------------------------------------

With the wider pair in all 23 comparators, every freeze and EOC came 14 to 16 ns later (EOC at 242.7 ns for 226.8 ns at tt), because the eight ramp comparators load the ramp node, which lags its divider by its own RC. The ramp comparators keep the first pair and ratio through subcircuit parameters, which brings EOC back to 226.8 ns at tt and 180.0 ns at ff_cold.

EOC reset into the reference pin
--------------------------------

The first EOC latch kept the 20 um reset switch and the clamp that discharged the comparator node into VREFL. Behind 200 Ohm, 2 nH and a 1 pF pad the fast reset dumped about 0.2 pC into the pad node, and the eoc bench stopped with timestep too small there. The ramp capacitor now returns to VREFL of the second pair, so its reset shorts it across itself, and the clamp empties the comparator node into the ramp capacitor. A 4 um or 2 um reset switch moved every freeze 1 to 1.4 ns earlier, because the turn-off charge of the 20 um switch had been setting the start level about 5 mV low. An 8 um switch keeps every freeze within 0.6 ns of its earlier time at every corner.

EOC latch at a coarse time step
-------------------------------

With the EOC latch and its delay, the eoc bench gives exactly one EOC and one code for each accepted start at trtol 1 at every corner. Under xtrtol 7 with a 1 ns maximum step at ff_cold it stopped with timestep too small at the first EOC, and without the bench's reader bridge on EOC it ran through with one 0.11 ns runt EOC, one double EOC and one start with no EOC. In each case the run flop or the EOC latch changed state within one 0.4 ns step with no input that sets it, so the discretised equations landed in the latch's other state. Resetting the ramp at EOC instead of after the delay failed the same way.

Both state elements held their state through keepers as strong as their write paths on nodes of about 5 fF, so a keeper could swing its node within one step, and one step could land the element in either state. The new EOC latch alone missed 6 of 8 EOCs at ff_cold, and the new run flop alone still gave a 0.11 ns runt EOC, so both needed the change. The run flop's keeper gates and the EOC latch's keeper are now 0.15 um by 8 um (about 6 uA at ff_cold), and the stored nodes carry 24 to 40 fF of MIM, so a keeper needs 7 to 15 ns to swing its node while set and clear stay strong. The eoc bench then gives exactly one EOC and one VALID for each accepted start at every corner, both at trtol 1 and under xtrtol 7 with a 1 ns step, with every freeze and EOC within 0.5 ns of its time before. Under xtrtol 7 with a 2 ns step the bench still stops at ff_cold with timestep too small, cause unrecorded, at 1.479 us, so the chain benches keep their 0.5 ns step.

The first sizing put 40 fF on the slave behind a minimum write gate, and its charge flowed back into the master's NAND at the SOC edge, which started the ramp 0.6 ns late at tt. The slave now has 24 fF, a write gate of twice the minimum and a NAND pull-down of 1.5 um, which leaves 0.2 ns.

Extracted netlist named by the configuration that makes it
----------------------------------------------------------

The first target that builds the merged netlist deleted it and then ran `signoff extract`, which reads the configuration's `extracted` key and stopped on the missing file. The key now reads a variable that the target clears, so Magic extracts the layout itself. The planted layout fault cannot use that target, because the extraction's own match refuses the faulted layout, which counts as a failed build and no catch. That fault rebuilds only the layout, which LVS judges directly. A stage-1 schematic newer than its merged netlist made the gain runs stop with a netlist that is no extraction of the cell, so every simulating target now builds the extraction first.

Fault patches without context
-----------------------------

The planted gain and logic faults had hunks with no context lines, which `patch` accepts and `git apply --check` refuses. Both are written again with three lines of context.

DAC mux made before it broke
----------------------------

The VCM gate turned off through a decode, an inverter and a 1.1 pF buffer, while the VREFL and VREFH gates switched straight from the latch, so a flip from d = 0 to d = +1 passed 1.76 pC between VREFL and VCM. Each reference gate is now enabled by a NOR of its own select and the drives of the other two gates, so it turns on only after they read off. The charge passed between references fell to at most 24 fC, which is gate-edge coupling.

Idle chain chatter behind a board reference source
--------------------------------------------------

The reference bench drives every reference pin through a source resistance, 2 nH and a 1 pF pad, holds VIN in idle and then converts four levels. Without decoupling, behind 200 Ohm at tt, the comparators switched 69 times in 160 ns of idle and VCM swung from 443 to 705 mV. Three attempts followed. With 25 pF of MIM on each DAC reference and the break-before-make mux, the chain still chattered behind 200 Ohm at tt (42 edges, and the run stopped with timestep too small at the source node) and behind 50 Ohm at ff_cold (118 edges, stopped at 807 ns). Moving the op-amps' non-inverting inputs and the shunts from the VCM pin to the ladder's 0.6 V tap on the second pair cut the edges to 24 at 200 Ohm at tt and to 16 at 50 Ohm at ff_cold, but a step onto stage 1's lower trip point then read 4 LSB high at ff_cold and 2 LSB high behind 20 Ohm at tt. With that change and 100 pF on each reference, 200 Ohm at tt still gave 13 edges and a code 4 LSB off.

The cause is the charge that a DAC flip draws from a reference shared by every stage, about 0.35 pC. Behind a source resistance R the reference's error has an area of Q R whatever the capacitance inside (70 mV ns at 200 Ohm), and the stages, whose loops settle in 7 to 10 ns, integrate it. That error reaches the stage that flipped through every earlier stage at d = 0, with a gain of up to 19 at stage 6, so a stage's own flip can move its input by more than its 30 mV of hysteresis, which sustains the chatter. On-chip capacitance cannot make 200 Ohm quiet. A source of a few Ohm, an on-chip reference buffer or a reference for each stage can, and the last two are later work. The op-amp and shunt change was not kept, since it did not cure the chatter and moved trip-point codes, and the references stay at the source resistance that the datasheet states.

Copies of the reference deck at ss_cold with the DAC references behind 1 mOhm, 5 Ohm and 20 Ohm and no inductance gave the same edges, all from start-up and ending by 540 ns, so a stiff source of 20 Ohm or less beside the capacitance keeps the chain quiet. Each DAC reference now has its own buffer inside the IP, a flipped voltage follower whose shunt NMOS holds the output and whose sensing transistor's gate is set by a slow error amplifier, and the pins carry only a gate current. Behind 200 Ohm and 2 nH the reference bench then counted no edge in idle at any corner.

EOC decided within one time step
--------------------------------

With the EOC latch in place, the first runs of the staircase and of the second level set at ff_cold both stopped at 2.59 us with timestep too small, cause unrecorded, as the EOC comparator tripped at the end of the sixth conversion. Nodes saved up to the stop showed ngspice taking 2 ns steps as the ramp approached the EOC threshold, and the step then collapsing. FL10's stop fell at the same event. With steps of at most 0.5 ns the level set ran through at ff_cold with every code within 1 LSB, and the staircase and the conversion bench ran through at every corner in CI, so the chain benches now step at most 0.5 ns. The circuit itself is not yet independent of the step.

Old eoc bench blind to VALID
----------------------------

The eoc bench before the EOC latch counted VALID only before the first start. Run through the new measurement, the circuit as it was then raised no VALID at all for its six accepted starts at tt and ff_cold, which no row had shown. The new bench counts EOC and VALID for every accepted start, and with the EOC latch each start gives exactly one of each.

Reference buffers, first sizings
--------------------------------

An NMOS differential amplifier driving the shunt at 0.9 V left its pair with 50 mV across it and gave 78 Ohm at 1 MHz, and an NMOS-input error amplifier at 0.9 V was 5.6 mV off at ss_cold. VREFH and VCM now sense the output with a PMOS, and NMOS followers shift the pin and the output down to a PMOS pair. At VCM and ss_cold the sensing gate must sit at 0.03 to 0.05 V, which the error amplifier cannot reach, so an NMOS source follower drives it. With 25 pF the buffers' rising impedance met the capacitor in a peak of 35 to 60 Ohm, so each buffered net has 50 pF behind a 12 Ohm rppd, and a 0.5 pF gate capacitor let the VREFL driver ring near 80 MHz, so it has 3 pF. Behind 2 nH the bare gate of the error pair stopped two runs with timestep too small at the pin, and a 20 kOhm and 2 pF filter now sits at each input. A 50 um single-finger device gave almost no current in ngspice, so every finger is at most 5 um.

Start-up of the reference buffers
---------------------------------

The buffered references follow the bias lines, which reach their level 200 to 300 ns after a 100 ns supply ramp at ss_cold and ss_hot, then overshoot by about 120 mV and settle with a 50 to 80 ns time constant, about 650 ns after the ramp at ss_hot. A faster second stage in the error amplifier made it worse. The staircase's first conversion at 410 ns read 1 LSB low at ss_hot. The chain benches now convert from 810 ns (staircase and level set), 910 ns (power) and after a ramp that starts at 750 ns (conversion), and the reference bench idles from 900 ns. The start-up itself is not mended.

Reference buffers' systematic error at ss_hot
---------------------------------------------

Behind 200 Ohm and 2 nH the reference bench read 0.7998 V as 212 at ss_hot against 213, with no edge in idle. The buffered VCM sat 0.32 mV and VREFH 0.65 mV high through the whole conversion, which moves that level by 0.195 LSB referred to the input, and the chain's own error at ss_hot did the rest. The buffer bench put VREFH's systematic error at ss_hot at the same 0.65 mV. The cause inside the buffers was not isolated, and it is not mended.

Model comparator held by an extrapolated crossing
-------------------------------------------------

With VCM characterised at 0.600004 V (ss_hot), the model's sine read its first 17 samples as 127 to 191, and ENOB fell to 4.93 bits. The chain starts at VCM and the runner's input at 0.6 V, so the first step moved the input 4 uV away from stage 1's lower trip point, which it had passed long before. The crossing, extrapolated from that step, fell about 15000 steps in the future, and stage 1's decision waited for it. The model now keeps every crossing within its step, and a test starts the model with VCM 4 uV above and below 0.6 V.

Stepped DNL and the flash hysteresis
------------------------------------

Stepped from 0.3005 V with the noise off, the model's DNL is 0.25 LSB on the design values and 0.375 to 0.438 LSB on the characterised parameters at tt, ss_hot and ff_cold, against 0.06 to 0.19 LSB on the ordered ramp. Each conversion then meets the flash comparators from the same side, and their hysteresis of 22 to 38 mV, 0.15 to 0.25 LSB at the input, moves every flash edge one way, which no later stage corrects. Halving the flash hysteresis in the model lowered the stepped DNL by 0.06 to 0.13 LSB. The flash keeps the comparator of the stages, since the DNL row holds with margin and a smaller hysteresis needs a new comparator and its own mismatch runs.

Settling constant from the residue at the next freeze
-----------------------------------------------------

Two attempts to characterise each stage's settling as the code sees it failed. With whole next stages as loads in the characterisation deck, ss_cold stopped with timestep too small at stage 2's summing node at 3.108 us. With the fixed loads and the constant taken from the residue error one freeze interval after each DAC flip, stage 1 gave 22 ns at tt against 7.5 ns from a forced flip in the step bench, since the input's part of each step arrives a comparator delay before the DAC's, and at ff_cold two flips with the input falling gave 6.7 and 13.9 ns, which the characterisation's factor-of-2 check refused. The characterisation keeps the median of seven tails, and a forced-flip segment like the step bench's is the next attempt.

Stage-1 hysteresis under 20 mV when fast and cold
-------------------------------------------------

The hysteresis benches drove a 0.1 mV/ns triangle. Near its trip point a comparator decides 25 to 30 ns after its input crosses, so each trip was read about 3 mV late and the band 5 to 6 mV too wide, and the 15 to 8 load ratio had been set against those figures. Under a static triangle, 4 mV/us through each trip, the extracted stage 1 read 19.6 and 19.9 mV at ff_cold and 18.3 and 19.0 mV at ff, 1.08 V and -40 C, under the 20 mV floor. No corner of either configuration had reached the fast and cold end at low supply. Halving the slow slope moves no trip by more than 0.15 mV (stage-1 configuration at tt, ff_cold_low and ss_hot_high).

The swing clamp conducts near the trip point, most when fast and cold. With its gate at VDD the band on the schematic spanned 25.2 to 40.8 mV over the five stage-1 corners, against 18.1 to 36.1 mV with the clamp. Halving the clamp's bias (a 4 um mirror) gave 22.4 to 39.5 mV extracted, but every comparator then decided later near a trip, since the off side swings deeper before the clamp takes its current. In the clean-clone CI run at 68ba59b the conversion bench's step onto stage 2's lower trip point at ff_cold read the right code with a residue error of 0.585 LSB at the flash freeze, over the bench's 0.5 LSB, because stage 6 decided 7.5 ns before its freeze. The characterisation at ss_cold also stopped with timestep too small at stage 2's summing node. A replica at 24 or 32 times the load raised the low end only to 19.6 and 20.6 mV. Cross fingers wider or shorter than the diode's, which change the ratio in smaller steps, spread the band (21.1 to 44.4 mV with 14 fingers of 0.35 um).

The cross-coupled load now has 16 fingers against 8, which moves the band up with little change in delay (3.73 to 3.80 ns at 10 mV of overdrive, characterisation at ss_hot, schematic). The extracted stage 1 reads 21.1 to 41.6 mV over the five corners of its configuration. 17 fingers gave 23.5 to 46.1 mV on the schematic, over the ceiling.

Under the static triangle, mismatch samples of the hysteresis bench stopped with timestep too small at a reference node during a DAC flip. With a 5 ns maximum step 4 of 60 stopped, with 2 ns 2 of 60, and with a 1 pF pad on each reference 3 of 60. At trtol 1 all 60 samples of the halved-clamp circuit ran through, but 3 of 60 of the final circuit stopped, and 2 of 60 with the IP's own reference decoupling on the bench's references. Every failing sample that was rerun with a 1 ns step ran through, so the stage-1 hysteresis benches step at most 1 ns at trtol 1, with the decoupling cell on their references.

Loop bench return ratio with the wrong sign
-------------------------------------------

The loop bench's probe source runs from the feedback side to the op-amp output, and its current probe injects at the output. With ib the current into the feedback side, the current into the output is 1 - ib, and the current return ratio is (1 - ib)/ib. The deck negated it, which reads too high a loop gain where the op-amp's output impedance approaches its load, near crossover. The phase margin read 8 to 10 degrees high, 79.0 deg against 70.7 deg for stage 1 at tt and 77.1 against 68.3 at ff_cold, with the extracted stage 1. The tests of the measurement fed it synthetic return ratios, so the probe's sign was never checked on a circuit. A test now runs the bench's own probe and return-ratio lines in ngspice on a two-pole amplifier with 1 kOhm output into a 2 kOhm divider. It reads 68.20 deg against 68.21 deg from the loop's equations, and 181.5 deg with the old sign. With the sign corrected, the least margin is 58.4 deg, stage 1 at ff with fast passives, 85 C and 1.32 V.

Documents that outlived the circuit
-----------------------------------

The supply power of 2.79 mW came from the CI run at c052a83, before the three reference buffers were added, and stayed in the results after them. The clean-clone run at 8688251 reads 4.77 mW from VDD at tt. The buffers' offset sigma of 0.8 to 1.5 mV came from five mismatch samples. Three fixed-seed samples at tt, in a check that is not kept as a bench, later read up to 7.6 mV on VREFH, which moves stage 1's lowest DAC level by 1.6 LSB at the input, so the sigma was withdrawn until a run of at least 30 samples characterises it. The ports tables said that RST_N holds the run flop clear but not that it must be low while VDD ramps. With RST_N high through a 10 ns supply ramp, in a check that is not kept as a bench either, the EOC block gave one BUSY and one EOC without an SOC at every corner tried.
