import concurrent.futures
import pathlib

import pytest

from divsar import flow

REPORT = pathlib.Path(__file__).resolve().parent / "cases" / "flow_report.txt"


def test_report_gives_slacks_and_total_power():
    slacks, power_uw = flow.parse_report(REPORT.read_text())
    assert sorted(slacks) == [("fast", "hold"), ("fast", "setup"), ("slow", "hold"), ("slow", "setup")]
    assert all(isinstance(value, float) for value in slacks.values())
    assert power_uw > 0


def test_report_without_power_is_an_error():
    text = "\n".join(line for line in REPORT.read_text().splitlines() if not line.startswith("Total"))
    with pytest.raises(flow.FlowError):
        flow.parse_report(text)


def test_report_missing_a_corner_is_an_error():
    text = "\n".join(line for line in REPORT.read_text().splitlines() if not line.startswith("corner fast hold"))
    with pytest.raises(flow.FlowError):
        flow.parse_report(text)


def test_route_violations():
    assert flow.route_violations('{"detailedroute__route__drc_errors": 0}') == 0
    with pytest.raises(flow.FlowError):
        flow.route_violations('{"detailedroute__route__wirelength": 1200}')


def test_result_takes_the_worse_corner():
    slacks = {("slow", "setup"): 1.2, ("fast", "setup"): 0.9, ("slow", "hold"): 0.3, ("fast", "hold"): 0.1}
    result = flow.Result(0, slacks, 180.0)
    assert result.setup_slack_ns() == 0.9
    assert result.hold_slack_ns() == 0.1


def test_result_survives_json():
    slacks = {("slow", "setup"): 1.2, ("fast", "setup"): 0.9, ("slow", "hold"): 0.3, ("fast", "hold"): 0.1}
    result = flow.Result(2, slacks, 180.5)
    assert flow.Result.from_json(result.to_json()) == result


def test_run_folder_is_above_spec(tmp_path):
    assert flow.run_folder(tmp_path / "spec" / "sine" / "typ") == tmp_path.resolve()
    with pytest.raises(flow.FlowError):
        flow.run_folder(tmp_path / "sine" / "typ")


def test_benches_of_one_run_route_once(tmp_path, monkeypatch):
    calls = []

    def fake_flow(work):
        calls.append(work)
        return flow.Result(0, {("slow", "setup"): 1.0, ("fast", "setup"): 1.0, ("slow", "hold"): 0.1,
                               ("fast", "hold"): 0.1}, 150.0)

    monkeypatch.setattr(flow, "flow", fake_flow)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(flow.shared, [tmp_path / "spec" / "sine" / "typ", tmp_path / "spec" / "flow"]))
    assert len(calls) == 1
    assert results[0] == results[1]


def test_a_failed_route_fails_every_bench(tmp_path, monkeypatch):
    def failing_flow(work):
        raise flow.FlowError("make failed")

    monkeypatch.setattr(flow, "flow", failing_flow)
    for bench in ("sine", "flow"):
        with pytest.raises(flow.FlowError, match="make failed"):
            flow.shared(tmp_path / "spec" / bench / "typ")
