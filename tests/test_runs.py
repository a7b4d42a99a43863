"""Run table tests"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import runs  # noqa: E402


def test_figures_read_bench_and_post_lines(tmp_path):
    (tmp_path / "run.log").write_text("i10                 =  1.000016e-05 from=  1.9e-04 to=  2.0e-04\n"
                                      "i10_ua = 10.0002\nnot a figure\n")
    (tmp_path / "post.log").write_text("  2.000 V: I10 9.9 uA\nvdd_min_v = 2.000\n")
    assert runs.figures(tmp_path) == {"i10_ua": 10.0002, "vdd_min_v": 2.0}


def test_missing_logs_give_no_figures(tmp_path):
    assert runs.figures(tmp_path) == {}


def test_judgement_against_bounds():
    assert runs.judged(10.0, (9.78, 10.13)) == ""
    assert runs.judged(10.2, (9.78, 10.13)) == "miss"
    assert runs.judged(54.9, (55, None)) == "miss"
    assert runs.judged(None, (55, None)) == "no figure"
    assert runs.judged(math.nan, (None, 0.2)) == "no figure"


def test_limits_come_from_the_rows():
    bounds = runs.limits()
    assert bounds["dc.i10_ua"] == (9.78, 10.13)
    assert bounds["loop.pm_deg"] == (55, None)
    assert bounds["compliance.i1_held_ua"] == bounds["dc.i1_ua"]


def test_limits_of_the_trim_variant():
    bounds = runs.limits(runs.TRIM_LIMITS)
    assert bounds["trim.trim_step_pct"] == (None, 0.3)
    assert bounds["trimsettle.codestep_pct"] == (2.5, 4.5)
    assert "compliance.i1_held_ua" not in bounds
    # the sampled sigma row shares its figure with trim_i10, whose window holds
    assert bounds["trim.i10_trimmed_ua"] == (9.78, 10.13)


def test_sample_folders_are_found(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    for name in ("typical", "typical_sample_1", "typical_sample_2", "fast_hot_sample_1"):
        folder = tmp_path / "out" / "spec" / "dc" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("i10_ua = 10\n")
    assert [path.name for path in runs.run_folders("out", "dc", "typical", samples=True)] == \
        ["typical_sample_1", "typical_sample_2"]
    assert [path.name for path in runs.run_folders("out", "dc", "typical")] == ["typical"]
    assert runs.run_folders("out", "dc", "slow_cold") == []


def test_command_bench_folders_are_found(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    for name in ("sf_cold", "typical_sample_1"):
        folder = tmp_path / "out" / "spec" / "trim" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("trim_code = 60\n")
    (tmp_path / "out" / "spec" / "trim" / "fs_cold").mkdir()
    assert [path.name for path in runs.run_folders("out", "trim", "sf_cold")] == ["sf_cold"]
    assert [path.name for path in runs.run_folders("out", "trim", "typical", samples=True)] == ["typical_sample_1"]
    assert runs.run_folders("out", "trim", "fs_cold") == []
    assert runs.figures(tmp_path / "out" / "spec" / "trim" / "sf_cold") == {"trim_code": 60.0}


# exit code and status lines of signoff sim

GOOD = "dc typical: i10_ua=10.0012, i1_ua=1.0001\n"
BROKEN = "dc slow_cold: ngspice: Error: timestep too small; see build/runs/x/spec/dc/slow_cold/run.log\n"


def test_failed_run_is_no_figure(tmp_path):
    failed = runs.failed_runs(GOOD + BROKEN, 1)
    assert failed == {("dc", "slow_cold")}
    for name in ("typical", "slow_cold"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text("i10_ua = 10.0012\n")
    assert runs.run_figures(tmp_path / "typical", "dc", failed) == {"i10_ua": 10.0012}
    assert runs.run_figures(tmp_path / "slow_cold", "dc", failed) is None


def test_missed_row_keeps_the_figures():
    output = GOOD + "row i10_typical, missed on the schematic: 10.2 above 10.13\n"
    assert runs.failed_runs(output, 1) == set()


def test_unexplained_exit_voids_every_run(tmp_path):
    failed = runs.failed_runs(GOOD, 2)
    assert failed == {runs.EVERY_RUN}
    (tmp_path / "run.log").write_text("i10_ua = 10.0012\n")
    assert runs.run_figures(tmp_path, "dc", failed) is None


def test_clean_exit_fails_nothing():
    assert runs.failed_runs(GOOD, 0) == set()


def test_run_with_settings_names_its_folder():
    output = "dc typical rext=1.0: ngspice: Error: no convergence; see run.log\n"
    assert runs.failed_runs(output, 1) == {("dc", "typical_rext_1.0")}
    assert runs.run_name("fast_hot", " rext=1e+12") == "fast_hot_rext_1e+12"


def test_failures_survive_the_record():
    failed = {("dc", "typical"), ("loop", "fast_hot")}
    assert runs.read_failures(runs.write_failures(failed)) == failed
    assert runs.read_failures(runs.write_failures({runs.EVERY_RUN})) == {runs.EVERY_RUN}


def test_a_later_row_fills_the_open_side():
    bounds = runs.limits()
    assert bounds["startup.i10_final_ua"] == (9.78, 10.13)
    assert bounds["shorted.i10_short_ratio"] == (None, 2.5)
    assert bounds["shorted.settle_partial_us"] == (None, 50)
    assert bounds["shorted.above_us"] == (None, 10)


# pin sweep on the shorted bench

def test_sweep_cases_fill_both_slots():
    cases = [("ohm", 10e3), ("rth", 0.5), ("ohm", 120e3)]
    runs_of_sweep = runs.sweep_runs(cases)
    assert runs_of_sweep == [[("half", ("ohm", 10e3)), ("near", ("rth", 0.5))], [("half", ("ohm", 120e3))]]
    assert runs.sweep_settings(runs_of_sweep[0]) == ["half_ohm=10000", "near=0.5", "window=0.0004"]
    assert runs.sweep_folder("slow_cold", runs.sweep_settings(runs_of_sweep[1])) == \
        "slow_cold_half_ohm_120000.0_window_0.0004"
    assert len(runs.sweep_runs()) == 8
    assert sum(len(run) for run in runs.sweep_runs()) == len(runs.PIN_SWEEP) == 15


def write_sweep_run(root, out, folder, text):
    path = root / out / "spec" / "shorted" / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def test_sweep_table_of_known_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    sweep = runs.sweep_runs([("rth", 0.5), ("ohm", 60e3), ("ohm", 20e3)])
    first = runs.sweep_folder("typical", runs.sweep_settings(sweep[0]))
    second = runs.sweep_folder("typical", runs.sweep_settings(sweep[1]))
    write_sweep_run(tmp_path, "a", first,
                    "rth_kohm = 75.79\ni10_late_ratio = 1.5833\nsettle_late_us = 9.1\nabove_late_us = 4.7\n"
                    "pin_half_kohm = 37.895\ni10_half_ratio = 1.5833\nsettle_half_us = 18.0\nabove_half_us = 11.3\n"
                    "pin_near_kohm = 60\ni10_near_ratio = 1.999\nsettle_near_us = 400\nabove_near_us = 0\n")
    write_sweep_run(tmp_path, "b", second, "rth_kohm = 75.79\npin_half_kohm = 20\n")
    entries = runs.sweep_results(["a", "b"], "typical", sweep, [set(), {("shorted", second)}])
    assert [entry[0] for entry in entries] == ["1 Ohm", "0.5 R_th", "60 kOhm", "20 kOhm"]
    lines = runs.sweep_table(entries)
    assert lines[2] == "| 1 Ohm | 0.001 | 0.000 | 1.583 | 9.1 | 4.7 |"
    assert lines[3] == "| 0.5 R_th | 37.90 | 0.500 | 1.583 | 18.0 | 11.3 |"
    assert lines[4] == "| 60 kOhm | 60.00 | 0.792 | 1.999 | not settled in 400 | 0.0 |"
    # a run that signoff sim reported as failed gives no figure, whatever its log holds
    assert lines[5] == "| 20 kOhm | no figure | no figure | no figure | no figure | no figure |"
    assert runs.sweep_misses("typical", entries, 50, 10) == [
        "0.5 R_th at typical: 11.3 us above 2.5x", "60 kOhm at typical: settling 400.0 us",
        "20 kOhm at typical: no figure"]
