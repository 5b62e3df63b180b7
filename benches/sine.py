"""divsar sine: a 32-sample coherent sine on the transistor core, and the whole IP's power with the routed calibration logic."""

import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from divsar import converter, flow, measure, trims  # noqa: E402

SAMPLES = 32
CYCLES = 13
WARM_UP = 2
AMPLITUDE = 0.8 * 10 ** (-1 / 20)


def main():
    corner = converter.Corner.from_signoff()

    # routed logic of this signoff run, beside the ngspice runs; the flow bench may be routing it
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    logic = pool.submit(flow.shared, corner.folder)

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
    try:
        routed = logic.result()
    except flow.FlowError as error:
        raise SystemExit(f"calibration logic: {error}") from None

    record = [result.code for result in results[WARM_UP:]]
    print("codes: " + " ".join(str(code) for code in record))
    figures = measure.coherent_spectrum(record, CYCLES, SAMPLES)
    vdd_uw = -converter.measured(text, "vdd_current") * corner.vdd * 1e6
    vref_uw = -converter.measured(text, "vref_current") * corner.vref * 1e6
    print(f"logic power: routed divsar_cal's power report, {routed.activity()}; "
          f"setup slack {routed.setup_slack_ns():.3f} ns, hold slack {routed.hold_slack_ns():.3f} ns, "
          f"{routed.violations} routing violations")
    print(f"vdd_power_uw = {vdd_uw:.2f}")
    print(f"vref_power_uw = {vref_uw:.2f}")
    print(f"core_power_uw = {vdd_uw + vref_uw:.2f}")
    print(f"logic_power_uw = {routed.power_uw:.2f}")
    print(f"power_uw = {vdd_uw + vref_uw + routed.power_uw:.2f}")
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"undone_conversions = {sum(1 - result.done for result in results[WARM_UP:])}")


if __name__ == "__main__":
    main()
