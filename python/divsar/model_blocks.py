"""Block runs of one die at one corner, and the core model's parameters taken from them."""

import concurrent.futures
import dataclasses
import math
import pathlib
import re

import numpy as np

from divsar import bisection, measure, model, processes
from divsar.comparator_search import STANDARD_CELLS, SimulationError

ROOT = pathlib.Path(__file__).resolve().parents[2]

# Thresholds are bisected to a 0.2 mV bracket, so each lies within 0.1 mV. Every comparator is
# searched at code 0 within 5 sigma of the raw offset. Four bit comparators then go on to a second
# code, which gives the trim curve that the model shares among all nine: codes -32 and +32 first,
# with the step anywhere in the range of every corner, then -127 and +127 from the slope found at 32.
OFFSET_WINDOW_V = 0.05
RESOLUTION_V = 0.2e-3
STEP_MV = (0.4, 1.9)
NEAR_CODE = 32
FAR_CODE = 127
FAR_SLOPE = (0.6, 1.2)
MARGIN_V = 1e-3
CURVE_COMPARATORS = {NEAR_CODE: 0, -NEAR_CODE: 1, FAR_CODE: 2, -FAR_CODE: 3}
FIT_OVERDRIVE_V = (0.03e-3, 20e-3)

FIRST_FIRE_NS = 0.2
WIRE_F = 10e-15
SAMPLE_RATE_HZ = 40e6
VREF_SOURCE_OHM = 2.0
SWITCH_LEVELS = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4]
KICK_INPUT_V = 0.05
DIP_CHARGE_C = 1e-12
DIP_TIMES_NS = [0.25, 0.5, 1.0, 1.5, 2.0]
DELAY_UNITS = [64, 32, 16, 8, 4, 2, 1]
SETTLED_NS = 10
TRACK_START_NS = 2



def header_seed(corner):
    """The sample's mismatch seed, from the corner's header."""
    seed = re.findall(r"(?m)^\.option seed=(\d+)", corner.header.read_text())
    if len(seed) != 1:
        raise SimulationError(f"{corner.header} sets no single mismatch seed")
    return int(seed[0])


def seeded_header(corner, comparator):
    """The corner's header with a seed of this comparator's own, so each one-comparator deck draws its own mismatch."""
    seed = header_seed(corner)
    path = corner.folder / "thresholds" / f"header_{comparator}.spice"
    path.write_text(re.sub(r"(?m)^\.option seed=\d+", f".option seed={seed * 16 + comparator + 1}", corner.header.read_text()))
    return path


def search_comparator(corner, comparator, code=None, shift=None, kind="threshold"):
    """Threshold of one comparator at code 0 and, where given, its shift to a second code, in volts."""
    folder = corner.folder / "thresholds"
    first = -0.0 if code is not None and code < 0 else 0.0
    search = bisection.Search(seeded_header(corner, comparator), corner.netlist, folder, corner.vdd, corner.vcm,
                              name=f"comparator_{comparator}", kind=kind)
    window = (-OFFSET_WINDOW_V, OFFSET_WINDOW_V)
    found, timings = search.run([(first, code)], [(window, shift)], RESOLUTION_V)
    return found[0], timings


def wide(code):
    """Shift window of a code with the step anywhere in its range at every corner."""
    reach = sorted((code * STEP_MV[0] * 1e-3, code * STEP_MV[1] * 1e-3))
    return reach[0] - MARGIN_V, reach[1] + MARGIN_V


def comparator_runs(corner, label=""):
    """Every comparator's threshold at code 0, the shared trim curve, and the regeneration fit.

    The nine decks run at once, as DIVSAR_PROCESSES allows, except that a far code's deck waits
    for the near code of its sign, which sets its window.
    """
    (corner.folder / "thresholds").mkdir(exist_ok=True)
    kind = f"{label}threshold"

    def curve_point(code, near=None):
        comparator = CURVE_COMPARATORS[code]
        if near is None:
            shift = wide(code)
        else:
            zero, other = near.result()[0]
            scaled = sorted((other - zero) * FAR_CODE / NEAR_CODE * slope for slope in FAR_SLOPE)
            shift = (scaled[0] - MARGIN_V, scaled[1] + MARGIN_V)
        try:
            return search_comparator(corner, comparator, code, shift, kind)
        except bisection.WindowMiss:
            if near is None:
                raise
            return search_comparator(corner, comparator, code, wide(code), kind)

    with concurrent.futures.ThreadPoolExecutor(max_workers=model.COMPARATORS) as pool:
        curve_runs = {code: pool.submit(curve_point, code) for code in (NEAR_CODE, -NEAR_CODE)}
        for code in (FAR_CODE, -FAR_CODE):
            curve_runs[code] = pool.submit(curve_point, code, curve_runs[NEAR_CODE if code > 0 else -NEAR_CODE])
        other_runs = {comparator: pool.submit(search_comparator, corner, comparator, kind=kind)
                      for comparator in range(model.COMPARATORS) if comparator not in CURVE_COMPARATORS.values()}

    offsets, curve, timings = {}, {0: 0.0}, []
    for code in (NEAR_CODE, -NEAR_CODE, FAR_CODE, -FAR_CODE):
        (zero, other), found = curve_runs[code].result()
        offsets[CURVE_COMPARATORS[code]] = zero
        curve[code] = other - zero
        timings += found
    for comparator, future in sorted(other_runs.items()):
        (offsets[comparator],), found = future.result()
        timings += found
    thresholds = {comparator: {code: offsets[comparator] + shift for code, shift in curve.items()}
                  for comparator in range(model.COMPARATORS)}

    # t = t(1 mV) + tau ln(1 mV / overdrive), over the decisions that finished before the sampling instant
    overdrive, times = [], []
    for margin, time_ns in timings:
        if FIT_OVERDRIVE_V[0] < margin < FIT_OVERDRIVE_V[1] and math.isfinite(time_ns) and time_ns < bisection.SAMPLE_NS - 0.1:
            overdrive.append(margin)
            times.append(time_ns)
    if len(times) < 20:
        raise SimulationError(f"only {len(times)} decisions to fit the regeneration with")
    slope, intercept = np.polyfit(np.log(1e-3 / np.array(overdrive)), np.array(times), 1)
    if slope <= 0:
        raise SimulationError(f"decision time does not grow as the overdrive falls (slope {slope:.3g} ns)")
    return thresholds, float(intercept), float(slope), model.COMPARATORS


def noise_run(corner, label=""):
    """Input-referred noise (an estimate from .noise) and input capacitance fired and in reset."""
    body = (ROOT / "benches" / "noise.sp").read_text().split("\n", 1)[1]
    deck = "\n".join(["comparator noise for the model", f".include {corner.header}", f".include {corner.netlist}",
                      f".include {STANDARD_CELLS}", body])
    text = bisection.ngspice(deck, corner.folder / "noise.sp", f"{label}noise")
    return measure.read_figures(text, ["input_noise_mv", "input_cgg_ff", "input_cgg_reset_ff"])


def blocks_deck(corner):
    """Every block side by side in one short transient, each with its own sources."""
    vdd, vcm = corner.vdd, corner.vcm
    lines = ["sampling switch, unit capacitor, delay cells, VREF decoupling and kickback for the model",
             f".include {corner.header}", f".include {corner.netlist}", f".include {STANDARD_CELLS}",
             ".option method=gear reltol=1e-4 rshunt=1e9",
             ".subckt clock_buffer VDD CLK TRK TRKB", "xdrive clockb CLK VDD 0 sg13g2_inv_2",
             "xtrack TRK clockb VDD 0 sg13g2_inv_4", "xtrackb TRKB TRK VDD 0 sg13g2_inv_4", ".ends",
             ".subckt dac_side TOP"] + [f"xc{n} TOP 0 cap_cmim w=32.6e-6 l=32.6e-6 m=1" for n in range(4)] + [".ends",
             f"vsupply vdd_source 0 {vdd}", "rsupply vdd_source vdd 1",
             f"vreference vref_source 0 {corner.vref}", f"rreference vref_source vref {VREF_SOURCE_OHM}"]

    # unit half-capacitor and the kickback load, by charge
    lines += ["vramp ramp_source 0 pwl(0 0 1n 0 2n 0.1)", "rramp_unit ramp_source unit 50", "rramp_side ramp_source side 50",
              "vunit unit unit_plate 0", "xunit unit_plate 0 cap_cmim w=4.03e-6 l=4.03e-6 m=1",
              "vside side side_plate 0", "xside side_plate dac_side",
              f".meas tran unit_charge integ i(vunit) from=0.5n to={SETTLED_NS}n",
              f".meas tran side_charge integ i(vside) from=0.5n to={SETTLED_NS}n"]

    # Sampling switches, one a level, each on a DAC side that starts at the common mode, as the
    # plates stand after a conversion. The held value is read 3 ns into the hold.
    lines += [f"vclock clock_source 0 pulse(0 {vdd} {TRACK_START_NS}n 100p 100p 6.15n 25n)", "rclock clock_source clock 50"]
    for n, level in enumerate(SWITCH_LEVELS):
        lines += [f"xbuffer{n} vdd clock trk{n} trkb{n} clock_buffer",
                  f"vlevel{n} level_source{n} 0 {vcm + level}", f"rlevel{n} level_source{n} level{n} 50",
                  f"xswitch{n} vdd 0 trk{n} trkb{n} level{n} held{n} bootstrap_switch", f"xheld{n} held{n} dac_side",
                  f".ic v(held{n})={vcm}",
                  f".meas tran held{n} find v(held{n}) at={TRACK_START_NS + 6.25 + 3:.2f}n"]

    # switches off, capacitance on the top plate by charge
    ramp = f"pwl(0 {vcm - 0.05} 1n {vcm - 0.05} 2n {vcm + 0.05})"
    lines += ["vlow low 0 0", "xbuffer_open vdd low trk_open trkb_open clock_buffer",
              f"vopen_in open_in 0 {vcm}", f"vopen_out open_source 0 {ramp}",
              "ropen open_source open_out 50", "xopen vdd 0 trk_open trkb_open open_in open_out bootstrap_switch",
              f".meas tran switch_charge integ i(vopen_out) from=0.5n to={SETTLED_NS}n",
              "xzero_drive zerob_open low vdd 0 sg13g2_inv_1", "xzerob_drive zero_open zerob_open vdd 0 sg13g2_inv_1",
              f"vzero_a zero_a 0 {ramp}", f"vzero_b zero_b 0 {vcm}",
              "xzero_open vdd 0 zero_open zerob_open zero_a zero_b zero_switch",
              f".meas tran zero_charge integ i(vzero_a) from=0.5n to={SETTLED_NS}n"]

    # delay cells, each fed by a kit inverter and loading the next comparator's clock input
    lines += [f"vfire fire_source 0 pulse({vdd} 0 3n 100p 100p 10n 40n)", "rfire fire_source fire_bar 50"]
    for units in DELAY_UNITS:
        lines += [f"xdrive{units} fire{units} fire_bar vdd 0 sg13g2_inv_2",
                  f"xdelay{units} vdd vref 0 fire{units} fired{units} delay_cell units={units}",
                  f"xload{units} load{units} fired{units} vdd 0 sg13g2_inv_4",
                  f".meas tran delay{units} trig v(fire{units}) val={vdd / 2} rise=1 targ v(fired{units}) val={vdd / 2} rise=1"]

    # VREF decoupling, a charge drawn in 0.25 ns
    current = DIP_CHARGE_C / 0.25e-9
    lines += [f"vdip dip_source 0 {corner.vref}", f"rdip dip_source dip {VREF_SOURCE_OHM}", "xdecap dip 0 vref_decap",
              f"idraw dip 0 pulse(0 {current} 2n 50p 50p 0.2n 1u)"]
    for n, after in enumerate(DIP_TIMES_NS):
        lines.append(f".meas tran dip{n} find v(dip) at={2 + after}n")

    lines += [f".tran 20p {TRACK_START_NS + 6.25 + 3.5:.2f}n", ".end"]
    return "\n".join(lines) + "\n"


def kick_deck(corner):
    """Two comparators on a DAC side's capacitance each, fed through 10 kohm, fired once either way."""
    vdd, vcm = corner.vdd, corner.vcm
    lines = ["comparator kickback for the model", f".include {corner.header}", f".include {corner.netlist}",
             f".include {STANDARD_CELLS}", ".option method=gear reltol=1e-4",
             ".subckt dac_side TOP"] + [f"xc{n} TOP 0 cap_cmim w=32.6e-6 l=32.6e-6 m=1" for n in range(4)] + [".ends",
             f"vsupply vdd_source 0 {vdd}", "rsupply vdd_source vdd 1"]
    lines.append(f"vkick kick_clock_source 0 pulse(0 {vdd} 5n 100p 100p 5n 1u)")
    lines.append("rkick kick_clock_source kick_clock 50")
    for n, sign in enumerate((1, -1)):
        lines += [f"vkickp{n} kickp{n}_source 0 {vcm + sign * KICK_INPUT_V / 2}", f"rkickp{n} kickp{n}_source kickp{n} 10k",
                  f"vkickn{n} kickn{n}_source 0 {vcm - sign * KICK_INPUT_V / 2}", f"rkickn{n} kickn{n}_source kickn{n} 10k",
                  f"xkickp{n} kickp{n} dac_side", f"xkickn{n} kickn{n} dac_side",
                  f"xkick{n} vdd 0 kick_clock kickp{n} kickn{n} koutp{n} koutn{n} koutpb{n} koutnb{n} kvalid{n} 0 0 0 0 0 0 0 0 comparator"]
        for output, cell in (("koutp", "inv_2"), ("koutn", "inv_2"), ("koutpb", "inv_2"), ("koutnb", "inv_2"), ("kvalid", "inv_1")):
            lines.append(f"xkload_{output}{n} kload_{output}{n} {output}{n} vdd 0 sg13g2_{cell}")
        lines += [f".meas tran kick_before{n} find par('v(kickp{n})-v(kickn{n})') at=4.9n",
                  f".meas tran kick_after{n} find par('v(kickp{n})-v(kickn{n})') at=8n",
                  f".meas tran kick_outp{n} find v(koutp{n}) at=8n"]
    lines += [".tran 20p 9n", ".end"]
    return "\n".join(lines) + "\n"


def block_run(corner, label=""):
    """Figures of the block deck and the kickback deck, which run side by side."""
    names = (["unit_charge", "side_charge", "switch_charge", "zero_charge"] + [f"held{n}" for n in range(len(SWITCH_LEVELS))]
             + [f"delay{units}" for units in DELAY_UNITS] + [f"dip{n}" for n in range(len(DIP_TIMES_NS))])
    kicks = [f"kick_{part}{n}" for part in ("before", "after", "outp") for n in range(2)]
    decks = [(blocks_deck(corner), "blocks", names), (kick_deck(corner), "kick", kicks)]
    found = processes.parallel(
        lambda job: measure.read_figures(bisection.ngspice(job[0], corner.folder / f"{job[1]}.sp", f"{label}{job[1]}"), job[2]),
        decks)
    return {**found[0], **found[1]}


def core_parameters(corner, thresholds, decision_ns, regeneration_ns, noise, blocks, seed):
    # The ramp charges the unit and the DAC side through a series source, whose current is positive
    # into the plate, while the switches' charge comes back through their driving source, negative.
    unit_f = 2 * blocks["unit_charge"] / 0.1
    side_f = blocks["side_charge"] / 0.1
    reset_f = noise["input_cgg_reset_ff"] * 1e-15
    fired_f = noise["input_cgg_ff"] * 1e-15 - reset_f
    parasitic_f = model.COMPARATORS * reset_f - blocks["switch_charge"] / 0.1 - blocks["zero_charge"] / 0.1 + WIRE_F
    total_f = (2 ** (model.BITS - 1) - 1) * unit_f + parasitic_f

    # held error of each side, combined into the differential error at each differential level
    error = {level: blocks[f"held{n}"] - (corner.vcm + level) for n, level in enumerate(SWITCH_LEVELS)}
    table = sorted((2 * level, error[level] - error[-level]) for level in SWITCH_LEVELS)

    # kickback of a decision of 1 and of 0, moved onto the core's plates by their capacitance
    kicks = {}
    for n in range(2):
        decided_one = blocks[f"kick_outp{n}"] > corner.vdd / 2
        kicks[decided_one] = (blocks[f"kick_after{n}"] - blocks[f"kick_before{n}"]) * side_f / total_f
    if len(kicks) != 2:
        raise SimulationError("both kickback comparators decided alike")
    if min(unit_f, side_f, parasitic_f, fired_f) <= 0:
        raise SimulationError(f"a capacitance read from the block run is not positive: unit {unit_f:.3g} F, "
                              f"DAC side {side_f:.3g} F, parasitic {parasitic_f:.3g} F, fired {fired_f:.3g} F")

    # VREF dip left when the next comparator fires, a delay cell after the step, per coulomb drawn
    dips = [corner.vref - blocks[f"dip{n}"] for n in range(len(DIP_TIMES_NS))]
    delays = [0.0] + [blocks[f"delay{units}"] * 1e9 for units in reversed(DELAY_UNITS)]
    dip_v = float(np.interp(delays[model.BITS - 1], DIP_TIMES_NS, dips))

    # Average VREF current: every half-unit that switched to VREF in a conversion is recharged once
    drop_v = VREF_SOURCE_OHM * SAMPLE_RATE_HZ * (2 ** (model.BITS - 1) - 1) * unit_f * corner.vref
    return model.CoreParameters(
        thresholds=thresholds, noise_v=noise["input_noise_mv"] * 1e-3, decision_1mv_ns=decision_ns,
        regeneration_ns=regeneration_ns, first_fire_ns=FIRST_FIRE_NS, delay_ns=delays, unit_f=unit_f,
        parasitic_f=parasitic_f, fired_f=fired_f, vref_v=corner.vref, vref_drop_v=drop_v,
        vref_dip_v_per_c=dip_v / DIP_CHARGE_C, kick_one_v=kicks[True], kick_zero_v=kicks[False],
        switch_table=table, seed=seed)


def run(corner, seed, label=""):
    """Every block run at this corner, and the core parameters with the comparators' regeneration fit.

    The threshold searches, the .noise run and the block and kickback decks run at once, as
    DIVSAR_PROCESSES allows. Each kind's CPU goes to processes.cpu under label and its name.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        noise = pool.submit(noise_run, corner, label)
        blocks = pool.submit(block_run, corner, label)
        thresholds, decision_ns, regeneration_ns, runs = comparator_runs(corner, label)
        noise, blocks = noise.result(), blocks.result()
    return core_parameters(corner, thresholds, decision_ns, regeneration_ns, noise, blocks, seed), runs


def at_temperature(corner, celsius):
    """The corner at another temperature, same process, supply and seed, in a folder of its own."""
    text = corner.header.read_text()
    if len(re.findall(r"(?m)^\.temp\s", text)) != 1:
        raise SimulationError(f"{corner.header} sets no single temperature")
    folder = corner.folder / f"temp_{celsius:+d}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(re.sub(r"(?m)^\.temp\s.*$", f".temp {celsius}", text))
    return dataclasses.replace(corner, header=header, folder=folder)
