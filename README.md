# DAWPA

DAWPA is an 8-bit clockless ripple-pipeline ADC in IHP SG13G2 for the energy channel of an X-ray spectrometer. It converts a held peak of 0.3 to 0.9 V into a registered code without a clock near the charge front end. Six single-ended 1.5-bit resistive stages and a 2-bit flash settle as one continuous-time chain once the input is held. A start-of-conversion edge starts an RC ramp whose taps freeze the stage decisions in order, and the end of the ramp (EOC) registers the digitally corrected code. The supply is 1.08 to 1.32 V on sg13_lv devices, from -40 to 85 C, with no trim. The concept follows Picolli et al., "A Clock-Less 10-bit Pipeline-Like A/D Converter for Self-Triggered Sensors", Section II.

```
             VREFL VCM VREFH (200 Ohm)     VREFL_LAD VREFH_LAD (5 Ohm)
               |    |    |                     |        |
          dawpa_refbuf, 50 pF each      +------+--------+-------------------+
               |    |    |              | dawpa_ladder: 0.45 0.525 0.6 0.675 0.75 V
               +----+----+--> every DAC mux           |
                                        +--+--------+--------+-------+------+
VIN (50 Ohm, 20 pF) --> stage1 --> stage2 --> ... --> stage6 --> flash
                        |h1 l1     |h2 l2             |h6 l6     |q3..q1
                        +----------+------------------+----------+--> dawpa_logic: correction, CODE[7:0], VALID
SOC --> dawpa_eoc (on VREFL_LAD, VREFH_LAD): BUSY, RC ramp, FZ1..FZ6, FZQ, EOC latch --> freezes, EOC and BUSY
dawpa_bias (constant-gm, start-up) --> a 10 uA reference to each stage, the flash and the EOC block
```

## Results

Stage 1 is drawn, checked and extracted, and every transistor row below simulates its extracted netlist (Magic, capacitance only, parallel fingers merged). The other blocks are simulated from their schematics with the kit's models, junction areas and estimated wire loads. The model rows come from the real-number model with parameters that the same bench measured on those blocks at its own corner. Every figure in the table but the hysteresis and loop rows comes from one clean-clone run of `.ci/run` at c052a83 on 8 cores, in which both configurations ended SIGNOFF PASS. That run took 41 minutes 11 s and 298.9 CPU-minutes, against 94 to 112 minutes and 570 to 651 CPU-minutes in the two clean-clone runs before it, and more than the 200 CPU-minutes that a 2-core machine can give (`signoff/pending`, `ci_cpu_budget`). A second clean-clone run at 3bd33c0, after a change to the measurement code and the documents, gave every figure identical and took 43 minutes 37 s and 317.7 CPU-minutes. The circuit has changed since c052a83 (reference buffers, EOC keepers, the comparator's cross-coupled load), so those rows describe the earlier circuit. The hysteresis row is the static band of the present comparator, from `signoff sim` at baf9b37, the loop row is from `signoff sim` at 88658c6, and the power row is from the clean-clone run of `.ci/run` at 8688251, on the present circuit. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C).

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench | from |
|---|---|---|---|---|---|---|---|
| code error, sixteen levels | 1 LSB at tt, 2 LSB at every corner | 0 LSB | 0 LSB | 0 LSB | 0 LSB | staircase | transistors, stage 1 extracted |
| model against transistors, same sixteen levels | 1 LSB | 0 LSB | 0 LSB | 0 LSB | 0 LSB | staircase | model and transistors |
| DNL, model ramp of 16 steps a code | 0.7 LSB | 0.065 LSB | 0.127 LSB | 0.064 LSB | 0.065 LSB | model | model |
| INL, same ramp | | 0.107 LSB | 0.166 LSB | 0.078 LSB | 0.106 LSB | model | model |
| ENOB, model sine of 4096 held samples | 7.5 bit minimum, stretch | 7.94 bit | 7.89 bit | 7.97 bit | 7.97 bit | model | model, no noise |
| conversion time, SOC to valid code | 400 ns maximum, 300 ns stretch | 229.9 ns | 281.7 ns | 265.6 ns | 183.1 ns | conversion | transistors, stage 1 extracted |
| residue error at the flash freeze, referred to the input | 0.5 LSB (bench) | 0.073 LSB | 0.168 LSB | 0.056 LSB | 0.069 LSB | conversion | transistors, stage 1 extracted |
| comparator hysteresis, stage 1, static | 20 to 45 mV | 31.2, 32.5 mV | 36.0, 38.4 mV | 27.0, 28.2 mV | 22.5, 22.6 mV | hysteresis | extracted |
| loop phase margin, worst stage | 55 deg minimum | 70.7 deg | 72.2 deg | 74.9 deg | 68.3 deg | loop | stage 1 extracted |
| first-stage gain error | 0.4 % maximum | 0.263 % worst of 30 samples | | | | gain | extracted, mismatch |
| first-stage gain error, nominal | 0.18 % (error budget) | 0.109 % | 0.153 % | 0.127 % | 0.088 % | gain | extracted |
| loaded op-amp gain at 0.3 and 0.9 V out | 74 dB minimum (design review) | 85.2 and 85.2 dB lowest of 30 | | | | gain | extracted, mismatch |
| supply power from VDD, four conversions | 10 mW maximum at tt | 4.77 mW | | | | power | transistors, stage 1 extracted |
| bias start-up after the supply ramp | 5 us maximum | 0 us | 0 us | 0.022 us | 0 us | startup | schematic |
| EOC and VALID beyond or short of one a start | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | eoc | schematic |
| EOC width | 10 ns minimum | 22.95 ns | 30.24 ns | 31.76 ns | 17.93 ns | eoc | schematic |
| logic bench failures | 0 | 0 | | | | logic | logic with the model at design values |
| flow violations, routing and DRC | 0 | 0 | | | | flow | routed logic |
| flow setup and hold slack, slow and fast corners, 5 % derate | 0 ns minimum | 17.06 and 0.112 ns | | | | flow | routed logic |

Every planted fault was caught in the same run: the gain fault read the nominal gain row out of its limit, the model fault the dnl row, and the logic fault the logic bench, and the layout fault failed LVS in the stage-1 configuration. The conversion bench prints each slot's frozen decisions and flash bits. Its step onto stage 1's upper trip point at ff_cold read 1 LSB high with a residue error of 0.016 LSB, because the residue sat 9 mV under the flash's 0.6 V threshold, inside that comparator's hysteresis.

Stage 1 alone (`signoff/dawpa_stage1.toml`) has no DRC error and matches its schematic in LVS. Its hysteresis row, with a fixed kit-device equivalent of stage 2 as load, reads a static band of 21.1 to 41.6 mV over tt, ff_hot_low (ff, 1.08 V, 85 C, fast passives), ss_cold_bcs (ss, 1.08 V, -40 C, fast passives), ff_cold_low (ff, 1.08 V, -40 C, fast passives) and ss_hot_high (ss, 1.32 V, 85 C, slow passives) (`signoff sim` at baf9b37). The band is least at ff_cold_low (21.1 and 21.7 mV) and largest at ss_hot_high (40.1 and 41.6 mV), the two ends that the four corners of the specification leave out. Its area is 73708 um2.

In the same CI run the eoc bench, with the EOC block's reference pair behind 200 Ohm, 2 nH and 1 pF, moved VREFL_LAD by at most 31.4 mV after EOC (ff_cold, 8.5 to 18.1 mV elsewhere). Outside CI, on the same circuits:

- `make mismatch` (`signoff sim` at baf9b37) put the static stage-1 hysteresis over 30 fixed-seed mismatch samples at 31.7 to 41.3 mV at ss_hot (sigma 2.36 mV) and 18.5 to 27.3 mV at ff_cold (sigma 1.71 mV), where samples 12 and 11 read 18.5 and 19.2 mV, under the 20 mV floor. The comparator alone gave 32.5 to 40.4 mV and 19.3 to 25.6 mV, two samples under 20 mV at ff_cold.
- `make levels` (`signoff sim`) converted sixteen levels drawn with a fixed seed within 1 LSB at every corner (`doc/levels.rst`). At tt, ss_hot and ss_cold it ran with 2 ns steps. At ff_cold that run stopped at the sixth EOC, and the level set, with more nodes saved and 0.5 ns steps as the chain benches now use, ran through.
- A one-conversion copy of the eoc bench with `signoff sim` put every freeze within 0.6 ns of its time before the EOC latch, and moved the reference pin by 7 to 31 mV after EOC over the corners, against 75 to 220 mV when the ramp reset into the pin.
- The reference bench (`signoff sim`) found the idle chain chattering behind 200 Ohm and 2 nH at tt, and behind 50 Ohm at ff_cold, with 25 pF on each DAC reference. Behind 5 Ohm and 2 nH it counted 1 comparator edge in idle at tt and 6 at ss_hot, with codes right and references within 1.8 mV at every freeze, and stopped with timestep too small at ss_cold and ff_cold. Three attempts at 200 Ohm are in `doc/failures.rst` (`signoff/pending`, `reference_source`).
- Copies of the step bench run with ngspice at tt put VIN's dip at a DAC flip at 4.5 mV behind 10 Ohm, 33 mV behind 100 Ohm, 70 mV behind 1 kOhm and 2.7 mV behind the stated 50 Ohm and 20 pF, where stage 1 settles to 1 mV in 49.5 ns.

The staircase at typical from the same CI run (staircase bench at tt, extracted stage 1), drawn by `tools/plot_staircase.py` from the run's table. The layout picture below comes from `signoff run` of the stage-1 configuration on the layout of 3ce3c74. `doc/datasheet.rst` has the model's DNL, INL and spectrum from the same run, and the settling of a forced decision from an earlier run that it names.

![staircase at tt](doc/staircase_tt.png)

## Use

| command | what it does |
|---|---|
| `make` | builds the logic for ngspice's d_cosim, draws and extracts stage 1, and runs the staircase at typical: it characterises the blocks, converts the sixteen levels on transistors with the extracted stage 1 and then on the real-number model, and prints both codes against the ideal ones; it exits 0 when both code rows and the model-agreement row are met, after about 30 minutes on one core (27 CPU-minutes of staircase in CI) |
| `make test` | runs the project's own tests (pytest) and then `signoff run` on every configuration in `signoff/`, and fails on SIGNOFF FAIL or ERROR |
| `make layout` | draws stage 1 into `build/layout/dawpa_stage1.gds`, with KLayout in its own temporary folder |
| `make extracted` | extracts stage 1 with `signoff extract` and merges its parallel fingers into `build/extracted/dawpa_stage1.merged.spice` |
| `make levels` | runs the staircase on the second level set at the four corners and writes `doc/levels.rst` |
| `make mismatch` | runs the comparator alone and the stage-1 hysteresis bench with 30 fixed-seed mismatch samples at ss_hot and ff_cold |
| `make references` | runs the reference bench behind 200 Ohm and 2 nH at the four corners |
| `make stepcontrol` | runs the conversion bench under the chain's step control and under xtrtol 7 with a 1 ns step at the four corners, and compares the decisions and codes of the trip-point slots |
| `make review` | runs the step, gate and reference benches, which hold no row, at the four corners |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges and writes `doc/crossings.rst` |

The project needs `signoff`, the sign-off command installed on this machine. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in `signoff/pending`, which lists every row, block and planted fault not yet met or built, with its reason. It also needs ngspice 45 with its Icarus co-simulation library, Icarus Verilog 13, KLayout with the kit's PCells, Python 3 with pytest, the ihp-sg13g2 kit under `$PDK_ROOT`, and OpenROAD, Yosys with its built-in slang front end and the OpenROAD flow scripts under `$FLOW_HOME` for the logic's flow. Every package named here is served on this machine, and none stands in for another. `.ci/run` installs what is missing, runs `make test`, and prints the CPU time of every simulation, the CPU minutes of the whole run and its wall time.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VIN | in | 0.3 to 0.9 V | held peak, into 40 kOhm and 1 pF to VCM; from a source of at most 50 Ohm with at least 20 pF at the pin |
| VREFL, VCM, VREFH | in | 0.3, 0.6, 0.9 V | DAC references into on-chip buffers with 50 pF each on their outputs; from a source of at most 200 Ohm with 2 nH |
| VREFL_LAD, VREFH_LAD | in | 0.3, 0.9 V | second reference pair for the ladder, the EOC divider and the ramp string, about 37 uA |
| SOC | in | logic | a rising edge starts a conversion when BUSY is low, and is ignored otherwise |
| RST_N | in | logic | clears CODE and VALID, and holds the EOC block's run flop clear. Hold RST_N low while VDD ramps up, because a run flop that powers up set starts one conversion without an SOC edge. |
| BUSY | out | logic | high from an accepted SOC edge until EOC and every freeze are low again |
| EOC | out | logic | end of the ramp, registers CODE, held at least 10 ns by the EOC latch |
| CODE[7:0] | out | logic | registered on the rising edge of EOC |
| VALID | out | logic | rises with CODE, falls when BUSY rises or on RST_N, low from reset until the first EOC |
| VDD, VSS | supply | 1.08 to 1.32 V | |

H[6:1], L[6:1] and Q[3:1] pass from `dawpa_adc` to `dawpa_logic` inside the IP. The code is `126 + sum over k of (-1)^(k+1) d_k 2^(7-k) + q`, saturated to 0 to 255, with d_k = h_k + l_k - 1 and q the number of flash bits set. The source requirements are those under which the runs named in the results hold. The reference bench (`make references`) drives VREFL, VCM and VREFH through 200 Ohm, 2 nH and a 1 pF pad at the four corners, and the eoc bench drives VREFL_LAD and VREFH_LAD the same way.

## Blocks

| file | contents |
|---|---|
| `circuits/dawpa_opamp.sp` | NMOS-input folded cascode with Miller common-source output, scale parameter |
| `circuits/dawpa_comparator.sp` | continuous-time comparator, weak-inversion pair, hysteresis from a 16 to 8 mirror ratio, swing clamp, two inverters; the ramp comparators keep a narrower pair and 14 to 8 |
| `circuits/dawpa_unit.sp` | resistor unit: eight rppd segments (Ru of 80 kOhm), PMOS gate with its n-well on VREFL, MIM lead capacitor |
| `circuits/dawpa_latch.sp` | freeze latch, transparent while its freeze is low |
| `circuits/dawpa_mux.sp` | DAC mux that breaks before it makes: each reference gate is enabled by a NOR of its select and the drives of the other two |
| `circuits/dawpa_stage.sp` | 1.5-bit stage: four units, summing-node shunt to VCM, op-amp, two comparators with latches, DAC mux |
| `circuits/dawpa_stage1.sp` | first stage: the stage with the op-amp at scale 1.5, 2 um units and a 34 kOhm shunt; drawn |
| `circuits/dawpa_flash.sp` | three comparators at 0.45, 0.6 and 0.75 V with freeze latches |
| `circuits/dawpa_ladder.sp` | rppd string from VREFL_LAD to VREFH_LAD in 75 mV steps |
| `circuits/dawpa_decap.sp` | 50 pF of MIM behind a 12 Ohm damping rppd on each buffered DAC reference |
| `circuits/dawpa_refbuf.sp` | VCM and VREFH buffer: flipped voltage follower on a PMOS sensing transistor, error amplifier on level-shifted inputs |
| `circuits/dawpa_refbuf_low.sp` | VREFL buffer: the same follower on an NMOS sensing transistor, PMOS-pair error amplifier |
| `circuits/dawpa_bias.sp` | constant-gm generator on rppd with start-up, one output for each block |
| `circuits/dawpa_eoc.sp` | run flop cleared by RST_N and EOC, rppd and MIM ramp whose capacitor returns to VREFL_LAD, eight comparators on their own taps, EOC latch with an rppd and MIM delay before the ramp resets, BUSY |
| `circuits/dawpa_adc.sp` | the chain, included by the benches |
| `circuits/dawpa_wires.sp` | estimated wire loads of 5 fF on the inner nets of the undrawn blocks, generated by `tools/wire_loads.py` |
| `layout/dawpa_stage1.py` | KLayout script that draws stage 1 from its schematic with the kit's PCells |
| `rtl/dawpa_logic.sv` | correction, code register, VALID |
| `model/dawpa_model.sv` | timed real-number model of the analog chain: each stage's three DAC levels with a gain and offset a segment, comparator trip points with hysteresis and delay, first-order settling, the flash and the EOC schedule |
| `model/dawpa_run.sv` | runner of the model with the logic: holds each level of a file, starts a conversion, writes the registered codes |
| `model/ideal.txt` | the design's own parameter values, for the logic bench |
| `flow/` | the logic's stock OpenROAD flow: settings, SDC with BUSY and EOC as clocks, `run.sh` and the report reader |

Stage 1 is drawn and extracted, and `make extracted` merges the parallel fingers of Magic's netlist (501 MOS into 133, every capacitor kept) with `tools/merge_fingers.py`. The cell's `extracted` key names that netlist, so `pex` and `lvs` judge it and every bench simulates it. Its input, feedback and DAC units and the shunt are interleaved segment by segment in one row, symmetric about its centre, with dummies at both ends, and the lead capacitors form one MIM array in the same order. The op-amp pair and each comparator pair are common-centroid, and the four unit gates share one n-well on VREFL. Stages 2 to 6, the flash, the ladder, the bias generator and the EOC block are simulated from their schematics with estimated wire loads.

![stage 1 layout](doc/stage1_layout.png)

## Testbenches

| bench | stimulus and load | figures |
|---|---|---|
| `staircase` (command) | characterisation, then sixteen levels at 0.3 V + (15k + 8.5) LSB, 400 ns each, SOC 10 ns after each step, whole chain with the logic in Icarus, then a ramp at 0.15 mV/ns through the four trip windows of stages 1 and 2, then the same levels on the model with its noise off | `code_error_lsb`, `model_agreement_lsb`, the sixteen codes of both, each level's residue at the flash freeze referred to the input on both and `residue_agreement_lsb`, and the trip points of both |
| `model` (command) | characterisation, then 16 levels a code over the range, each stepped from 0.3005 V after 200 ns there with the noise off, the same levels as an ordered ramp, and a model sine of 4096 held samples with 127 cycles at 0.2985 V amplitude, each conversion 400 ns | `dnl_lsb`, `inl_lsb` (stepped), `dnl_ordered_lsb`, `inl_ordered_lsb`, `sinad_db`, `enob_bits` with the input noise drawn with seed 1 |
| `logic` (command, no corners) | Icarus bench around the model with its design parameters and the logic: reset with no unknown output, no EOC or VALID without an accepted SOC, 459 conversions against the ideal code, the SOC sequences of the eoc bench, reset during a conversion | `failures` |
| `flow` (command, no corners) | the stock OpenROAD flow on the logic, slow and fast corners, 5 % derate | `violations`, `setup_slack_ns`, `hold_slack_ns` |
| `conversion` | ramp at 0.15 mV/ns across a window round each stage-1 and stage-2 trip point, which holds the four trip points, then eight slots of 450 ns: full-scale steps both ways and steps from the low end onto each trip point (stage-1 ones also 0.5 LSB past), SOC with each step | `time_ns`, the code error against the ideal code of each held level, the residue error at the flash freeze referred to the input, each slot's frozen decisions and flash bits beside the flash bits that its residue implies, freeze and EOC times |
| `hysteresis` | stage 1 driven by a static triangle, 4 mV/us through 30 mV beyond each threshold and 0.1 mV/ns between, stage 2 as load, references behind 5 Ohm with the IP's 50 pF decoupling cell | `hysteresis_mv` of both comparators, each trip and the centre error; a trip where VIN moves faster than 5 mV/us fails |
| `loop` | stages 1, 2 (for 2 to 5) and 6 at VIN = 0.62 V, each with its next stage as load, Tian probe at the op-amp output, operating point from nodesets of the known state, with source stepping where Newton alone fails and a settled transient where both fail (ff_cold) | `phase_margin_deg`, op-amp output and summing-node voltages, feedback factor at DC and at crossover, `sum_node_cap_ff`, noise gain |
| `gain` | stage 1 with stage 2 as load, eight levels at its VIN pin held by a transient from a supply ramp, nominal at every corner and 30 mismatch samples at tt | `gain_error_pct` (rows gain_error and stage_gain_nominal), loaded op-amp gain at 0.3 and 0.9 V out |
| `power` | four conversions over the range | `supply_mw` |
| `startup` | VDD ramps of 1 us and 100 us from 0 V into the bias generator and its eight block diodes | `settle_us`, `bias_ua` |
| `step` | stage 1 frozen at d = -1 and released to d = 0, a 300 mV flip of its output, stages 2 and 3 as load | `settle_ns` to 1 mV, and stage 2's recovery |
| `gate` | stage-1 units at 0.1 and 8 uA, and each DAC mux path at the DAC unit's full-scale current | gate resistance over Ru, drop over overdrive, each mux path over Ru |
| `eoc` | EOC block with its reference pair behind 200 Ohm, 2 nH and 1 pF, run flop forced set at power-up with RST_N low, then SOC pulses of 2 and 20 ns, held high for 1 us, gaps of 2, 10 and 30 ns, SOC while busy, restart 5 ns after BUSY falls, SOC 1 ns after EOC, with the logic in Icarus | `extra_eoc`, `missing_eoc`, `extra_valid`, `missing_valid` (rows eoc_extra and the like), `eoc_width_ns`, every freeze and EOC time, VREFL_LAD's largest excursion after EOC |
| `references` | whole chain without the logic, every reference pin behind a source resistance (5 Ohm by default), 2 nH and a 1 pF pad, VIN held at 0.8 V through an idle window, then four conversions including both stage-1 trip points, codes corrected from the raw bits | `idle_edges`, every DAC reference at every freeze, VREFL's excursion after EOC, `code_error_lsb` |
| `levels` | the staircase deck on sixteen levels drawn once with seed 20261222 (`tools/levels.py`) | each code against the ideal code of its held level |
| `comparator` (in `review/mismatch.toml`) | one comparator with its latch, the static triangle through 0.675 V | `hysteresis_mv`, `offset_mv` |
| `stage1` (in `signoff/dawpa_stage1.toml`) | extracted stage 1 alone with the bias generator and ladder, a fixed kit-device equivalent of stage 2's input as load, the IP's reference decoupling, the static triangle | `hysteresis_mv` at tt, two crossings and both ends of the window |

The figures of each deck are computed by `benches/measure.py` from the table the deck writes, and `tests/test_measure.py` tests each measurement on signals with known answers. `tests/test_loop_probe.py` runs the loop bench's own probe and return-ratio lines on a two-pole loop of known margin with 1 kOhm output into a 2 kOhm divider. The staircase and model benches are command benches of `benches/model.py`. Each first runs `benches/characterise.py`, which simulates the blocks at the bench's own corner through signoff's header and netlist (stage 1 extracted, with a fixed kit-device copy of a stage input as each stage's load, and the EOC block in its own deck) and writes the model's parameter file into the run's folder. Stages 2 to 6 take the figures of one characterised `dawpa_stage`. Nothing is kept between benches. `tests/test_characterise.py`, `tests/test_model_bench.py`, `tests/test_model.py`, `tests/test_logic.py` and `tests/test_flow.py` test these scripts, the model and the flow's report reader on known answers and garbled inputs. The `step`, `gate`, `references` and `levels` benches hold no row, so `signoff run` skips them; `make review` runs the first three at the four corners (`make references` runs the reference bench behind 200 Ohm, `make levels` the second level set). The eoc bench's rows are the project's own, in `signoff/dawpa.toml`. The chain benches step at most 0.5 ns.

Four planted faults are run by `signoff run`, each a patch applied to a copy. `tests/faults/circuit_gain_shunt.patch` wires the far end of the summing-node shunt to the stage input in the shared stage cell, so in all six stages, for the nominal gain row stage_gain_nominal, which runs in about 20 s a corner. `tests/faults/circuit_dac_length.patch` draws stage 1's DAC unit 3 % long, which the characterisation carries into the model, for the dnl row. `tests/faults/layout_interleave.patch` makes the layout script drop one member of each interleaved row, for LVS. `tests/faults/logic_sign.patch` gives stage 4's term the wrong sign in the correction, for the logic bench.

## Documents

- `doc/datasheet.rst`: the datasheet, with ports, timing, key parameters and the main curves.
- `doc/error_budget.rst`: the error budget with the design's block figures.
- `doc/design_review.rst`: the faults found in the plan, in the first landed circuit and in the built converter, their fixes and the runs that cover them.
- `doc/crossings.rst`: each block's shortest bench at the crossings of the specification's ranges, generated from the runs of `make crossings` at 88658c6. Its one miss, no VALID from the eoc bench at ff_cold_wcs, is in `signoff/pending` (`crossings_eoc_valid`).
- `doc/levels.rst`: the staircase on the second level set at every corner, generated by `make levels`.
- `doc/failures.rst`: design failures met so far, with cause and fix.

## Known limits

- The DAC references are buffered inside the IP. Behind 200 Ohm and 2 nH the reference bench counted no comparator edge in idle at any corner and read every code exact except one 1 LSB low at ss_hot, where the buffers' systematic errors (0.32 mV on VCM, 0.65 mV on VREFH) move a level by 0.195 LSB (`make references` at f2a5f49, schematic). Their offsets under mismatch are not yet characterised, and no trim corrects them. Their start-up of about 650 ns at ss_hot and their impedance at ss_cold are open (`signoff/pending`, `reference_source`).
- VIN must come from at most 50 Ohm with at least 20 pF at the pin, since a DAC flip of stage 1 draws about 0.4 mA through the input units' lead capacitors. That source costs 0.125 % of ADC gain in the 40 kOhm input.
- The clean-clone CI run at 8688251 cost 721.5 CPU-minutes and 114 minutes on 8 cores, and the one at 842e7b9, with the same chain benches, 334.8 CPU-minutes and 54 minutes, against the 200 CPU-minutes that a 2-core machine can give within CI's two hours. The chain benches stay at the trtol of 1 that the logic bridges force and step at most 0.5 ns, since with 2 ns steps the staircase stopped at an EOC at ff_cold and the EOC latch still changes state within one step at xtrtol 7 (`signoff/pending`, `ci_cpu_budget` and `eoc_step_control`).
- The flash comparators' hysteresis, 0.08 LSB at the input, turns a residue at a code edge into a whole LSB, as in the step onto stage 1's upper trip point at ff_cold. A step that once read 2 LSB low under a relaxed step control was not reproduced, and its cause is not proven (`signoff/pending`, `trip_point_numerics`).
- The step bench settles a forced DAC flip of the extracted stage 1 to 1 mV in 49.6 ns at tt and 70.8 ns at ss_hot and ss_cold (`signoff sim` on the final circuit), against design figures of 50 and 65 ns (`signoff/pending`, `stage_settling`).
- The loop bench measures each stage at one input, VIN = 0.62 V, with the stage-1 output near 0.56 V. Its least margin is at ff with fast passives and 85 C, 58.4 deg at 1.32 V and 58.8 deg at 1.08 V, both in stage 1 (`signoff sim` at 88658c6). Margins at outputs near 0.3 and 0.9 V were not run.
- The loop bench reaches a true DC operating point at tt, ss_hot and ss_cold, and at ff_cold only through a settled transient (`signoff/pending`, `loop_operating_point`).
- Under mismatch the static stage-1 hysteresis falls under its 20 mV floor in two of 30 samples at ff_cold (18.5 mV least), and stays 3.7 mV under its 45 mV ceiling at ss_hot. The specification's row is nominal, and the nominal band at ff, 1.08 V and -40 C is 1.3 mV lower than at ff_cold (`signoff/pending`, `hysteresis_mismatch`).
- The model's settling is one first-order time constant a stage, the median of seven step tails with fixed loads, so the next stage's DAC kick is left out (`signoff/pending`, `model_settling`). Its codes rest on the measured DAC levels, gains, offsets and trip points, which the staircase compares, with the residue at the flash freeze printed level by level. Its input noise is an estimate from a `.noise` run of stage 1 loaded by stage 2 at the bench's corner, 0.33 mV rms at tt.
