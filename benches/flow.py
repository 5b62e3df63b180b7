"""divsar flow: divsar_cal through the stock OpenROAD flow at 40 MHz, then its routed netlist's slack and power."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from divsar import flow  # noqa: E402


def main():
    try:
        result = flow.shared(os.environ["SIGNOFF_DIR"])
    except flow.FlowError as error:
        raise SystemExit(f"flow: {error}") from None
    for (corner, kind), value in sorted(result.slacks.items()):
        print(f"{kind} slack at {corner}: {value:.3f} ns")
    print(f"activity: {result.activity()}")
    print(f"route_violations = {result.violations}")
    print(f"setup_slack_ns = {result.setup_slack_ns():.3f}")
    print(f"hold_slack_ns = {result.hold_slack_ns():.3f}")
    print(f"power_uw = {result.power_uw:.2f}")


if __name__ == "__main__":
    sys.exit(main())
