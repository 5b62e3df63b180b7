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

RESULTS_TABLE

The comparator is drawn (layout/comparator.tcl, doc/layout.md) and every bench of signoff/divsar.toml simulates its extracted netlist, capacitance only. signoff/comparator.toml signs the drawn comparator off on its own, with DRC, LVS, extraction and the decision time at the four corners. The other blocks are simulated as schematics with estimated wire loads. signoff prints "on the schematic" beside rows whose benches also hold kit standard cells, which it takes from their schematics, even where the comparator in that bench is the extracted one.

The block budgets of the architecture stand as rows of signoff/divsar.toml, and the ones missed are listed with their figures in signoff/pending. The crossed corners are in doc/corners.md, the review cases and their runs in doc/design_review.rst, and the design failures in doc/failures.md.

## CPU time

CPU_TABLE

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

A command bench starts its converter runs `DIVSAR_PROCESSES` at a time (all of them when it is not set). CI sets it to 1 and runs signoff on every core.

## Layout of the repository

Leaf cells are xschem schematics in xschem/, the level above is spice/divsar_core.spice, the comparator's layout script is in layout/, benches are in benches/, the Python measurements and searches in python/divsar/, tests in tests/ (planted faults in tests/faults/), the crossed corners in corners/, and signoff/ holds the configurations, the locked limits and the pending list. doc/ holds the block ports, the layout notes, the crossed corners, the design review table and the design failures.
