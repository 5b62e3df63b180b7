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

Every figure below comes from the schematic, since no layout is drawn yet, and was printed by `signoff run signoff/divsar.toml` in a clean clone (the CI run of the current design). Each names its bench; the worst corner is given where a row covers all four corners.

| Row | Limit | Figure | Bench, corner |
|---|---|---|---|
| levels_typical | at most 0.5 LSB | 0 LSB on all 68 levels | levels, typ |
| levels_corners | at most 1 LSB | 0 LSB on all 68 levels at every corner | levels, all four corners |
| power | at most 500 uW | 427 uW (256 from VDD, 171 from VREF) | sine, typ |
| decision_time | at most 1.3 ns | 1.17 ns, worst of trim codes -63, 0 and +63 | decision, slow_cold |
| comparator_noise (estimate from .noise) | at most 1.0 mV | 0.92 mV | noise, slow_hot |
| offset_sigma_trimmed | at most 1.5 mV | 0.56 mV, 30 samples | offsets, typ |
| offset_sigma_raw | printed | 14.4 mV, 30 samples | offsets, typ |
| sine_sndr | printed | 48.5 dB, 32 samples | sine, typ |
| model rows, logic and flow | | not built yet, listed in signoff/pending | |

The converter's own rows also hold: every conversion finished (DONE high), the reference decided beside each of the eight bits in turn and agreed with it, both values of D0 and D1 were expected and read, and in zeroing conversions the bit chain stayed idle while the reference decided. The block budgets of the architecture stand as rows of signoff/divsar.toml too, and the ones missed (trim range and step, comparator input capacitance, the 1.1 ns and 0.8 mV comparator budgets, and the DAC termination at the slow corners) are listed with their figures in signoff/pending.

### Core connections

The runs below check the wiring between the core's parts. They were made with `signoff sim signoff/divsar.toml BENCH --corner CORNER` on the schematic, one bench at a time, and have not been through a whole `signoff run` yet.

| Row | Limit | Figure | Bench, corner | CPU |
|---|---|---|---|---|
| reference_skew | -30 to +30 ps | +12.9 ps worst over 76 conversions, before the even bits' clock pins were matched | levels, typ | 50 min (4 runs) |
| trimwalk_wrong_moves | 0 | 0 of 34 tests, each judging a bit comparator and the reference | trimwalk, typ | 34 min |
| zeroing_wrong_side, zeroing_crossing_code | 0, within one code | 0, crossing at +1 in the core and in the search | zeroing, typ | 8.5 min |
| zeroing_wrong_side, zeroing_crossing_code | 0, within one code | 0, crossing at +1 in the core and in the search | zeroing, slow_cold | 8.5 min |

Both zeroing runs start from the supply ramp with three ordinary conversions (REFSEL 5, 6 and 7) and then hold REFSEL7 high through 16 zeroing conversions. In their ordinary conversions the reference's clock came within 0.7 ps of its bit's clock at both corners, with the even bits' clock pins matched.

The trim walk places each comparator's residue between the thresholds of two codes, which a search of the comparator alone measures at the same corner. In every test the reference beside it holds a code that reads the other way, so a swap of the two buses changes both readings.

One levels run (19 conversions, 475 ns) of the 1,371-device core took 224 s of CPU alone on this machine (0.47 s per simulated ns, slow_cold) and about 12 minutes when the whole sign-off shared the 8 cores. The whole CI run took 31 minutes on 8 cores, and 51 minutes when another comparator run shared the machine.

With the current comparator and clocking, each of the four typ levels runs took 720 to 768 s of ngspice analysis time while other simulations shared the machine, about three times the figure above, and the trim walk adds 34 CPU-minutes at typ. The CI total has not been rerun with them.

## Running it

The machine needs ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and the sign-off command `signoff`, which is a tool this project requires and does not contain.

```
python3 -m pip install numpy scipy pytest
make test
```

`make test` is the test command. `signoff run signoff/divsar.toml` then judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not met yet and every part not built yet, each with its reason.

| Target | What it does |
|---|---|
| `make netlist` | netlists the xschem leaf cells into build/xschem |
| `make typ` | the whole converter on transistors at typical, 64 DC levels and the 32-sample sine; it runs both benches and fails only on a row that missed or went unmeasured and is not in signoff/pending |
| `make corners` | the 64 levels at the slow and fast corners, judged in the same way |
| `make mc SEED=7` | each comparator's offset before and after trim, for two mismatch draws from that seed (signoff draws at least two) |
| `make test` | the measurement code's tests |

## Layout of the repository

Leaf cells are xschem schematics in xschem/, the level above is spice/divsar_core.spice, benches are in benches/, the Python measurements in python/divsar/, tests in tests/, and signoff/ holds the configuration, the locked limits and the pending list. doc/ holds the block ports, the design review table and the design failures.
