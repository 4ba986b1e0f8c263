# DAWPA

DAWPA is an 8-bit clockless ripple-pipeline ADC in IHP SG13G2 for the energy channel of an X-ray spectrometer. It converts a held peak of 0.3 to 0.9 V into a registered code without a clock near the charge front end. Six single-ended 1.5-bit resistive stages and a 2-bit flash settle as one continuous-time chain once the input is held. A start-of-conversion edge starts an RC ramp whose taps freeze the stage decisions in order, and the end of the ramp (EOC) registers the digitally corrected code. The supply is 1.08 to 1.32 V on sg13_lv devices, from -40 to 85 C, with no trim. The concept follows Picolli et al., "A Clock-Less 10-bit Pipeline-Like A/D Converter for Self-Triggered Sensors", Section II.

```
             VREFL VCM VREFH (bench, 5 Ohm each)
               |    |    |
          +----+----+----+--------------------------------------+
          | dawpa_ladder: 0.45 0.525 0.6 0.675 0.75 V            |
          +--+--------+--------+---------------+--------+-------+
VIN ------> stage1 --> stage2 --> ... ------> stage6 --> flash
             |h1 l1     |h2 l2                  |h6 l6    |q3..q1
             +----------+-----------------------+---------+----> dawpa_logic: correction, CODE[7:0], VALID
SOC ------> dawpa_eoc: BUSY, RC ramp, FZ1..FZ6, FZQ, EOC ------------> freezes to the stages and flash, EOC and BUSY to the logic
dawpa_bias (constant-gm, start-up) --> a 10 uA reference to each stage, the flash and the EOC block
```

## Results

Stage 1 is drawn, checked and extracted, and every transistor row below simulates its extracted netlist (Magic, capacitance only). The other blocks are simulated from their schematics with the kit's models, junction areas and estimated wire loads. The model rows come from the real-number model with parameters that the same bench measured on those blocks at its own corner. The figures come from one clean-clone run of `.ci/run` at b8a333d (empty HOME, 8 cores), bench by bench as named, in which every row of both configurations was met. That run still ended SIGNOFF FAIL on one planted fault: under `fault_circuit_model` the characterisation stopped at ss_hot with timestep too small, so the dnl row had no figure at that corner, though it read a missing code at the other three. The characterisation now runs at trtol 1 (`doc/failures.rst`). After that change the model bench, run with `signoff sim` at each corner, gave DNL of 0.064, 0.189, 0.064 and 0.065 LSB and ENOB of 7.93, 7.88, 7.97 and 7.96 bit at tt, ss_hot, ss_cold and ff_cold, the patched copy read a missing code at ss_hot, and the model on the staircase levels with the new parameters differed from CI's transistor codes by 1 LSB at ff_cold alone. A faults-only `signoff run` on a clean clone after the change read DNL of 1 LSB at all four corners under that fault, but its clean baseline, which reruns the staircase at every corner, did not finish in that session, so it gave no verdict line. No whole CI run was made after the change. The corners are those of the specification: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C).

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench | from |
|---|---|---|---|---|---|---|---|
| code error, sixteen levels | 1 LSB at tt, 2 LSB at every corner | 0 LSB | 0 LSB | 0 LSB | 1 LSB | staircase | transistors, stage 1 extracted |
| model against transistors, same sixteen levels | 1 LSB | 0 LSB | 0 LSB | 0 LSB | 1 LSB | staircase | model and transistors |
| DNL, model ramp of 16 steps a code | 0.7 LSB | 0.064 LSB | 0.189 LSB | 0.190 LSB | 0.065 LSB | model | model |
| INL, same ramp | | 0.105 LSB | 0.205 LSB | 0.227 LSB | 0.113 LSB | model | model |
| ENOB, model sine of 4096 held samples | 7.5 bit minimum, stretch | 7.94 bit | 7.85 bit | 7.94 bit | 7.65 bit | model | model, no noise |
| conversion time, SOC to valid code | 400 ns maximum, 300 ns stretch | 230.2 ns | 282.4 ns | 266.4 ns | 183.6 ns | conversion | transistors, stage 1 extracted |
| EOC after SOC, full-scale step | | 227.6 ns | 279.7 ns | 263.8 ns | 180.6 ns | conversion | transistors, stage 1 extracted |
| residue error at the flash freeze, referred to the input | 0.5 LSB (bench) | 0.12 LSB | 0.19 LSB | 0.11 LSB | 0.499 LSB | conversion | transistors, stage 1 extracted |
| comparator hysteresis, stage 1 | 20 to 45 mV | 34.7, 35.6 mV | 40.7, 42.3 mV | 31.0, 32.0 mV | 25.3, 25.3 mV | hysteresis | extracted |
| loop phase margin, worst stage | 55 deg minimum | 76.9 deg | 78.4 deg | 81.5 deg | 74.9 deg | loop | stage 1 extracted |
| first-stage gain error | 0.4 % maximum | 0.22 % worst of 30 samples | | | | gain | extracted, mismatch |
| loaded op-amp gain at 0.3 and 0.9 V out | 74 dB minimum (design review) | 85.4 and 85.1 dB lowest of 30 | | | | gain | extracted, mismatch |
| supply power, four conversions | 10 mW maximum at tt | 2.79 mW | | | | power | transistors, stage 1 extracted |
| bias start-up after the supply ramp | 5 us maximum | 0 us | 0 us | 0.022 us | 0 us | startup | schematic |
| bias current into each block | 7 to 14 uA (design) | 11.8 uA | 12.0 uA | 7.3 uA | 11.2 uA | startup | schematic |
| logic bench failures | 0 | 0 | | | | logic | logic with the model at design values |
| flow violations, routing and DRC | 0 | 0 | | | | flow | routed logic |
| flow setup and hold slack, slow and fast corners, 5 % derate | 0 ns minimum | 17.06 and 0.112 ns | | | | flow | routed logic |

At ff_cold the transistors gave 219 for 218 at the fifteenth level, and the model gave 174 for 173 at the twelfth, so both the code row and the agreement row stand 1 LSB from ideal there. The model's DNL steps lie where stage 1 and stage 2 change their decisions, and its lower ENOB at ff_cold in CI came from its settling, whose time constant that characterisation fitted at 19.2 ns there.

Stage 1 alone (`signoff/dawpa_stage1.toml`) has no DRC error and matches its schematic in LVS. Its hysteresis row, with a fixed kit-device equivalent of stage 2 as load, reads 31.6 to 35.7 mV over tt, ff_hot_low (ff, 1.08 V, 85 C, fast passives) and ss_cold_bcs (ss, 1.08 V, -40 C, fast passives) in the same CI run. Its area is 251 um by 261 um (65458 um2). The routed logic's cells take 3021 um2 without fill. The design-review benches, run with `signoff sim` outside CI on the same circuits, give the following. The step bench settles a forced 300 mV flip of the extracted stage 1 to 1 mV in 51.0 ns at tt, 72.9 ns at ss_hot, 68.6 ns at ss_cold and 52.1 ns at ff_cold, against design figures of 50 and 65 ns. The gate bench puts every DAC mux path under 0.1 % of Ru at every corner, 0.077 % at worst (VCM at ss_cold). The eoc bench gives no EOC and no VALID after a run flop forced set at power-up, and exactly one EOC for each accepted SOC edge at tt. `make crossings` ran the startup, gate, hysteresis, step, loop and eoc benches at three crossings of the specification's ranges (`doc/crossings.rst`), on the circuits before the op-amp's load bias went to 40 uA, and has not been run since. Every row and design figure held there except the step bench's settling, and the lowest phase margin was 67.2 deg, at ff transistors with 1.08 V, 85 C and fast passives.

The staircase at typical, from the same CI run (staircase bench at tt, extracted stage 1), drawn by `tools/plot_staircase.py` from the run's table. `doc/datasheet.rst` has the model's DNL, INL and spectrum and the settling of a forced decision.

![staircase at tt](doc/staircase_tt.png)

## Use

| command | what it does |
|---|---|
| `make` | builds the logic for ngspice's d_cosim, draws stage 1, and runs the staircase at typical: it characterises the blocks, converts the sixteen levels on transistors with the extracted stage 1 and then on the real-number model, and prints both codes against the ideal ones; it exits 0 when both code rows and the model-agreement row are met, after about 55 minutes on one core |
| `make test` | runs the project's own tests (pytest) and then `signoff run` on every configuration in `signoff/`, and fails on SIGNOFF FAIL or ERROR |
| `make layout` | draws stage 1 into `build/layout/dawpa_stage1.gds` |
| `make review` | runs the step, gate and eoc benches, which hold no row, at the four corners |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges and writes `doc/crossings.rst` |

The project needs `signoff`, the sign-off command installed on this machine. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in `signoff/pending`, which lists every row, block and planted fault not yet met or built, with its reason. It also needs ngspice 45 with its Icarus co-simulation library, Icarus Verilog 13, KLayout with the kit's PCells, Python 3 with pytest, the ihp-sg13g2 kit under `$PDK_ROOT`, and OpenROAD, Yosys with its built-in slang front end and the OpenROAD flow scripts under `$FLOW_HOME` for the logic's flow. Every package named here is served on this machine, and none stands in for another. `.ci/run` installs what is missing, runs `make test`, and prints the CPU time of every simulation and of the whole run.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VIN | in | 0.3 to 0.9 V | held peak, into 40 kOhm and 1 pF to VCM |
| VREFL, VCM, VREFH | in | 0.3, 0.6, 0.9 V | references from the bench |
| SOC | in | logic | a rising edge starts a conversion when BUSY is low, and is ignored otherwise |
| RST_N | in | logic | clears CODE and VALID, and holds the EOC block's run flop clear |
| BUSY | out | logic | high from an accepted SOC edge until EOC and every freeze are low again |
| EOC | out | logic | end of the ramp, registers CODE |
| CODE[7:0] | out | logic | registered on the rising edge of EOC |
| VALID | out | logic | rises with CODE, falls when BUSY rises or on RST_N, low from reset until the first EOC |
| VDD, VSS | supply | 1.08 to 1.32 V | |

H[6:1], L[6:1] and Q[3:1] pass from `dawpa_adc` to `dawpa_logic` inside the IP. The code is `126 + sum over k of (-1)^(k+1) d_k 2^(7-k) + q`, saturated to 0 to 255, with d_k = h_k + l_k - 1 and q the number of flash bits set.

## Blocks

| file | contents |
|---|---|
| `circuits/dawpa_opamp.sp` | NMOS-input folded cascode with Miller common-source output, scale parameter |
| `circuits/dawpa_comparator.sp` | continuous-time comparator, hysteresis from a 14 to 8 mirror ratio, swing clamp, two inverters |
| `circuits/dawpa_unit.sp` | resistor unit: eight rppd segments (Ru of 80 kOhm), PMOS gate with its n-well on VREFL, MIM lead capacitor |
| `circuits/dawpa_latch.sp` | freeze latch, transparent while its freeze is low |
| `circuits/dawpa_mux.sp` | DAC decode and the three reference gates, the wide VCM and VREFH gates behind buffers |
| `circuits/dawpa_stage.sp` | 1.5-bit stage: four units, summing-node shunt to VCM, op-amp, two comparators with latches, DAC mux |
| `circuits/dawpa_stage1.sp` | first stage: the stage with the op-amp at scale 1.5, 2 um units and a 34 kOhm shunt; drawn |
| `circuits/dawpa_flash.sp` | three comparators at 0.45, 0.6 and 0.75 V with freeze latches |
| `circuits/dawpa_ladder.sp` | rppd string from VREFL to VREFH in 75 mV steps |
| `circuits/dawpa_bias.sp` | constant-gm generator on rppd with start-up, one output for each block |
| `circuits/dawpa_eoc.sp` | run flop cleared by RST_N, rppd and MIM ramp, eight comparators on their own taps, reset switches, BUSY |
| `circuits/dawpa_adc.sp` | the chain, included by the benches |
| `circuits/dawpa_wires.sp` | estimated wire loads of 5 fF on the inner nets of the undrawn blocks, generated by `tools/wire_loads.py` |
| `layout/dawpa_stage1.py` | KLayout script that draws stage 1 from its schematic with the kit's PCells |
| `rtl/dawpa_logic.sv` | correction, code register, VALID |
| `model/dawpa_model.sv` | timed real-number model of the analog chain: each stage's three DAC levels with a gain and offset a segment, comparator trip points with hysteresis and delay, first-order settling, the flash and the EOC schedule |
| `model/dawpa_run.sv` | runner of the model with the logic: holds each level of a file, starts a conversion, writes the registered codes |
| `model/ideal.txt` | the design's own parameter values, for the logic bench |
| `flow/` | the logic's stock OpenROAD flow: settings, SDC with BUSY and EOC as clocks, `run.sh` and the report reader |

Stage 1 is drawn and extracted. Its input, feedback and DAC units and the shunt are interleaved segment by segment in one row, symmetric about its centre, with dummies at both ends, and the lead capacitors form one MIM array in the same order. The op-amp pair and each comparator pair are common-centroid, and the four unit gates share one n-well on VREFL. Stages 2 to 6, the flash, the ladder, the bias generator and the EOC block are simulated from their schematics with estimated wire loads.

![stage 1 layout](doc/stage1_layout.png)

## Testbenches

| bench | stimulus and load | figures |
|---|---|---|
| `staircase` (command) | characterisation, then sixteen levels at 0.3 V + (15k + 8.5) LSB, 400 ns each, SOC 10 ns after each step, whole chain with the logic in Icarus, then the same levels on the model | `code_error_lsb`, `model_agreement_lsb` and the sixteen codes of both |
| `model` (command) | characterisation, then a model ramp of 16 steps a code over the range and a model sine of 4096 held samples with 127 cycles at 0.2985 V amplitude, each conversion 400 ns | `dnl_lsb`, `inl_lsb`, `sinad_db`, `enob_bits` |
| `logic` (command, no corners) | Icarus bench around the model with its design parameters and the logic: reset with no unknown output, no EOC or VALID without an accepted SOC, 459 conversions against the ideal code, the SOC sequences of the eoc bench, reset during a conversion | `failures` |
| `flow` (command, no corners) | the stock OpenROAD flow on the logic, slow and fast corners, 5 % derate | `violations`, `setup_slack_ns`, `hold_slack_ns` |
| `conversion` | ramp at 0.15 mV/ns across a window round each stage-1 and stage-2 trip point, which holds the four trip points, then eight slots of 800 ns: full-scale steps both ways and steps from the low end onto each trip point (stage-1 ones also 0.5 LSB past), SOC with each step and again 350 ns later | `time_ns`, the code error against the ideal code of each held level, the residue error at the flash freeze referred to the input, the difference of the two conversions of a slot, freeze and EOC times |
| `hysteresis` | stage 1 driven by a 0.1 mV/ns triangle, stage 2 as load | `hysteresis_mv` of both comparators, centre error |
| `loop` | stages 1, 2 (for 2 to 5) and 6 at VIN = 0.62 V, each with its next stage as load, Tian probe at the op-amp output, operating point from nodesets of the known state, with source stepping where Newton alone fails and a settled transient where both fail (ff_cold) | `phase_margin_deg`, op-amp output and summing-node voltages, feedback factor at DC and at crossover, `sum_node_cap_ff`, noise gain |
| `gain` | stage 1 with stage 2 as load, eight levels at its VIN pin held by a transient from a supply ramp, 30 mismatch samples | `gain_error_pct`, loaded op-amp gain at 0.3 and 0.9 V out |
| `power` | four conversions over the range | `supply_mw` |
| `startup` | VDD ramps of 1 us and 100 us from 0 V into the bias generator and its eight block diodes | `settle_us`, `bias_ua` |
| `step` | stage 1 frozen at d = -1 and released to d = 0, a 300 mV flip of its output, stages 2 and 3 as load | `settle_ns` to 1 mV, and stage 2's recovery |
| `gate` | stage-1 units at 0.1 and 8 uA, and each DAC mux path at the DAC unit's full-scale current | gate resistance over Ru, drop over overdrive, each mux path over Ru |
| `eoc` | run flop forced set at power-up with RST_N low, then SOC pulses of 2 and 20 ns, held high, gaps of 2, 10 and 30 ns, SOC while busy, restart 5 ns after BUSY falls, SOC 1 ns after EOC, with the logic in Icarus | `unstarted_eoc`, `unstarted_valid`, `accepted_edges`, `good_edges` |
| `stage1` (in `signoff/dawpa_stage1.toml`) | extracted stage 1 alone with the bias generator and ladder, a fixed kit-device equivalent of stage 2's input as load, 0.1 mV/ns triangle | `hysteresis_mv` at tt and two crossings |

The figures of each deck are computed by `benches/measure.py` from the table the deck writes, and `tests/test_measure.py` tests each measurement on signals with known answers. The staircase and model benches are command benches of `benches/model.py`. Each first runs `benches/characterise.py`, which simulates the blocks at the bench's own corner through signoff's header and netlist (stage 1 extracted, with a fixed kit-device copy of a stage input as each stage's load, and the EOC block in its own deck) and writes the model's parameter file into the run's folder. Stages 2 to 6 take the figures of one characterised `dawpa_stage`. Nothing is kept between benches. `tests/test_characterise.py`, `tests/test_model_bench.py`, `tests/test_model.py`, `tests/test_logic.py` and `tests/test_flow.py` test these scripts, the model and the flow's report reader on known answers and garbled inputs. The `step`, `gate` and `eoc` benches hold no row, so `signoff run` skips them; `make review` runs them at the four corners.

Four planted faults are run by `signoff run`, each a patch applied to a copy. `tests/faults/circuit_gain_shunt.patch` wires the far end of stage 1's summing-node shunt to the stage input, for the gain row. `tests/faults/circuit_dac_length.patch` draws stage 1's DAC unit 3 % long, which the characterisation carries into the model, for the dnl row. `tests/faults/layout_interleave.patch` makes the layout script drop one member of each interleaved row, for LVS. `tests/faults/logic_sign.patch` gives stage 4's term the wrong sign in the correction, for the logic bench.

## Documents

- `doc/datasheet.rst`: the datasheet, with ports, timing, key parameters and the main curves.
- `doc/error_budget.rst`: the error budget with the design's block figures.
- `doc/design_review.rst`: the faults found in the plan and in the first landed circuit, their fixes and the runs that cover them.
- `doc/crossings.rst`: each block's shortest bench at the crossings of the specification's ranges, generated by `make crossings`.
- `doc/failures.rst`: design failures met so far, with cause and fix.

## Known limits

- The model's settling is one first-order time constant a stage, fitted to the median of seven step responses that overshoot and then leave a slow tail. It read 3.6 to 19.2 ns across stages and corners in the runs made here, against about 9 to 13 ns from the step bench's time to 1 mV, so the model's timing near a freeze is rough. Its codes rest on the measured DAC levels, gains, offsets and trip points, which is what the staircase compares.
- The model adds no noise. ngspice has no periodic noise analysis, and no `.noise` estimate was made here, so the model's ENOB leaves out thermal noise.
- A CI run costs 651 CPU-minutes and took 112 minutes on 8 cores, against the 200 CPU-minutes that a 2-core machine can give within CI's two hours. The conversion bench takes 72 to 92 minutes a corner and the staircase 48 to 63, as `.ci/run` prints them (`signoff/pending`, `ci_cpu_budget`).
- The step bench settles a forced DAC flip of the extracted stage 1 in 51.0 ns at tt and 72.9 ns at ss_hot, against design figures of 50 and 65 ns. The kick of stage 3's DAC reaches the stage-1 output through stage 2 (`signoff/pending`, `stage_settling`). The residue error at the flash freeze is at most 0.19 LSB at tt, ss_hot and ss_cold, but 0.499 LSB at ff_cold in one step onto stage 1's upper trip point, where the code was 1 LSB high.
- The loop bench reaches a true DC operating point at tt, ss_hot and ss_cold, and at ff_cold only through a settled transient (`signoff/pending`, `loop_operating_point`).
- Stage-1 hysteresis reads 42.2 mV at ss_hot on the extracted stage, 2.8 mV inside the 45 mV limit, against 5.2 mV of margin at ff_cold.
- Under a 3-sigma comparator offset in the EOC block, EOC can come within a few ns of the flash freeze. The margin is 24 ns at tt and 30 ns at ss_hot.
