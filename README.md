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

The comparator figures below come from its extracted netlist (Magic, capacitance only), the others from schematics. This session's clean-clone CI run of the present design was stopped before signoff/divsar.toml finished, so each figure names the run that made it, and the figures that no run of the present design has produced yet say so.

| Row | Limit | Figure | Source |
|---|---|---|---|
| decision_time | at most 1.3 ns | 1.095 ns at slow_cold, worst of codes -127, 0 and +127 at 1 mV; 0.955 ns slow_hot, 0.657 ns typ, 0.466 ns fast_cold | extracted, `signoff run signoff/comparator.toml` in a clean clone (SIGNOFF PASS) |
| decision_time_stretch | at most 0.9 ns (printed) | 1.095 ns at slow_cold | as above |
| comparator_noise (estimate from .noise) | at most 1.0 mV | 0.778 mV at slow_hot; 0.625 typ, 0.495 slow_cold, 0.576 fast_cold | extracted, noise bench of the stopped clean-clone CI run |
| offset_sigma_trimmed | at most 1.5 mV, 30 samples | 0.35 mV over 2 samples at typ and 2 at slow_hot; 30 samples not run on the present design | extracted, `signoff sim ... offsets --samples 2` |
| offset_sigma_raw | printed | 2.7 mV over the same 2 samples at typ | as above |
| levels_typical, levels_corners | 0.5 LSB at typ, 1 LSB at every corner | 0 LSB on all 68 levels at typ, every conversion finished, the reference agreed with its bit in every conversion, reference skew +0.8 ps; the slow and fast corners not run on the present design | levels, typ, extracted comparators, `signoff sim` (4 runs of about 19 CPU-minutes each) |
| power | at most 500 uW | not measured on the present design | sine, typ |
| model rows, logic and flow | | not built yet, listed in signoff/pending | |

The near-tie loser stays at least 0.24 V clear of the driver's switching point at every corner (row near_tie_loser, decision bench, extracted, same run). The fired input capacitance is 6.7 to 7.2 fF and 3.3 fF in reset (noise bench, extracted).

The trim bench on the extracted comparator (`signoff sim ... trim`, each corner) reached 69.5 mV at slow_cold against 70, stepped at most 2.0 mV at typ, 1.26 at slow_cold and 1.90 at slow_hot, and stepped the wrong way at the 63/64 carries of both signs at every corner (-0.3 and -2.0 mV at typ, -0.9 and -2.4 mV at fast_cold), because bit 6, made lighter to suit the schematic, is too light once drawn. These three rows stand in signoff/pending. The zeroing run at typ on the present design met every zeroing row: one crossing, no code on the wrong side, the crossing on the code of the comparator's own search, the bit chain idle and the reference deciding in every zeroing conversion.

The comparator is drawn (layout/comparator.tcl, doc/layout.md) and every bench of signoff/divsar.toml simulates its extracted netlist, capacitance only. signoff/comparator.toml signs the drawn comparator off on its own, with DRC, LVS, extraction and the decision time at the four corners. The other blocks are simulated as schematics with estimated wire loads. signoff prints "on the schematic" beside rows whose benches also hold kit standard cells, which it takes from their schematics, even where the comparator in that bench is the extracted one.

The block budgets of the architecture stand as rows of signoff/divsar.toml, and the ones missed are listed with their figures in signoff/pending. The crossed corners are in doc/corners.md, the review cases and their runs in doc/design_review.rst, and the design failures in doc/failures.md.

## CPU time

CI is over its budget of 200 CPU-minutes. No clean-clone run of the present design finished in this session, so the table below adds up single-bench runs of this session on 8 cores, each one thread; the figures are ngspice's CPU or elapsed time with at most eight simulations on the machine. CI prints the real total (`CPU of this configuration`) and a table of simulation time by bench and corner from the ngspice logs (python/divsar/runtime.py), which leaves out the decision and noise decks because their control sections print no elapsed time.

| Bench | Corners or samples | CPU minutes, one | Longest single run | Source |
|---|---|---|---|---|
| levels | 4 | about 75 to 100 a corner (4 runs of 19 conversions, and a retry where ngspice stops) | 25 min (a run retried with a 50 ps step) | levels, typ, extracted comparator |
| sine | 1 | about 35 (34 conversions), estimated from the levels runs | 35 min | not run on the present design |
| trimwalk | 1 | 34 | about 11 min | trimwalk, typ, schematic comparator of the first cut |
| zeroing | 2 | 8.5 each | 8.5 min | zeroing, typ and slow_cold, schematic comparator of the first cut |
| trim | 4 | about 19 a corner | 2 to 3 min | trim, slow_cold, extracted, with codes of both signs on one instance |
| offsets | 30 samples | 1.65 a sample, 50 in all | 0.3 min | offsets, typ, extracted |
| decision | 4, and 4 more in signoff/comparator.toml | 3.4 a corner | 3.4 min | decision, slow_cold, extracted; comparator.toml took 13.5 CPU-minutes for its four corners |
| dac | 4 | about 6 a corner (wall time) | 6 min | dac, typ, slow_cold and fast_cold, extracted comparators fired |
| switch, ron | 4 each | 2 to 3.3, and under 0.1 | 3.3 min | switch and ron at typ and slow_cold |
| noise | 4 | under 0.2 | | noise, extracted |

That adds up to about 600 CPU-minutes, three times the budget, and a machine with two cores could not finish it within CI's 120 minutes. A converter run costs about 60 s of CPU per conversion with the extracted comparators, against 12 s for the first circuit, and the levels runs alone take about 350 CPU-minutes at the four corners. doc/failures.md lists what was tried against it. The trim bench's carries, the short on-resistance deck for the planted switch fault, the searches with four decisions a run and the coarser steps of the decision bench cut the other benches' share.

`make mc SEED=7` took 12 minutes of CPU and 6.5 minutes of wall time with the first cut's schematic comparator; it was not rerun on the extracted comparator.

## Running it

The machine needs ngspice, xschem, Magic, KLayout and netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and the sign-off command `signoff`, which is a tool this project requires and does not contain.

```
python3 -m pip install numpy scipy pytest
make test
```

`make test` is the test command. `signoff run signoff/divsar.toml` and `signoff run signoff/comparator.toml` then judge every row of the specification, after `make netlist layout`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not met yet and every part not built yet, each with its reason.

| Target | What it does |
|---|---|
| `make netlist` | netlists the xschem leaf cells into build/xschem |
| `make layout` | draws the comparator with Magic into build/layout/comparator.gds |
| `make typ` | the whole converter at typical, 64 DC levels and the 32-sample sine; it runs both benches and fails only on a row that missed or went unmeasured and is not in signoff/pending |
| `make corners` | the 64 levels at the slow and fast corners, judged in the same way |
| `make mc SEED=7` | each comparator's offset before and after trim, the reference's before and after zeroing, for two mismatch draws from that seed (signoff draws at least two) |
| `make pex` | draws the comparator, runs DRC, LVS and extraction, and reruns decision, noise and offsets on the extracted netlist at typ |
| `make crossed` | each block's shortest bench at the crossed corners of corners/crossed.toml, one run at a time |
| `make test` | the measurement code's tests |

A command bench starts its converter runs `DIVSAR_PROCESSES` at a time (all of them when it is not set). CI sets it to 2 and runs signoff with half as many benches at once as there are cores, so no more simulations run than there are cores.

## Layout of the repository

Leaf cells are xschem schematics in xschem/, the level above is spice/divsar_core.spice, the comparator's layout script is in layout/, benches are in benches/, the Python measurements and searches in python/divsar/, tests in tests/ (planted faults in tests/faults/), the crossed corners in corners/, and signoff/ holds the configurations, the locked limits and the pending list. doc/ holds the block ports, the layout notes, the crossed corners, the design review table and the design failures.
