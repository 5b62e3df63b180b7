"""divsar sine: a 32-sample coherent sine on the transistor core, with its power from VDD and VREF."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from divsar import converter, measure, trims  # noqa: E402

SAMPLES = 32
CYCLES = 13
WARM_UP = 2
AMPLITUDE = 0.8 * 10 ** (-1 / 20)


def main():
    corner = converter.Corner.from_signoff()
    codes = trims.search(corner)
    count = WARM_UP + SAMPLES
    conversions = [converter.Conversion(refsel=index % 8) for index in range(count)]

    # The input is sampled as CLK falls, at the end of each track phase
    frequency = CYCLES / SAMPLES / (converter.PERIOD_NS * 1e-9)
    delay = converter.TRACK_NS * 1e-9
    inputs = [f"sin({corner.vcm} {sign * AMPLITUDE / 2} {frequency} {delay} 0 0)" for sign in (1, -1)]

    start, stop = WARM_UP * converter.PERIOD_NS, count * converter.PERIOD_NS
    extra = "\n".join([f".meas tran vdd_current avg i(vdd_source) from={start}n to={stop}n",
                       f".meas tran vref_current avg i(vref_source) from={start}n to={stop}n"])
    folder = corner.folder / "sine"
    if converter.run(corner, folder, converter.deck(corner, conversions, codes, "sine", extra, inputs)) != 0:
        raise SystemExit(f"ngspice failed in {folder}")
    results, text = converter.results(corner, folder, count)

    record = [result.code for result in results[WARM_UP:]]
    print("codes: " + " ".join(str(code) for code in record))
    figures = measure.coherent_spectrum(record, CYCLES, SAMPLES)
    power = -(converter.measured(text, "vdd_current") * corner.vdd + converter.measured(text, "vref_current") * corner.vref)
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"vdd_power_uw = {-converter.measured(text, 'vdd_current') * corner.vdd * 1e6:.2f}")
    print(f"vref_power_uw = {-converter.measured(text, 'vref_current') * corner.vref * 1e6:.2f}")
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"undone_conversions = {sum(1 - result.done for result in results[WARM_UP:])}")


if __name__ == "__main__":
    main()
