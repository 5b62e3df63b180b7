# Design failures

Each entry gives what failed, its cause and the fix. Figures come from schematic runs of the named bench.

## DAC driver too slow at slow_cold

The MSB half took 1.06 ns to settle to 0.1 LSB (`dac`, slow_cold). The VREF PMOS of the last stage, 1.6 um per half-unit, slewed the half in saturation with only 0.8 V of gate drive. The fix was 3.2 um per half-unit and a taper with equal fan-out, since the small bits had been left with minimum-size middle stages.

## VREF recovery tail set the MSB settling

With 270 pF of decoupling the recharge through the 2 ohm source left about 1 mV of differential error at the end of the MSB window (`dac`). The decoupling was raised to about 490 pF, which together with the faster driver fixed it.

## DAC bench stand-in skew

A stand-in for OUTP that came one gate later than OUTPB added about 80 ps to the measured settling. The stand-ins now come out of matched complementary chains, as a latch's outputs do.

## Delay cell did not track the DAC over temperature

`delay_margin` was 1.26 at slow_hot against 1.3. The replica PMOS charges its MIM with 0.8 V of gate drive, so it is threshold-limited and gets faster when hot, while the DAC's settling tail is limited by mobility and gets slower. An NMOS replica with its gate at VDD tracks heat but trips near VDD/2, so it fired far too early at fast_cold. The cell now fires after the slower of the two: an NMOS-timed replica for hot corners and a PMOS-timed replica through a temperature-flat rppd for typical and fast ones. The worst margin is 1.358 (slow_cold, bit 3).

## Bootstrap bottom plate undershoot

At the start of track the floating bottom plate of the boost capacitor fell to -0.4 V while the top plate charged the switch gate, and the start-up device passed that onto the top switch's gate, so two devices saw 1.6 to 1.7 V at fast_cold (`switch`). A hold capacitor from the bottom plate to VSS and a wider bottom-plate switch fixed it.

## Cascode overstress at switch turn-off

The discharge device emptied the cascode node before the gate fell, so the cascode saw 1.5 to 1.7 V (`switch`, fast_cold). A coupling capacitor from the gate to the cascode node makes the two fall together. It alone lifted the cascode node to about 2 V during track, which a clamp PMOS holding that node at VDD while TRKB is low then fixed.

## Wider sampling switch slowed turn-off

Widening the switch to 36 um without scaling its discharge path slowed turn-off to 0.34 ns and brought HD3 to -63 dBc at typ. The bottom-plate, cascode and discharge devices are now scaled with the switch.

## Converter run stopped at an operating point

The first whole-converter runs began in the convert phase with both top plates floating, and ngspice found no operating point. Starting in track helped at typ, but at slow_cold two of the four levels runs still failed at the operating point, because the boost capacitors of the sampling switches float in any static state. The runs now start from rest (`uic`) with the supplies ramped over 1 ns, and the two warm-up conversions cover the ramp.

## Levels run stopped with "timestep too small"

One of the four typ levels runs stopped at 432 ns, in the conversion of code 254, with ngspice reporting trouble at the internal VDD node. It failed at the same instant on a second try, so it is not random. A short deck with the same codes ran through, so it depends on the run's history. The converter runs now retry once with gear integration, which took that run to its end with every code right, and the core got 12 pF of VDD decoupling.
