# divsar

divsar is an 8-bit, 40 MS/s loop-unrolled SAR ADC on IHP SG13G2. It converts a 1.6 V p-p differential input (VREF = 0.8 V, 1 LSB = 6.25 mV) for the supply-droop monitor of an accelerator's adaptive-clocking controller, so a droop of a few LSB must read the same anywhere in the span.

Eight StrongARM comparators, one per bit, fire in turn on the residue of a split binary MIM DAC, each clocked by the previous decision through a delay cell, so no comparator is reset inside the bit loop. A ninth, identical comparator is the reference. In every conversion it fires beside one bit comparator, and the calibration logic steps that comparator's capacitive offset trim toward the reference whenever the two disagree. The reference itself is zeroed after reset with the top plates shorted.

```
 VINP ─[bootstrap]─┬─ TOP_P ──┬───────┬─── ... ──┬───────┬──────┐
                   │      [zero_switch]                          │
 VINN ─[bootstrap]─┼─ TOP_N ──┼───────┼─── ... ──┼───────┼────┐ │
                   │       ┌──┴──┐ ┌──┴──┐    ┌──┴──┐  ┌─┴────┴─┐
 cdac P/N, split halves    │cmp7 │ │cmp6 │ .. │cmp0 │  │  ref   │
 (7 bits) ▲                └──┬──┘ └──┬──┘    └──┬──┘  └───┬────┘
          └─ dac_driver ◄─────┤ D7    ├ D6       │ D0      │ DREF
 CLK ─► clocking ─► clk7 ─► delay ─► clk6 ─► ... ─► clk0   clk_ref = clk_k of REFSEL
 D, DREF, DONE ─► output latches ─► calibration logic ─► TRIM, REFSEL, ZERO, CODE
```

## Results

The figures below come from one clean-clone run of `.ci/run` on an 8-core machine, on commit 97767be, with an empty HOME. signoff/comparator.toml ended SIGNOFF PASS. signoff/divsar.toml ended SIGNOFF FAIL, because levels_reference_agrees missed by one conversion at fast_cold and was not yet in signoff/pending, where it now stands (below). Every other row that failed stands in signoff/pending. The comparator figures come from its extracted netlist (Magic, capacitance only, with its parallel fingers merged as doc/layout.md explains), and every transistor bench of signoff/divsar.toml simulates the nine comparators extracted and the other blocks as schematics with estimated wire loads. The model's figures come from the real-number model with its own block runs on the extracted comparator, and the logic's from its RTL and its routed netlist. signoff prints "on the schematic" beside rows whose benches also hold kit standard cells or other schematic blocks.

| Row | Limit | Figure | Source |
|---|---|---|---|
| decision_time | at most 1.3 ns | 1.096 ns at slow_cold, worst of codes -127, 0 and +127 at 1 mV either side of each code's threshold; 0.959 slow_hot, 0.664 typ, 0.469 fast_cold | extracted, `decision` |
| decision_time_stretch | at most 0.9 ns (printed) | 1.096 ns at slow_cold | as above |
| comparator_noise (estimate from .noise) | at most 1.0 mV | 0.778 mV at slow_hot; 0.625 typ, 0.495 slow_cold, 0.576 fast_cold | extracted, `noise` |
| offset_sigma_trimmed | at most 1.5 mV | 0.33 mV over 30 samples at typ | extracted, `offsets` |
| offset_sigma_raw | printed | 8.1 mV over the same 30 samples | as above |
| levels_typical | at most 0.5 LSB at typ | 0 LSB on all 68 levels, VREF through 2 ohm | transistors, `levels`, typ |
| levels_corners | at most 1 LSB at every corner | 0 LSB on all 68 levels at typ, slow_cold and slow_hot, and 1 LSB on five levels at fast_cold (codes 174, 238, 242, 246 and 250 read one high), with trim codes from the model's calibration | transistors, `levels` |
| model_agreement | at most 0.5 LSB at typ | 0 LSB: the model's code equals the transistors' on all 64 levels | model and transistors, `levels`, typ |
| power | at most 500 uW | 627 uW at typ, missed: 436 uW analog core (271 uW from VDD, 166 uW from VREF) and 191 uW routed logic (below) | transistors and routed logic, `sine`, typ |
| sine_sndr (printed) | | 48.4 dB, 32-sample coherent sine | transistors, `sine`, typ |
| model_sndr | at least 45 dB | 46.43 dB at worst (slow_hot); 47.59 typ, 48.15 slow_cold, 47.50 fast_cold | model, five samples a corner |
| model_dnl, model_inl | above -0.9 LSB, within 1 LSB | -0.41 LSB and 0.42 LSB at worst (slow_hot) | model |
| model_convergence | at most 20,000 conversions | 8,595 at worst at slow_cold; missed at the other corners (below) | model |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 and 0, three listed misses (below) | RTL around the model in Icarus, `logic` |
| flow rows | no violation or negative slack | 0 routing violations, setup slack 1.136 ns, hold slack 0.096 ns | routed logic, `flow` |

The project's own rows held as well: every levels conversion finished, both values of D0 and D1 were read, and the reference's clock stayed within 1.7 ps of its bit's clock at every corner. The reference agreed with its bit in every levels conversion but one at fast_cold (below). Zeroing from the supply ramp at typ and slow_cold crossed once, with no code on the wrong side, on the code of the comparator's own search, with the bit chain idle and the reference deciding in every zeroing conversion. The trim walk at typ read all 44 of its tests right. The near-tie loser stays clear of the driver's switching point at every corner. Three checks of the logic bench fail around the model and stand as listed misses (logic_locked_late in signoff/pending): LOCKED waits for every counter's second reversal, and with a coarse step of 3 codes a counter can reverse once onto its target and not disagree with the reference again within the bench's record.

The levels run on the transistor core with the trim codes that the model's own calibration finds at the same corner. The levels bench runs the model's block runs for the nominal die, calibrates the model from reset with rtl/divsar_cal.sv for 40,000 conversions, and takes each comparator's rounded mean code over the last 5,000 (doc/model.md). At typ it also runs the model with those codes held on the same levels, and model_agreement takes the largest difference between the model's code and the transistors'. Since the levels sit at code centres, this figure reads 0 or at least 1 LSB (design review case 50).

These rows missed and stand in signoff/pending with their reasons and earlier attempts:

| Row | Limit | Figure |
|---|---|---|
| model_convergence | at most 20,000 conversions | 32,984 at typ, 33,139 at slow_hot and 34,954 at fast_cold at worst, 13 of 20 samples over; 8,595 at worst at slow_cold (doc/model.md) |
| trim_range | at least 70 mV | 69.7 mV at slow_cold (109.0 typ, 105.5 slow_hot, 121.5 fast_cold) |
| trim_step | at most 2 mV | 2.63 mV at fast_cold and 2.19 mV at typ, the wrong-way steps at the -64/-63 carry (1.45 slow_cold, 1.90 slow_hot) |
| trim_monotonic | no wrong-way step | 2 at every corner, the 63/64 carries of both signs (-2.19 and -0.48 mV at typ, -2.63 and -0.54 mV at fast_cold) |
| comparator_input_capacitance | at most 3 fF | 6.7 to 7.2 fF fired, 3.3 fF in reset |
| dac_termination | within +/-0.1 Cu | +0.21 to +0.46 Cu, worst at fast_cold |
| power | at most 500 uW | 627 uW at typ: 436 uW analog core, 191 uW routed logic |
| levels_reference_agrees | no disagreement | 1 at fast_cold: at level 250 comparator 0 (trim code -1) read 1 and the reference (code 0) read 0, on a residue between their thresholds (doc/failures.md) |

The power row counts the whole IP. The sine bench measures the analog core's power from VDD and VREF over its 32 conversions on transistors, and in parallel takes the calibration logic's routed netlist, which runs through the OpenROAD flow once in a signoff run for both this bench and the flow bench, runs that netlist in Icarus around the core model in normal operation (conversions 20,000 to 24,000 after reset, calibration settled, near-Nyquist sine) and reads the routed netlist's power report at typical Liberty, clock tree included. It prints core_power_uw, logic_power_uw and their sum power_uw. The row misses by 127 uW: the logic is 131 uW over its 60 uW budget, and the analog core 6 uW over its 430 uW, where the DAC drivers alone draw 145 uW from VDD against their 50 uW (doc/failures.md, Power by block).

signoff/divsar.toml plants three faults: the sampling switch's gate left unboosted (row switch_ron), the bit counters' skip on an undecided reference dropped (logic_bench), and the sampling switch's gate discharge device drawn 0.3 um wide instead of 3 um, so that the switch turns off slowly and the held sample errs by up to 19 mV depending on the input. The CI run above caught all three (faults 3 of 3, 48 minutes of wall time, most of it the model fault, which then reran the model bench's twenty samples two at a time), and the layout fault of signoff/comparator.toml as well. The discharge fault now fails its own row, model_sndr_fast_cold, which holds model_sndr's 45 dB on the first two samples at fast_cold, so that its rerun is two model samples, and the clean-clone CI run of 9fa7707 caught all three faults in 156 s. With the fault in place, `signoff sim signoff/divsar.toml model --samples 2` read 37.2 and 37.4 dB at fast_cold, but 46.9 and 47.3 dB at slow_hot and 48.2 and 48.4 dB at slow_cold, which still meet the row.

The trim steps the wrong way at the 63/64 carries because bit 6, made lighter to suit the schematic, is too light once drawn. The N side's carry is worse than the P side's (-2.2 against -0.5 mV at typ), because the N side's bit 6 weighs 1.25 mV less than the P side's while its bits 0 to 5 weigh 0.45 mV more. Its cause was not found. In the extraction each of the P side's trim nets carries about 5 fF more wiring capacitance than its N-side twin, and SP6 carries 2.33 fF to CLK where SN6 carries 0.015 fF. The crossed corners are in doc/corners.md, where the noise budget and the trim step miss at some crossings (both listed in signoff/pending), the review cases and their runs in doc/design_review.rst, and the design failures in doc/failures.md.

## CPU time

CI meets its budget of 200 CPU-minutes or misses it with the machine's speed. The table gives ngspice's CPU time in the clean-clone run of `.ci/run` on commit fa5c57c, with an empty HOME on an 8-core machine with nothing else running, from python/divsar/runtime.py. signoff ran eight benches at once, each with one simulation at a time. That run took 227.5 CPU-minutes (user and system time from bash's `time`) and 35.5 minutes of wall time: signoff/comparator.toml 1.2 minutes and 4.5 CPU-minutes, and signoff/divsar.toml 34.1 minutes and 222.8 CPU-minutes, of which the planted faults took 70 s.

| Bench | Corners or samples | ngspice runs | CPU minutes | Longest run, minutes |
|---|---|---|---|---|
| levels | typ, slow_cold, slow_hot, fast_cold | 16, 15, 15, 17 | 25.3, 23.4, 22.5, 31.9 | 7.5 (fast_cold) |
| trimwalk | typ | 24 | 28.4 | 6.1 |
| sine | typ | 9 | 21.2 | 13.2 |
| offsets | 30 samples at typ | 223 | 15.1 | 0.1 |
| model | five samples at each of four corners | 55 a corner, 77 at typ with the temperature step | 4.0 to 4.3, 5.7 at typ (ngspice only) | 0.2 |
| trim | four | 12 each | 2.8 to 3.5 each | 0.4 |
| zeroing | typ, slow_cold | 8 each | 4.1, 4.3 | 4.1 |
| dac | four | 1 each | 2.0 to 2.2 each | 2.2 |
| switch, ron | four each | 1 each | 0.6 to 0.7, and under 0.1 | 0.7 |

The ngspice time adds up to 218.2 minutes. The model's Icarus runs, the flow and the planted faults are not counted there. The flow now runs once in a signoff run, for the flow bench or the sine bench, whichever asks first, where the sine bench used to route the same logic again (9.4 CPU-minutes in the run of 5d1edad). The sine bench's run and three levels runs (typ, and two at fast_cold) stopped with "timestep too small" at node vdd and were rerun with a 50 ps step, which took the sine to 21.2 CPU-minutes from the 8.6 of the run of 5d1edad, where it ran through. Runs of the same circuits and benches on this machine took 190.9 (5d1edad), 239.9 (6a28c8e) and 226.0 CPU-minutes (f9efdac) with the first delay cell and the twice-routed logic, and 258.5 (97767be) and 227.5 (fa5c57c) with the present delay cell, where only documents and the pending list changed between 97767be and fa5c57c. Every bench moves together by up to about 30 % between runs, so the difference is the machine's and not the design's. A run of cefe0d5, which damped the trapezoidal rule with xmu=0.49, took 230.0 CPU-minutes: its sine and two of the three levels runs ran through, but another fast_cold levels run stopped where it had not, and it was not kept (doc/failures.md). The levels take the largest share: 64 levels at four corners are at least 256 conversions of the transistor core, with the extracted comparator's fingers merged. The run of 9fa7707 took 469 CPU-minutes and 85.8 minutes on an earlier machine with two other simulations beside it, where a core conversion at typ took about twice the CPU. The converter decks use abstol=1e-9, vntol=1e-5 and KLU, which took 14 % off a conversion and read the same codes. A looser chgtol halved the threshold searches but moved their thresholds by up to 1.9 mV, a 0.2 ns step read wrong codes, and a 0.3 ns maximum step took as many Newton iterations as the 0.1 ns one, so none of them was kept. In a 30 ns core run at typ 91 % of the time was device evaluation (1,786 Newton iterations over 5,798 equations), and one capacitor per DAC bit in place of the 254 unit capacitors of each side took only 3 % off. ci_cpu stays in signoff/pending.

`make mc SEED=7` took 12.5 minutes of CPU and 6.6 minutes of wall time on the merged extracted comparator, with `DIVSAR_PROCESSES=1` while other simulations shared the machine. Its two samples read 0.17 mV sigma after trim and printed every comparator's offset before and after trim, and the reference's before and after zeroing (+2.2 to -0.7 mV and -34.3 to +0.1 mV). From a clean clone with an empty HOME, `make netlist layout pex` took 5.3 CPU-minutes and `make netlist layout cal` 11.5, and both ended with every row met or pending.

## Running it

The machine needs ngspice, xschem, Magic, KLayout and netgen, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and the sign-off command `signoff`, which is a tool this project requires and does not contain.

```
python3 -m pip install numpy scipy pytest
make test
```

`make test` is the test command. `signoff run signoff/divsar.toml` and `signoff run signoff/comparator.toml` then judge every row of the specification, after `make netlist layout extracted`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not met yet and every part not built yet, each with its reason.

| Target | What it does |
|---|---|
| `make netlist` | netlists the xschem leaf cells into build/xschem |
| `make layout` | draws the comparator with Magic into build/layout/comparator.gds |
| `make extracted` | extracts the comparator with `signoff extract` and merges its parallel fingers into build/extracted/comparator_merged.spice, the netlist that every bench simulates (doc/layout.md) |
| `make typ` | the whole converter at typical, 64 DC levels and the 32-sample sine; it runs both benches and fails only on a row that missed or went unmeasured and is not in signoff/pending |
| `make corners` | the 64 levels at the slow and fast corners, judged in the same way |
| `make mc SEED=7` | each comparator's offset before and after trim, the reference's before and after zeroing, for two mismatch draws from that seed (signoff draws at least two) |
| `make pex` | draws the comparator, runs DRC, LVS and extraction, and reruns decision, noise and offsets on the extracted netlist at typ |
| `make crossed` | each block's shortest bench at the crossed corners of corners/crossed.toml, one run at a time |
| `make cal` | the model's background calibration at typ for two mismatch draws: each comparator's trim against conversions and the figures before and after (doc/model.md) |
| `make logic` | the calibration logic's self-checking bench and reset test in Icarus |
| `make flow` | the calibration logic through the stock OpenROAD flow, with its slack, routing violations and power |
| `make test` | the measurement code's tests |

A command bench starts its converter runs `DIVSAR_PROCESSES` at a time (all of them when it is not set), and the model and levels benches start their block runs and model runs the same way. CI sets it to 1 and runs signoff with as many benches at once as there are cores, so no more simulations run than there are cores.

## Layout of the repository

Leaf cells are xschem schematics in xschem/, the level above is spice/divsar_core.spice, the calibration logic is in rtl/, the core's real-number model in model/, the flow script in flow/, the comparator's layout script is in layout/, benches are in benches/, the Python measurements and searches in python/divsar/, tests in tests/ (planted faults in tests/faults/), the crossed corners in corners/, and signoff/ holds the configurations, the locked limits and the pending list. doc/ holds the block ports, the layout notes, the crossed corners, the design review table and the design failures.
