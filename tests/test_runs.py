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
