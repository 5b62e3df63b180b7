"""divsar_cal through the stock OpenROAD flow, its gate-level activity around the core model, and its report."""

import dataclasses
import fcntl
import json
import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
PLATFORM = "ihp-sg13g2"
DESIGN = "divsar_cal"
CORE = ROOT / "model" / "divsar_core_model.sv"
PARAMETERS = ROOT / "tests" / "cases" / "logic_core.par"
TESTBENCH = ROOT / "benches" / "flow_tb.sv"

# The window opens once every trim has stayed within a code of its final value in the logic bench's
# normal run (from about conversion 20,000 with tests/cases/logic_core.par), so it holds the stepping
# of normal operation and none of the zeroing burst's.
SETTLE = 20000
WINDOW = 4000


class FlowError(RuntimeError):
    pass


@dataclasses.dataclass
class Result:
    violations: int
    slacks: dict
    power_uw: float

    def setup_slack_ns(self):
        return min(self.slacks["slow", "setup"], self.slacks["fast", "setup"])

    def hold_slack_ns(self):
        return min(self.slacks["slow", "hold"], self.slacks["fast", "hold"])

    def to_json(self):
        slacks = [[corner, kind, value] for (corner, kind), value in sorted(self.slacks.items())]
        return json.dumps({"violations": self.violations, "slacks": slacks, "power_uw": self.power_uw})

    @classmethod
    def from_json(cls, text):
        saved = json.loads(text)
        slacks = {(corner, kind): value for corner, kind, value in saved["slacks"]}
        return cls(saved["violations"], slacks, saved["power_uw"])

    def activity(self):
        return (f"gate-level Icarus run of the routed netlist around the core model ({PARAMETERS.name}), "
                f"near-Nyquist sine, conversions {SETTLE} to {SETTLE + WINDOW} after reset, "
                "typical Liberty with the routed parasitics, clock tree included")


def run(command, log, **options):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed (see {log})")


def route_violations(text):
    violations = json.loads(text).get("detailedroute__route__drc_errors")
    if violations is None:
        raise FlowError("the routing log gives no violation count")
    return int(violations)


def parse_report(text):
    """Worst setup and hold slack at the slow and fast corners in ns, and the total power in uW."""
    slacks = {(corner, kind): float(value)
              for corner, kind, value in re.findall(r"^corner (\w+) (setup|hold) (\S+)$", text, re.M)}
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if sorted(slacks) != [("fast", "hold"), ("fast", "setup"), ("slow", "hold"), ("slow", "setup")] or total is None:
        raise FlowError("unparsed slack or power in the report")
    return slacks, float(total.group(4)) * 1e6


def flow(work):
    """Routed netlist in work, with its power at the activity of normal operation."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    platform_dir = pathlib.Path(flow_home) / "platforms" / PLATFORM
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # stock flow, one thread
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
         "NUM_CORES=1", "finish"], work / "flow.log")
    violations = route_violations((logs / "5_2_route.json").read_text())

    # gate-level run in normal operation
    simulation = work / "power"
    simulation.mkdir()
    vcd = simulation / "normal.vcd"
    run(["iverilog", "-g2012", "-o", str(simulation / "flow_tb.vvp"), str(platform_dir / "verilog" / "sg13g2_stdcell.v"),
         str(results / "6_final.v"), str(CORE), str(TESTBENCH)], simulation / "iverilog.log")
    run(["vvp", "-n", str(simulation / "flow_tb.vvp"), f"+vcd={vcd}", f"+divsar_core_parameters={PARAMETERS}",
         f"+settle={SETTLE}", f"+window={WINDOW}"], simulation / "vvp.log", cwd=simulation)

    # slack and power
    environment = dict(os.environ, RESULTS=str(results), PLATFORM_DIR=str(platform_dir), VCD=str(vcd))
    report = simulation / "report.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "report.tcl")], report,
        env=environment)
    try:
        slacks, power_uw = parse_report(report.read_text())
    except FlowError as error:
        raise FlowError(f"{error} ({report})") from None
    return Result(violations, slacks, power_uw)


def run_folder(signoff_dir):
    """The folder of the signoff run that a bench's SIGNOFF_DIR lies in: the parent of its spec folder."""
    folder = pathlib.Path(signoff_dir).resolve()
    for parent in folder.parents:
        if parent.name == "spec":
            return parent.parent
    raise FlowError(f"no spec folder above {folder}")


def shared(signoff_dir):
    """The routed logic of this signoff run.

    The flow and sine benches both need it and may run at once, so the first to ask routes it under a
    lock and the other reads its result, or its error, when the lock is released.
    """
    folder = run_folder(signoff_dir)
    saved = folder / "logic_flow.json"
    with open(folder / "logic_flow.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if saved.exists():
            text = saved.read_text()
            if text.startswith("error: "):
                raise FlowError(text[len("error: "):])
            return Result.from_json(text)
        try:
            result = flow(folder / "logic_flow")
        except FlowError as error:
            saved.write_text(f"error: {error}")
            raise
        saved.write_text(result.to_json())
        return result
