import importlib

import pytest

from divsar import processes


@pytest.fixture
def limited(monkeypatch):
    """The module as a bench sees it with DIVSAR_PROCESSES=1, and as before afterwards."""
    monkeypatch.setenv("DIVSAR_PROCESSES", "1")
    yield importlib.reload(processes)
    monkeypatch.delenv("DIVSAR_PROCESSES")
    importlib.reload(processes)


def test_a_run_logs_its_output_then_its_errors_and_counts_its_cpu(tmp_path):
    before = processes.runs["test"]
    code, text = processes.run(["sh", "-c", "echo out; echo err >&2; exit 3"], tmp_path / "run.log", "test")
    assert code == 3
    assert text == "out\nerr\n" == (tmp_path / "run.log").read_text()
    assert processes.runs["test"] == before + 1
    assert processes.cpu["test"] >= 0


def test_busy_processes_are_charged_to_their_kind(tmp_path):
    processes.run(["sh", "-c", "i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done"], tmp_path / "busy.log", "busy")
    assert processes.cpu["busy"] > 0.05
    assert processes.spent("bus") == processes.cpu["busy"]


def test_parallel_keeps_the_order_and_raises_the_first_error():
    assert processes.parallel(lambda item: item * 2, [3, 1, 2]) == [6, 2, 4]
    with pytest.raises(ZeroDivisionError):
        processes.parallel(lambda item: 1 / item, [1, 0, 2])


def test_no_more_processes_than_allowed_run_at_once(tmp_path, limited):
    def job(number):
        return limited.run(["sh", "-c", "date +%s.%N; sleep 0.2; date +%s.%N"], tmp_path / f"{number}.log", "slot")[1]

    spans = sorted(tuple(map(float, text.split())) for text in limited.parallel(job, range(3)))
    assert all(earlier[1] <= later[0] for earlier, later in zip(spans, spans[1:]))
