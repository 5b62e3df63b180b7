import pytest

from divsar import runtime


def write(folder, bench, run, name, *seconds):
    path = folder / bench / run / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"noise\nTotal elapsed time (seconds) = {value} \n" for value in seconds))


def test_runs_add_up_per_bench_and_corner(tmp_path):
    write(tmp_path, "levels", "typ", "run0.log", 100.5)
    write(tmp_path, "levels", "typ", "run1.log", 30.0, 20.0)
    write(tmp_path, "offsets", "typ_sample_70001", "search_1.log", 5.0)
    write(tmp_path, "offsets", "typ_sample_70002", "search_1.log", 7.0)
    write(tmp_path, "levels", "slow_cold", "run2/run.trap.log", 40.0)
    write(tmp_path, "levels", "slow_cold", "run2/run.log", 80.0)
    totals = runtime.collect(tmp_path)
    assert totals[("levels", "typ")] == (150.5, 100.5, 3)
    assert totals[("levels", "slow_cold")] == (120.0, 80.0, 2)
    assert totals[("offsets", "typ")] == (12.0, 7.0, 2)
    assert "| all | | 7 | 4.7 | |" in runtime.table(totals)


def test_missing_folder_or_logs_fail(tmp_path):
    with pytest.raises(SystemExit):
        runtime.collect(tmp_path / "absent")
    (tmp_path / "levels" / "typ").mkdir(parents=True)
    (tmp_path / "levels" / "typ" / "run.log").write_text("Total elapsed time (seconds) = \n")
    with pytest.raises(SystemExit):
        runtime.collect(tmp_path)
