"""divsar flow: divsar_cal through the stock OpenROAD flow at 40 MHz, then its routed netlist's slack and power."""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "divsar_cal"
CORE = "tests/cases/logic_core_standin.sv"
PARAMETERS = "tests/cases/logic_core_standin.txt"

# activity window: after the zeroing burst (516 conversions), while the counters still step
SETTLE = 1000
WINDOW = 4000


def run(command, log, **options):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        raise SystemExit(f"{command[0]} failed (see {log})")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("FLOW_HOME is not set")
    platform_dir = pathlib.Path(flow_home) / "platforms" / PLATFORM
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"

    # stock flow, one thread
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={WORK}",
         "NUM_CORES=1", "finish"], WORK / "flow.log")

    route = json.loads((logs / "5_2_route.json").read_text())
    violations = route.get("detailedroute__route__drc_errors")
    if violations is None:
        raise SystemExit("the routing log gives no violation count")

    # gate-level run of the routed netlist in normal operation
    simulation = WORK / "power"
    simulation.mkdir()
    vcd = simulation / "normal.vcd"
    run(["iverilog", "-g2012", "-o", str(simulation / "flow_tb.vvp"), str(platform_dir / "verilog" / "sg13g2_stdcell.v"),
         str(results / "6_final.v"), str(ROOT / CORE), str(ROOT / "benches" / "flow_tb.sv")], simulation / "iverilog.log")
    run(["vvp", "-n", str(simulation / "flow_tb.vvp"), f"+vcd={vcd}", f"+core_params={ROOT / PARAMETERS}",
         f"+settle={SETTLE}", f"+window={WINDOW}"], simulation / "vvp.log", cwd=simulation)

    environment = dict(os.environ, RESULTS=str(results), PLATFORM_DIR=str(platform_dir), VCD=str(vcd))
    report = simulation / "report.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "report.tcl")], report,
        env=environment)
    text = report.read_text()

    slacks = {(corner, kind): float(value)
              for corner, kind, value in re.findall(r"^corner (\w+) (setup|hold) (\S+)$", text, re.M)}
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if len(slacks) != 4 or total is None:
        raise SystemExit(f"unparsed slack or power in {report}")
    for (corner, kind), value in sorted(slacks.items()):
        print(f"{kind} slack at {corner}: {value:.3f} ns")
    print(f"activity: gate-level Icarus run of 6_final.v, conversions {SETTLE} to {SETTLE + WINDOW} after reset, "
          "typical Liberty with the routed parasitics")
    print(f"route_violations = {int(violations)}")
    print(f"setup_slack_ns = {min(slacks['slow', 'setup'], slacks['fast', 'setup']):.3f}")
    print(f"hold_slack_ns = {min(slacks['slow', 'hold'], slacks['fast', 'hold']):.3f}")
    print(f"power_uw = {float(total.group(4)) * 1e6:.2f}")


if __name__ == "__main__":
    sys.exit(main())
