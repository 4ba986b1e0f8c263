Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only, and the first landed circuit was reviewed once more. The table keeps every fault that held, its severity, the fix taken, and the test or run that covers it. DR1 to DR8 come from the first review of the plan, C1 to C5 from the second, FL1 to FL7 from the review of the first landed circuit, FL8 to FL21 from the review of the built converter, FL22 from a static measurement of the stage-1 hysteresis, FL23 from a check of the loop bench on a loop of known margin, AR1 to AR5 from the review of the plan's changes that answer them, RB1 to RB4 from the review of the reference buffers, and RP1 to RP4 from the review of the plan's reference change. A row whose fix is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ss, 1.08 V and -40 C a transmission gate at 0.6 V barely conducts, so a unit gate rises to about 3 kOhm and limits near 9 uA, and the first-stage output at VIN = 0.70 V is 0.58 V instead of 0.70 V.
     - high
     - Unit gates are PMOS only, gate at VSS, n-well on VREFL for 0.3 V of forward body bias, sized at ss_cold. Ru is 80 kOhm so a unit carries under 8 uA.
     - gate bench at every corner (gate resistance over Ru at 0.1 and 8 uA, drop over overdrive), then gain and staircase at ss_cold
   * - DR2
     - With 66 dB of loop gain, 4/A alone is 0.20 %, and 30 mismatch samples pass the 0.4 % gain-error row with a probability near 0.3.
     - high
     - The op-amp's loaded gain is at least 74 dB at every corner over a 0.3 to 0.9 V output. The gain error is taken at the stage's VIN pin.
     - gain bench, 30 samples, which also prints the loaded op-amp gain at 0.3 and 0.9 V out and 4/A
   * - DR3
     - Unit gates sized for ss_cold put 0.5 to 2 pF on the 20 kOhm summing node, whose pole near 37 MHz leaves about 50 degrees of phase margin.
     - high
     - A MIM lead capacitor across every unit keeps the feedback factor near one quarter above the node's own pole.
     - loop bench at every corner, with the summing-node capacitance beside each phase margin
   * - DR4
     - A stage-1 input 20 uV past a trip point decides only after about 135 ns at a slow corner, and a flip near EOC corrupts the code by up to 64 LSB.
     - high
     - Every stage comparator drives a latch frozen by a tap of the EOC ramp, and the redundancy absorbs a forced decision.
     - conversion bench: stage-1 and stage-2 trip points found by a slow ramp, steps onto them and 0.5 LSB past the stage-1 ones, each code judged against its held level and the residue error at the flash freeze
   * - DR5
     - A model stage with one gain and one offset cannot show a DAC level that is 1 % low, which gives a 0.64 LSB DNL step on transistors.
     - medium
     - The model carries three DAC levels and a gain and offset for each segment.
     - model test in tests/test_model_bench.py (a 1 % low stage-1 DAC weight moves the model ramp's DNL by 0.64 LSB within 0.1 at both trip points), and fault_circuit_model
   * - DR6
     - With a strong-inversion input pair the hysteresis goes as 1/(mu R) and falls to 18 to 19.5 mV at the fast-transistor, slow-resistor crossing.
     - medium
     - The comparator pair and mirrors run in weak or moderate inversion.
     - hysteresis bench at every corner, the stage-1 configuration's bench at the crossings ff_hot_low, ss_cold_bcs, ff_cold_low and ss_hot_high, and make crossings
   * - DR7
     - A 20 ns SOC pulse resets the ramp before EOC, SOC held high re-arms the ramp part-way, and VALID cleared by SOC needs a flop that the flow never times.
     - medium
     - An accepted SOC edge sets a transistor flop, edges while busy are ignored, and VALID compares a bit toggled by BUSY with its copy taken by EOC.
     - eoc bench (pulses of 2 and 20 ns, SOC held high, gaps of 2, 10 and 30 ns, SOC while busy, restart 5 ns after BUSY falls) and the logic bench
   * - DR8
     - The EOC comparator trips at VCM plus half its hysteresis and adds its own delay, so EOC comes 7 to 11 % later than RC ln 2 plus 10 ns.
     - low
     - The timing plan carries both effects.
     - conversion bench prints every freeze time and EOC beside the code time
   * - C1
     - Stages 2 and 3 (and 4 to 6) shared a freeze. At VIN = 0.5625 V a late decision of stage 2 flips its residue after stage 3 is frozen, and the code is off by 16 LSB.
     - high
     - Each stage is frozen on its own tap of the ramp, in order, spaced by a comparator delay plus op-amp settling.
     - conversion bench steps onto the stage-2 trip points as well as the stage-1 ones
   * - C2
     - The flash bits were never frozen, so a flash bit that moves 1 ns before EOC can register any mix of 127 and 128.
     - high
     - The flash bits have freeze latches too, frozen by their own tap before EOC.
     - conversion bench (freeze of the flash printed before EOC), staircase
   * - C3
     - EOC cleared BUSY while the ramp and the comparators were still resetting, so an SOC edge right after BUSY fell was lost or started a part-way ramp.
     - medium
     - EOC clears the run flop, and BUSY stays high until EOC and every freeze are low again.
     - eoc bench restart 5 ns after BUSY falls
   * - C4
     - Staircase levels 16 LSB apart give the same bits in stages 5, 6 and the flash at every level, so swapped stage bits pass every row.
     - medium
     - The levels sit at 0.3 V + (15k + 8.5) LSB, so the low four code bits take every value and the levels stay 8 LSB inside the range.
     - staircase bench
   * - C5
     - No reset value of the toggle bit and its copy makes VALID rise only at the first EOC.
     - medium
     - Both bits reset to the same value and a flag, cleared by RST_N and set by EOC, gates VALID.
     - logic bench (benches/logic.sv), first conversion of the staircase
   * - FL1
     - The summing-node capacitance beside the lead capacitors makes the feedback factor fall from one quarter at DC to about 0.17 above the units' corner near 4 MHz, so a 300 mV step leaves a tail of a few percent with about 40 ns and needs 100 to 114 ns to settle to 1 mV.
     - high
     - A plain rppd shunt from the summing node to VCM of Ru Cu/Cp, with no lead capacitor, makes the feedback factor flat from DC to beyond crossover. Cp is taken from the feedback factor's plateau. The freeze schedule was derived again from the new settling. On the extracted stage the op-amp's output-load bias runs at 40 uA and the summing node's neighbouring tracks stay free, which brought the step bench to 51.0 to 72.9 ns against design figures of 50 and 65 ns (signoff/pending, stage_settling).
     - step bench at every corner (settling to 1 mV after a DAC flip), loop bench (feedback factor at DC and at crossover), conversion bench
   * - FL2
     - At a trip point two conversions of the same held level can legitimately differ by 1 LSB, and the conversion bench demanded equal codes, so the row read unmet whether or not the chain had settled.
     - high
     - Each code is judged against the ideal code of its own held level with the code row's tolerance at that corner. The residue error at the flash freeze, referred to the input, fails a slot above 0.5 LSB. The difference of the two conversions of a slot is printed.
     - conversion bench, and its tests with a case on a code edge and a case of a 3 LSB settling error
   * - FL3
     - Six of the 30 gain samples found no DC operating point, and the loop and hysteresis benches reached theirs only through the transient fallback.
     - high
     - The gain bench reaches every level by a transient from a supply ramp. The loop bench starts from nodesets of its known state and reaches a true DC operating point at tt, ss_hot and ss_cold, and prints the op-amp output and summing-node voltages beside each margin. At ff_cold it still falls back to a settled transient (signoff/pending, loop_operating_point).
     - gain row with a figure from each of its 30 samples, loop bench at every corner
   * - FL4
     - A clean-clone CI run cost about 400 CPU-minutes, which a 2-core machine cannot finish within CI's two hours.
     - high
     - The staircase holds each level 400 ns instead of 500 ns, the conversion bench has slots of 800 ns instead of 900 ns, and the gain bench runs one transient a sample instead of five operating points, with 5 ns steps in its settled holds. The conversion bench's ramp is slow only across the four trip-point windows. A profile put 89 % of a chain run in the transistor models and showed that the trtol of 1 forced by the logic's bridges quadruples the time points, and every option that raised it stopped the chain with timestep too small. The whole run stays over the 200 CPU-minutes asked for (signoff/pending, ci_cpu_budget).
     - .ci/run prints the CPU minutes of the whole run and the time of each simulation
   * - FL5
     - At d = -1 the NMOS of the VREFH mux gate is nearly off, and the PMOS alone is 0.32 % of Ru at tt and 0.49 % at ss_cold against 0.1 %.
     - medium
     - The mux has its own cell with a much wider, buffered VREFH PMOS and a wider VREFL NMOS.
     - gate bench, each mux path over Ru at every corner
   * - FL6
     - A run flop that wakes up set makes a conversion without a start, and if RST_N is released before its EOC, the logic registers a code and raises VALID.
     - medium
     - RST_N clears both latches of the run flop.
     - eoc bench, run flop forced set at power-up and RST_N released before the would-be EOC, counting EOC and VALID
   * - FL7
     - The main command failed after 35 minutes, because signoff sim returns non-zero while the staircase prints no model figure.
     - medium
     - make prints the sixteen codes against the ideal ones and exits by the project's own judgement of the codes.
     - make on a clean clone
   * - FL8
     - Behind 200 Ohm, 2 nH and a 1 pF pad on each reference, the idle chain with VIN held at 0.8 V chatters, with VCM swinging from 406 to 721 mV.
     - high
     - Each DAC reference is driven by its own buffer inside the IP (dawpa_refbuf, dawpa_refbuf_low), a flipped voltage follower under a slow error amplifier, with 50 pF behind 12 Ohm on each buffered net, and the mux breaks before it makes. The pins carry only a gate current. Decoupling alone, the op-amps and shunts on a quiet tap, and 100 pF a reference did not cure the chatter (doc/failures.rst). The buffers' offsets under mismatch, their start-up and their impedance at ss_cold stay open (signoff/pending, reference_source).
     - reference bench behind 200 Ohm, 2 nH and 1 pF at the four corners reading the buffered nets (make references at f2a5f49, 0 idle edges at each), buffer bench benches/refbuf.sp (make review)
   * - FL9
     - Two KLayout runs that start together share the kit's fixed file in the temporary folder, so the clean-clone CI failed on a planted fault's build.
     - high
     - Each KLayout run of the Makefile (layout and extraction) gets its own temporary folder under build/.
     - two make layout side by side in two clones, five times, all green; the clean-clone CI run
   * - FL10
     - A staircase deck with other levels stopped at ff_cold with timestep too small at an EOC.
     - high
     - EOC is a latch with a defined width (AR1). The second level set (benches/levels.sp) and the staircase still stopped at ff_cold at the EOC of their sixth conversion, where the EOC comparator decided within one 2 ns step. The chain benches now step at most 0.5 ns, and the second level set runs through at every corner. The run flop and the EOC latch now hold their state through weak keepers on 24 to 40 fF, and the eoc bench gives one EOC and one VALID for each accepted start at every corner under xtrtol 7 with a 1 ns step as well. At a 2 ns step it still stops at ff_cold (signoff/pending, eoc_step_control).
     - make levels at every corner, recorded in doc/levels.rst
   * - FL11
     - The model's DNL ramp steps each conversion from the one before, its most favourable order.
     - high
     - DNL and INL come from 16 levels a code, each stepped from 0.3005 V after 200 ns there, as a held peak arrives, with the model's noise off, and the ordered ramp is printed beside them. The stepped DNL is 0.19 to 0.31 LSB where the ordered ramp reads 0.06 to 0.12 LSB (signoff sim at ss_hot and ff_cold). Halving the flash hysteresis in the model lowered the stepped DNL by 0.06 to 0.13 LSB, and the flash keeps its comparator (doc/failures.rst).
     - dnl row on the stepped ramp at every corner; model bench tests in which a 40 ns stage-1 constant moves the stepped DNL over 2 LSB and leaves the ordered one under 0.1
   * - FL12
     - The model-agreement row cannot tell a characterised model from its design values.
     - high
     - The staircase bench prints, level by level, the model's and the transistors' residue at the flash freeze referred to the input, and stage 1's and stage 2's trip points from a slow ramp after the last level against the model's. A characterised model differs by at most 0.111 LSB at tt. No row judges the comparison yet, since the budget's 0.3 LSB also passes the design values (signoff/pending, residue_agreement).
     - staircase bench; bench tests on a recorded tt run in which a 3 mV stage-1 DAC error fails 0.3 LSB and the characterised model passes
   * - FL13
     - The ladder, the EOC divider and the ramp string put about 37 uA on the DAC reference pins.
     - medium
     - They take a second pair of pins (VREFL_LAD, VREFH_LAD), so the DAC pins carry only the DACs' current.
     - every chain bench drives both pairs
   * - FL14
     - The EOC ramp reset dumps its charge into VREFL.
     - medium
     - The ramp capacitor returns to VREFL_LAD, so its reset shorts it across itself, and the comparator node empties into it. The trajectory and taps are kept, and every freeze lies within 0.6 ns of its earlier time.
     - eoc bench at every corner, with VREFL_LAD's largest excursion after EOC and every freeze time
   * - FL15
     - A DAC flip of stage 1 kicks VIN by 70 mV behind 1 kOhm.
     - medium
     - The kick is a current of about 0.4 mA set by the DAC edge through the input units' lead capacitors, which the gain match needs, so VIN needs a stiff source. The datasheet states at most 50 Ohm with at least 20 pF at the pin, where the kick is 2.7 mV and VIN is within 0.1 mV 39 ns later. The staircase, conversion, step and power benches drive VIN through it.
     - step bench at 10 Ohm, 100 Ohm, 1 kOhm and the stated source; staircase and conversion benches
   * - FL16
     - Under mismatch the hysteresis leaves the window at ss_hot, and its nominal spans 25.3 to 42.3 mV over the corners.
     - medium
     - The comparator's input pair is twice as wide, deeper in weak inversion, and the cross-coupled load had 15 fingers against 8, now 16. The ramp comparators keep the first sizes so that the freezes do not move.
     - make mismatch (30 samples at ss_hot and ff_cold): static stage-1 hysteresis 31.7 to 41.3 mV at ss_hot and 18.5 to 27.3 mV at ff_cold, two samples under 20 mV; hysteresis row at every corner, 22.5 to 38.4 mV
   * - FL17
     - The model's settling constant is an ill-conditioned fit without the next stage's kick.
     - medium
     - Not mended. Two attempts at a constant from the residue at the next freeze failed (doc/failures.rst), and the median of seven tails stays (signoff/pending, model_settling).
     - characterisation tests on synthetic tails
   * - FL18
     - The model is nominal only, with its noise written as zero.
     - medium
     - The characterisation takes the input-referred noise from a .noise run of stage 1 loaded by stage 2 at each corner, over 1 kHz to 10 GHz, written as an estimate, and fails where the rppd resistors give under 10 % of the output noise. At tt it is 0.33 mV rms, of which the resistors give 254 uV of 656 uV at the output, against 231 uV by hand. The model draws it as seeded samples in the ENOB sine, and the static figures and the staircase run with it off. The mismatch target is not built (signoff/pending, model_mismatch).
     - model bench prints the noise it used and its source; characterisation tests on the noise integral, its referral and the resistor share
   * - FL19
     - Documents and comments contradict the files.
     - low
     - The planted patches have context lines and apply with git apply. The gain patch's text and the README describe it as it is, the README's hysteresis margins agree with its table, and the datasheet gives the worst gain sample under Max. The flow's SDC gives FZQ at 19.2 ns before EOC at ff_cold and takes 18 ns, and gives the next BUSY edge as later than EOC's 18 ns width. The datasheet's own rework is open (signoff/pending, datasheet_review).
     - reading; git apply --check on every patch
   * - FL20
     - A step onto stage 1's upper trip point at ff_cold moves from +1 to -2 LSB with the numerics while its residue error stays under 0.5 LSB.
     - high
     - The conversion bench prints each slot's frozen decisions, the flash bits and the flash bits that its residue at the freeze implies. In CI at c052a83 the same step read 1 LSB high with a residue error of 0.016 LSB, because the residue sat 9 mV under the 0.6 V flash threshold inside that comparator's hysteresis. The flash's hysteresis so turns a residue at a code edge into a whole LSB. A 2 LSB error was not reproduced and its cause is not proven (signoff/pending, trip_point_numerics).
     - conversion bench at every corner
   * - FL21
     - CI takes 89 to 101 minutes of its 120, and a relaxed step control loses EOC.
     - high
     - Stage 1 is simulated from a finger-merged extracted netlist that make builds and the cell's extracted key names (501 to 133 MOS). The conversion bench converts once in each 450 ns slot, and the gain fault runs a nominal row. The clean-clone CI run at c052a83 took 41 minutes and 298.9 CPU-minutes. The chain stays at trtol 1 with steps of at most 0.5 ns, since the EOC latch still changes state within one step at xtrtol 7 (signoff/pending, ci_cpu_budget and eoc_step_control).
     - .ci/run prints its wall time and CPU minutes
   * - FL22
     - Read statically, stage-1 hysteresis is 18.3 mV at ff, 1.08 V, -40 C.
     - medium
     - Cross-coupled load at 16 fingers against 8, 21.1 to 41.6 mV.
     - hysteresis bench, stage-1 configuration at ff_cold_low and ss_hot_high
   * - FL23
     - The loop bench's current return ratio had its sign swapped and read phase margins 8 to 10 degrees high.
     - medium
     - Sign corrected, 68.3 deg least at the corners, 58.4 deg at ff and 85 C.
     - tests/test_loop_probe.py, loop bench
   * - AR1
     - A defined EOC width cannot be built as planned, and SOC held high can restart the ramp.
     - high
     - EOC is a latch that the EOC comparator sets and that clears only once the run flop reads cleared and an rppd and MIM delay of at least 18 ns at ff_cold has run. The ramp resets only after that delay. EOC also writes the run flop's stored nodes directly. The flop and the latch hold their state through weak keepers on 24 to 40 fF of MIM, so no time step can carry a state over.
     - eoc bench at every corner (SOC held high, pulses of 2 and 20 ns, gaps, reactive edges), rows eoc_extra, eoc_missing, eoc_valid_extra, eoc_valid_missing and eoc_width
   * - AR2
     - The relaxed step control is the one under which FL20 reads -2 LSB, and its check had no trip point.
     - high
     - The chain stays at trtol 1. The conversion bench ran under both step controls at every corner (the decks of make stepcontrol, without the reference buffers). Every trip-point code agreed within 1 LSB, but at ff_cold stage 6 froze at +1 against 0 on stage 2's lower trip point, so the decisions do not agree everywhere and the chain does not move.
     - conversion bench under both step controls at the four corners (tools/stepcontrol.py and its tests), recorded in doc/failures.rst
   * - AR3
     - Decoupling sized for a few mV a flip moves the error to the next freeze.
     - medium
     - Each buffered DAC reference carries 50 pF behind a 12 Ohm damping resistor, and its buffer, not the pin, recovers the charge of a flip. Behind 200 Ohm, 2 nH and 1 pF on the pins, the references at the flash freeze are within 0.064 LSB of their levels referred to the input at tt, ss_cold and ff_cold. At ss_hot the buffers' systematic errors (0.32 mV on VCM, 0.65 mV on VREFH) give 0.195 LSB, and one code reads 1 LSB low (signoff/pending, reference_source).
     - reference bench behind 200 Ohm at the four corners (make references at f2a5f49), every reference at every freeze
   * - AR4
     - A ramp reset to VSS lengthens the freeze schedule or starves stage 2.
     - medium
     - The ramp keeps its trajectory and taps, and only the ramp capacitor's return moved to VREFL_LAD.
     - eoc bench, freeze and EOC times beside the earlier ones
   * - AR5
     - With the model's noise on, the DNL figure is mostly sampling noise.
     - medium
     - DNL and INL run with the noise off, and the ENOB sine with it on. The model bench prints which noise each figure used.
     - model bench
   * - RB1
     - The buffers' untrimmed offsets (sigma 1.4 to 3.5 mV over 30 samples at tt) move stage 1's code edges, and 7 of 30 samples give a stage-1 DNL over 0.7 LSB.
     - high
     - Not built yet. The references come from their pins, with no active element, behind the board's 100 nF and a damped on-chip MIM capacitor.
     - not yet covered (signoff/pending, review_rb1)
   * - RB2
     - The same offsets move codes at the top of the range by up to 5 LSB, and the code rows are judged without mismatch.
     - medium
     - Not built yet, as RB1.
     - not yet covered (signoff/pending, review_rb2)
   * - RB3
     - A 2 to 10 ns RST_N pulse during a conversion leaves the run flop's slave set through its weak keeper, and a whole conversion follows with no SOC.
     - medium
     - Not built yet. RST_N is to clear both latches of the run flop directly.
     - not yet covered (signoff/pending, review_rb3)
   * - RB4
     - The buffers draw about 2 mW at tt and their decoupling takes more area than stage 1, and the documents gave the power from before them.
     - medium
     - The power row gives 4.77 mW at tt on the present circuit. Removing the buffers is not built yet.
     - power bench in CI (clean-clone run at 8688251), signoff/pending, review_rb4
   * - RP1
     - A 1.5 to 2 ns RST_N pulse at EOC lets the EOC latch set again, and the logic raises VALID on the aborted conversion's bits.
     - medium
     - Not built yet. The EOC latch is to set only while the run flop is set, and VALID to rise only on an EOC after a BUSY rise since reset.
     - not yet covered (signoff/pending, review_rp1)
   * - RP2
     - The plan described the ramp reset both to VREFL of the second pair and to VSS.
     - medium
     - The built arrangement stands, with the ramp capacitor returned to VREFL_LAD.
     - eoc bench, VREFL_LAD's largest excursion after EOC
   * - RP3
     - Benches that start the board's 100 nF at 0 V run microseconds off their references.
     - medium
     - Not built yet. Every bench with the board is to start its capacitors at their levels, with a start-up case for the time to the first code.
     - not yet covered (signoff/pending, review_rp3)
   * - RP4
     - A DAC flip draws up to 1.07 pC from VCM at ff_cold, three times the 0.35 pC that the decoupling was sized for.
     - low
     - Not built yet. The capacitor, damping resistor and pin currents are to be sized from the measured charge at each corner.
     - not yet covered (signoff/pending, review_rp4)
