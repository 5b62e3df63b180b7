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

The figures below come from one clean-clone run of `.ci/run` on an 8-core machine, on commit 10f122f, with an empty HOME. signoff/comparator.toml ended SIGNOFF PASS and signoff/divsar.toml SIGNOFF OPEN, which means that every row that failed stands in signoff/pending. The comparator figures come from its extracted netlist (Magic, capacitance only), and every bench of signoff/divsar.toml simulates the nine comparators extracted and the other blocks as schematics with estimated wire loads. signoff prints "on the schematic" beside rows whose benches also hold kit standard cells, which it takes from their schematics.

| Row | Limit | Figure | Source |
|---|---|---|---|
| decision_time | at most 1.3 ns | 1.099 ns at slow_cold, worst of codes -127, 0 and +127 at 1 mV either side of each code's threshold; 0.960 slow_hot, 0.661 typ, 0.468 fast_cold | extracted, `decision`; signoff/comparator.toml read 1.095 ns at slow_cold |
| decision_time_stretch | at most 0.9 ns (printed) | 1.099 ns at slow_cold | as above |
| comparator_noise (estimate from .noise) | at most 1.0 mV | 0.778 mV at slow_hot; 0.625 typ, 0.495 slow_cold, 0.576 fast_cold | extracted, `noise` |
| offset_sigma_trimmed | at most 1.5 mV | 0.39 mV over 30 samples at typ | extracted, `offsets` |
| offset_sigma_raw | printed | 9.9 mV over the same 30 samples | as above |
| levels_typical | at most 0.5 LSB at typ | 0 LSB on all 68 levels | `levels`, typ |
| levels_corners | at most 1 LSB at every corner | 0 LSB at typ, slow_cold and slow_hot; 1 LSB at fast_cold, where codes 226, 230, 234 and 238 read one code high | `levels`, four corners |
| power | at most 500 uW | 439 uW at typ (274 uW from VDD, 165 uW from VREF), analog core alone | `sine`, typ |
| sine_sndr (printed) | | 48.1 dB, 32-sample coherent sine | `sine`, typ |
| model rows, logic and flow | | not built yet, listed in signoff/pending | |

The project's own rows held as well: every levels conversion finished and the reference agreed with its bit in every one, both values of D0 and D1 were read, and the reference's clock stayed within 1.8 ps of its bit's clock at every corner. Zeroing from the supply ramp at typ and slow_cold crossed once, with no code on the wrong side, on the code of the comparator's own search, with the bit chain idle and the reference deciding in every zeroing conversion. The trim walk at typ read all 44 of its tests right. The near-tie loser stays at least 0.25 V clear of the driver's switching point at every corner, and the delay margin is at least 1.34 at the locked corners.

These rows missed and stand in signoff/pending with their reasons and earlier attempts:

| Row | Limit | Figure |
|---|---|---|
| trim_range | at least 70 mV | 69.5 mV at slow_cold (109 typ, 105.5 slow_hot, 121.1 fast_cold) |
| trim_step | at most 2 mV | 2.45 mV at fast_cold, at the -64/-63 carry (2.0 typ, 1.26 slow_cold, 1.90 slow_hot) |
| trim_monotonic | no wrong-way step | 2 at every corner, the 63/64 carries of both signs |
| comparator_input_capacitance | at most 3 fF | 6.7 to 7.2 fF fired, 3.3 fF in reset |
| dac_termination | within +/-0.1 Cu | +0.21 to +0.46 Cu, worst at fast_cold |

The trim steps the wrong way at the 63/64 carries because bit 6, made lighter to suit the schematic, is too light once drawn. The N side's carry is worse than the P side's (-2.0 against -0.3 mV at typ), because the N side's bit 6 weighs 1.25 mV less than the P side's while its bits 0 to 5 weigh 0.45 mV more. Its cause was not found. In the extraction each of the P side's trim nets carries about 5 fF more wiring capacitance than its N-side twin, and SP6 carries 2.33 fF to CLK where SN6 carries 0.015 fF. The crossed corners are in doc/corners.md, where the delay margin and the noise budget miss at some crossings (both listed in signoff/pending), the review cases and their runs in doc/design_review.rst, and the design failures in doc/failures.md.

## CPU time

CI is over its budget of 200 CPU-minutes. The run above took 71 minutes of wall time and 459 CPU-minutes (user time of everything it started, from bash's `times`), 10 of them for signoff/comparator.toml. It ran signoff with as many benches at once as cores, each converter bench with two simulations, so up to 16 simulations could share the 8 cores, and 12 were seen running at once. The table below comes from python/divsar/runtime.py on that run's folder. CI printed only the benches whose ngspice logs lie directly in a corner's folder, and runtime.py now also reads the logs kept in each converter run's own folder. Its figures are ngspice's elapsed times, so with the cores shared about 1.5 times over they add up to 645 minutes against the 459 of CPU. CI now runs half as many benches as cores, so no more simulations run than there are cores.

| Bench | Corners or samples | ngspice runs | Elapsed minutes | Longest run, minutes |
|---|---|---|---|---|
| levels | typ, slow_cold, slow_hot, fast_cold | 11, 11, 11, 14 | 78, 79, 76, 110 | 25 (fast_cold, rerun with a 50 ps step after "timestep too small") |
| trimwalk | typ | 24 | 89 | 18 |
| offsets | 30 samples at typ | 219 | 65 | 0.4 |
| trim | four | 12 each | 12 to 14 each | 1.4 |
| sine | typ | 8 | 35 | 34 |
| zeroing | typ, slow_cold | 8 each | 13, 12 | 12 |
| dac | four | 1 each | 6 to 8 each | 7.6 |
| switch, ron | four each | 1 each | 2 to 2.2, and under 0.1 | 2.2 |
| decision, noise | four each | | not in the logs | |

The logic and flow benches were not part of that run. Run alone around the real-number core model, the logic bench took 72 to 79 s of CPU (seven Icarus runs, two at a time, 41 to 45 s of wall time), and the flow bench took 15.6 CPU-minutes on one thread, 12 of them in detailed routing.

The levels runs take about half of the CPU: 64 levels at four corners on the transistor core are at least 256 conversions, and one conversion costs about 40 s of CPU with the extracted comparators (`signoff sim ... levels` at slow_cold, 4 runs of 19 conversions in 53 CPU-minutes). Those alone come to about 170 CPU-minutes, so the budget cannot be met while the specification's 64 levels run on the transistor core at every corner in CI, and the budget stands in signoff/pending (ci_cpu). doc/failures.md lists what was tried. The converter decks now use abstol=1e-9, vntol=1e-5 and KLU, which took 14 % off a conversion and read the same codes. A looser chgtol halved the threshold searches but moved their thresholds by up to 1.9 mV, and a 0.2 ns step read wrong codes, so neither was kept.

`make mc SEED=7` took 12.5 minutes of CPU and 6.6 minutes of wall time on the merged extracted comparator, with `DIVSAR_PROCESSES=1` while other simulations shared the machine. Its two samples read 0.17 mV sigma after trim and printed every comparator's offset before and after trim, and the reference's before and after zeroing (+2.2 to -0.7 mV and -34.3 to +0.1 mV).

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

A command bench starts its converter runs `DIVSAR_PROCESSES` at a time (all of them when it is not set). CI sets it to 2 and runs signoff with half as many benches at once as there are cores, so no more simulations run than there are cores.

## Layout of the repository

Leaf cells are xschem schematics in xschem/, the level above is spice/divsar_core.spice, the calibration logic is in rtl/, the core's real-number model in model/, the flow script in flow/, the comparator's layout script is in layout/, benches are in benches/, the Python measurements and searches in python/divsar/, tests in tests/ (planted faults in tests/faults/), the crossed corners in corners/, and signoff/ holds the configurations, the locked limits and the pending list. doc/ holds the block ports, the layout notes, the crossed corners, the design review table and the design failures.
