# Crossed corners

The locked corners of signoff/divsar.limits.toml move process, supply and temperature together: slow silicon at the low supply with -20 C or 110 C, fast silicon at the high supply and -20 C. The corners below take them apart where the specification's ranges (1.08 to 1.32 V, -20 to 110 C) allow, and cross the passives against the transistors. They live in corners/crossed.toml, which includes signoff/divsar.toml, so every row is judged with its own limit. `make crossed` runs each block's shortest bench there, one run at a time. They are not part of CI.

| Corner | MOS | VDD | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 110 C | bcs |
| ss_cold_high | ss | 1.32 V | -20 C | wcs |
| sf_cold | sf | 1.08 V | -20 C | typical |
| sf_hot | sf | 1.08 V | 110 C | typical |
| fs_cold | fs | 1.08 V | -20 C | typical |
| fs_hot | fs | 1.08 V | 110 C | typical |
| ss_bcs | ss | 1.08 V | -20 C | bcs |
| ff_wcs | ff | 1.32 V | -20 C | wcs |

## Sampling switches

`ron` and `switch` (schematic) at every crossed corner. The settling figures of the first three corners were read with the single-edge formula, the others with the differential one that the bench uses now (design review case 24).

| Corner | Ron (ohm) | Settling (LSB) | HD3 (dBc) | Largest terminal voltage (V) | Zero switch off capacitance (fF) |
|---|---|---|---|---|---|
| ff_hot_low | 37.99 | 0.028 | -69.1 | 1.164 | 2.38 |
| ss_cold_high | 23.62 | 0.041 | -68.4 | 1.427 | 2.87 |
| sf_cold | 44.68 | 0.047 | -69.4 | 1.158 | 2.40 |
| sf_hot | 45.57 | 0.046 | -71.2 | 1.154 | 2.42 |
| fs_cold | 37.85 | 0.045 | -70.4 | 1.168 | 2.41 |
| fs_hot | 39.70 | 0.045 | -70.5 | 1.177 | 2.93 |
| ss_bcs | 50.01 | 0.047 | -68.4 | 1.170 | 2.94 |
| ff_wcs | 20.54 | 0.047 | -67.6 | 1.429 | 2.77 |

Every row held. One run failed: at ss_cold_high the switch bench found no operating point (ngspice's transient fallback stopped with "timestep too small"), because the boost capacitors float in any static state. The bench now sets rshunt=1e9, and the figures in the ss_cold_high line come from its rerun with that option. The switch stress comes closest to its 1.45 V limit at the high supply (1.427 V at ss_cold_high, 1.429 V at ff_wcs).

## Comparator

`noise` on the extracted comparator (1.8/0.3 um input pair) at every crossed corner, and `decision` on it at the two corners where the NMOS and PMOS are skewed apart at the low supply and -20 C. The locked corners' figures are in the README.

| Corner | Noise, estimate from .noise (mV) | Fired input capacitance (fF) |
|---|---|---|
| ff_hot_low | 0.969 | 7.46 |
| ss_cold_high | 0.490 | 6.68 |
| sf_cold | 0.513 | 6.87 |
| sf_hot | 0.816 | 6.91 |
| fs_cold | 0.555 | 7.20 |
| fs_hot | 0.900 | 7.27 |
| ss_bcs | 0.495 | 6.71 |
| ff_wcs | 0.576 | 7.23 |

| Corner | Decision, worst of codes -127, 0 and +127 (ns) | Thresholds at codes -127 and +127 (mV) | Near-tie margin to the driver's switching point (V) |
|---|---|---|---|
| sf_cold | 0.821 | -80.5, +82.9 | 0.332 |
| fs_cold | 0.678 | -102.1, +105.8 | 0.342 |

The comparator_noise row (1.0 mV) held everywhere, but three crossed corners miss the 0.8 mV budget: 0.969 mV at ff_hot_low (fast, 1.08 V, 110 C), 0.900 mV at fs_hot and 0.816 mV at sf_hot, where no locked corner goes above 0.778 mV. The noise grows with temperature, and the low supply leaves the shortest integration. The narrower pair that the DAC's gain asked for (doc/failures.md) raised the noise from the 0.936 mV that the 2.4/0.3 um pair read at ff_hot_low. The budget miss is listed in signoff/pending (noise_budget_crossed). The decision row held at both skewed corners.

`trim` on the extracted comparator at every crossed corner, one run each. The step column gives the largest step away from the -64/-63 and 63/64 carries, whose wrong-way steps are listed beside it. Each threshold is bracketed to 0.2 mV, so a step reads within about 0.2 mV.

| Corner | Range (mV) | Largest step (mV) | Carries -64/-63 and 63/64 (mV) |
|---|---|---|---|
| ff_hot_low | 151.3 | 2.34 (31 to 32) | -2.54, -1.41 |
| ss_cold_high | 79.5 | 1.31 | -1.53, 0.00 |
| sf_cold | 80.9 | 1.31 | -1.72, +0.19 |
| sf_hot | 117.0 | 2.02 (31 to 32) | -2.12, -0.60 |
| fs_cold | 103.2 | 1.72 | -1.86, -0.91 |
| fs_hot | 140.3 | 2.05 (31 to 32) | -2.09, -1.51 |
| ss_bcs | 69.7 | 1.21 | -1.45, -0.10 |
| ff_wcs | 121.5 | 1.71 | -2.63, -0.54 |

mV per code follows the input pair's I_D/g_m, which grows with temperature, so the hot crossings step furthest. At ff_hot_low the ordinary steps reach 2.34 mV (31 to 32) and 2.15 mV (-2 to -1 and 1 to 2) against the 2 mV of trim_step, which no locked corner shows away from the carries (fast_cold reads at most 2.0 mV there), and fs_hot and sf_hot read 2.05 and 2.02 mV. This is the step near 2.4 to 2.7 mV that design review case 29 estimated for fast and hot. The wrong-way carries miss at every crossing as at the locked corners. The range holds everywhere but at ss_bcs, where it reads 69.7 mV as at slow_cold, the least sensitive locked corner. Both misses are listed in signoff/pending (trim_step_crossed, and the trim rows of the locked corners). A finer code would bring the step at fast and hot under 2 mV, and it needs a wider trim bus in the comparator, the logic and the model.

## DAC and delay cell

`dac` (schematic DAC, drivers and delay cell, extracted comparators fired in turn) at every crossed corner, one run each, with the present delay cell.

| Corner | VREF dip (mV) | Termination (Cu) | Delay margin, worst bit | Delay cell time (ns) | VREF decoupling (pF) | Delay cell reset (ns) |
|---|---|---|---|---|---|---|
| ff_hot_low | 1.42 | +0.48 | 1.38 | 0.526 | 504 | 0.254 |
| ss_cold_high | 1.60 | +0.21 | 1.44 | 0.899 | 483 | 0.244 |
| sf_cold | 1.55 | +0.32 | 1.38 | 0.655 | 486 | 0.319 |
| sf_hot | 1.57 | +0.32 | 1.43 | 0.671 | 476 | 0.315 |
| fs_cold | 1.46 | +0.32 | 1.35 | 0.672 | 505 | 0.338 |
| fs_hot | 1.48 | +0.32 | 1.43 | 0.697 | 496 | 0.334 |
| ss_bcs | 1.41 | +0.47 | 1.39 | 0.860 | 472 | 0.410 |
| ff_wcs | 1.63 | +0.20 | 1.52 | 0.542 | 521 | 0.167 |

The first delay cell missed the delay margin (at least 1.3) at three crossings: 1.20 at ff_hot_low, 1.26 at fs_hot and 1.29 at fs_cold. At ff_hot_low the hot drivers at 1.08 V settle nearly as slowly as at typ, while that cell, timed by rppd and MIM at their low (bcs) values, shortened to 0.46 ns. At the fs corners the drivers' slow PMOS stretched the settling by 17 % over typ, and the cell's rppd path grew by 2 %. The present cell's NMOS-timed path has a long-channel device that slows with heat as the drivers' settling does, and its rppd path has more MIM for the middle bits (doc/failures.md, Delay margin at the crossed corners). It holds every row of the table above, and fs_cold's bit 6 is now the lowest margin. The termination misses at every crossing as at the locked corners (signoff/pending).

## Converter

We ran `levels` (64 levels and four extra ones on the transistor core, with the trims that the model's calibration finds at that corner) at ff_hot_low, where the drivers are weakest against the delay cell and the trim steps furthest, once with each delay cell (`signoff sim corners/crossed.toml levels --corner ff_hot_low`, not part of `make crossed`). Every conversion decided, and the reference agreed with its bit in every one. With the present cell the levels at codes 2 to 58 and the extra one at code 3 read one code low (16 of 68), and every level from code 62 up read right, so the worst error is 1 LSB, within levels_corners. The first cell read the same way on codes 2 to 62 and 3 (17 levels). The low quarter's shift is the same with both cells, so it does not come from the delay, and it was not traced further. The dac bench at this corner reads a gain error of -0.48 LSB and a termination of +0.48 Cu, the largest of any corner.
