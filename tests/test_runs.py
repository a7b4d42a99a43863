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
