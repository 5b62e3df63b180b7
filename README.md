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

Every figure below comes from the schematic (no layout is drawn yet) and names the run that made it.

| Row | Limit | Figure | Run |
|---|---|---|---|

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
| `make typ` | the whole converter on transistors at typical, 64 DC levels and the 32-sample sine |
| `make corners` | the 64 levels at the slow and fast corners |
| `make mc SEED=7` | each comparator's offset before and after trim, for one mismatch draw |
| `make test` | the measurement code's tests |

## Layout of the repository

Leaf cells are xschem schematics in xschem/, the level above is spice/divsar_core.spice, benches are in benches/, the Python measurements in python/divsar/, tests in tests/, and signoff/ holds the configuration, the locked limits and the pending list. doc/ holds the block ports, the design review table and the design failures.
