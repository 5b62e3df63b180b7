"""Parallel MOS devices of an extracted netlist merged into one instance each, with m."""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREAS = ("ad", "pd", "as", "ps")

# diffusion defaults of the kit's MOS subcircuits (ng, z1, z2, wmin)
KIT_DEFAULTS = {"ng": 1.0, "z1": 0.34e-6, "z2": 0.38e-6, "wmin": 0.15e-6}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def effective_areas(parameters):
    """Junction areas and perimeters that the kit's MOS subcircuit gives one instance.

    The subcircuit ignores every given value when `as` is zero and computes all four from w and ng,
    and Magic writes zero for a device whose diffusion it counted on a neighbour, so those devices
    carry the defaults in simulation and must keep them when merged.
    """
    get = lambda name: number(parameters[name]) if name in parameters else KIT_DEFAULTS.get(name, 0.0)
    if get("as") > 1e-50:
        return {name: get(name) for name in AREAS}
    w, ng, z1, z2, wmin = get("w"), get("ng"), get("z1"), get("z2"), get("wmin")
    finger = max(w / ng, wmin)
    if round(ng) % 2:
        area = finger * (z1 + (ng - 1) / 2 * z2)
        perimeter = 2 * (finger * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    return {"as": finger * (2 * z1 + max(0.0, (ng - 2) / 2) * z2),
            "ad": finger * z2 / 2 * ng,
            "ps": 2 * (finger * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2),
            "pd": (finger + z2) * ng}


def _plain(text):
    try:
        number(text)
    except ValueError:
        return False
    return True


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _device(line):
    tokens = line.split()
    if not tokens or tokens[0][0] not in "xX":
        return None
    words = [token for token in tokens[1:] if "=" not in token]
    if len(words) != 5 or words[4].lower() not in MOS_MODELS:
        return None
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            name, _, value = token.partition("=")
            parameters[name.lower()] = value
    if "w" not in parameters or "l" not in parameters:
        raise ValueError(f"MOS device without w or l: {line}")
    return tokens[0], words[:4], words[4], parameters


def _format(value):
    return f"{value:.9g}"


def merge(text):
    """The netlist with every group of parallel, equal MOS devices written as one device with m.

    Devices are parallel when gate and bulk agree and drain and source agree in either order. A device
    with an expression among its parameters (a schematic's) is left as it is. The
    merged device keeps the first one's name and orientation, and its areas are the group's total
    divided by m, because the kit's subcircuit multiplies every instance parameter by m.
    """
    out = []
    groups = {}
    order = []

    def flush():
        for key in order:
            name, nodes, model, parameters, totals, count = groups[key]
            rest = {k: v for k, v in parameters.items() if k not in AREAS and k != "m"}
            fields = [name, *nodes, model]
            fields += [f"{area}={_format(totals[area] / count)}" for area in AREAS]
            fields += [f"{k}={v}" for k, v in rest.items()]
            if count != 1:
                fields.append(f"m={_format(count)}")
            out.append(" ".join(fields))
        groups.clear()
        order.clear()

    for line in _logical_lines(text):
        lowered = line.strip().lower()
        if lowered.startswith((".subckt", ".ends", ".end")):
            flush()
            out.append(line)
            continue
        device = _device(line)
        if device is None:
            out.append(line)
            continue
        name, nodes, model, parameters = device
        if not all(_plain(value) for value in parameters.values()):
            out.append(line)
            continue
        drain, gate, source, bulk = nodes
        multiplier = number(parameters.get("m", "1"))
        areas = effective_areas(parameters)
        rest = tuple(sorted((k, v) for k, v in parameters.items() if k not in AREAS and k != "m"))
        key = (gate, bulk, frozenset((drain, source)), model.lower(), rest)
        if key not in groups:
            groups[key] = [name, nodes, model, parameters, dict.fromkeys(AREAS, 0.0), 0.0]
            order.append(key)
        group = groups[key]
        if group[1][0] != drain:
            areas = {"ad": areas["as"], "pd": areas["ps"], "as": areas["ad"], "ps": areas["pd"]}
        for area in AREAS:
            group[4][area] += areas[area] * multiplier
        group[5] += multiplier
    flush()
    return "\n".join(out) + "\n"


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: merge.py EXTRACTED.spice MERGED.spice")
    source, target = arguments
    text = open(source).read()
    merged = merge(text)
    before = sum(1 for line in _logical_lines(text) if _device(line))
    after = sum(1 for line in _logical_lines(merged) if _device(line))
    if not before:
        raise SystemExit(f"{source}: no MOS device found")
    open(target, "w").write(merged)
    print(f"{source}: {before} MOS devices merged into {after}")


if __name__ == "__main__":
    main(sys.argv[1:])
