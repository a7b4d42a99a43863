"""Flow report tests"""
import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

loader = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "report.py")
report = importlib.util.module_from_spec(loader)
loader.loader.exec_module(report)

CLEAN = {
    "6_corners.rpt": "corners.rpt",
    "6_report.json": "metrics.json",
    "5_route_drc.rpt": "",
    "drt_antennas.log": "",
    "5_2_route.log": "route.log",
}


def run_folder(tmp_path, cases=None):
    """One folder with the flow's reports and logs, drawn from the cases; "" writes a file empty, None leaves it out."""
    folder = tmp_path / "run"
    folder.mkdir()
    for name, case in (CLEAN | (cases or {})).items():
        if case == "":
            (folder / name).write_text("")
        elif case is not None:
            shutil.copy(CASES / case, folder / name)
    return folder


def metrics(folder, **changes):
    """Change some values of the drawn metrics in a run folder."""
    path = folder / "6_report.json"
    path.write_text(json.dumps(json.loads(path.read_text()) | changes))
    return path


# a clean run

def test_clean_run_prints_every_figure(tmp_path, capsys):
    folder = run_folder(tmp_path)
    assert report.main(["report.py", str(folder), str(folder)]) == 0
    assert capsys.readouterr().out.split("\n") == [
        "flow_setup_slack_ns = 49.1276",
        "flow_hold_slack_ns = 0.1254",
        "flow_drc_violations = 0",
        "flow_antenna_violations = 0",
        "flow_cells = 54",
        "flow_area_um2 = 1212.02",
        "",
    ]


def test_script_exits_with_an_error_on_a_missing_report(tmp_path):
    folder = run_folder(tmp_path, {"drt_antennas.log": None})
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), str(folder), str(folder)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "drt_antennas.log is missing" in result.stderr


# slack at each corner

def test_setup_slack_can_be_negative(tmp_path):
    folder = run_folder(tmp_path, {"6_corners.rpt": "corners_setup_negative.rpt"})
    metrics(folder, finish__timing__setup__ws=-2.34561)
    setup, hold = report.slacks(folder / "6_corners.rpt", folder / "6_report.json")
    assert setup == pytest.approx(-2.3456)
    assert hold == pytest.approx(0.1254)


def test_hold_slack_can_be_negative(tmp_path):
    folder = run_folder(tmp_path, {"6_corners.rpt": "corners_hold_negative.rpt"})
    metrics(folder, finish__timing__hold__ws=-0.04123)
    setup, hold = report.slacks(folder / "6_corners.rpt", folder / "6_report.json")
    assert setup == pytest.approx(49.1276)
    assert hold == pytest.approx(-0.0412)


def test_hold_is_taken_at_the_fast_corner_even_when_the_slow_one_is_worse(tmp_path):
    folder = run_folder(tmp_path)
    text = (folder / "6_corners.rpt").read_text()
    (folder / "6_corners.rpt").write_text(text.replace("0.2992", "0.0500"))
    metrics(folder, finish__timing__hold__ws=0.05)
    assert report.slacks(folder / "6_corners.rpt", folder / "6_report.json")[1] == pytest.approx(0.1254)


def test_missing_hold_section_is_an_error(tmp_path, capsys):
    folder = run_folder(tmp_path, {"6_corners.rpt": "corners_no_fast_hold.rpt"})
    assert report.main(["report.py", str(folder), str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no hold section for corner fast" in captured.err


def test_slack_unlike_the_metrics_is_an_error(tmp_path):
    folder = run_folder(tmp_path)
    metrics(folder, finish__timing__setup__ws=48.0)
    with pytest.raises(report.ReportError, match="differs from the worst setup slack"):
        report.slacks(folder / "6_corners.rpt", folder / "6_report.json")


def test_unparsed_slack_line_is_an_error(tmp_path):
    folder = run_folder(tmp_path)
    text = (folder / "6_corners.rpt").read_text()
    (folder / "6_corners.rpt").write_text(text.replace("49.1276", "49.1276 (unconstrained)"))
    with pytest.raises(report.ReportError, match="unparsed line"):
        report.slacks(folder / "6_corners.rpt", folder / "6_report.json")


# routing violations

ROUTING = [
    pytest.param(report.drc_violations, "route_drc_three.rpt", 3, "lists 3 violations", id="drc"),
    pytest.param(report.antenna_violations, "antennas_two.log", 2, "lists 2 violating nets", id="antenna"),
]


@pytest.mark.parametrize("count, case, expected, unlike", ROUTING)
def test_routing_violations_are_counted(count, case, expected, unlike):
    assert count(CASES / case, CASES / "route_violations.log") == expected


@pytest.mark.parametrize("count, case, expected, unlike", ROUTING)
def test_report_unlike_the_route_log_is_an_error(count, case, expected, unlike):
    with pytest.raises(report.ReportError, match=unlike):
        count(CASES / case, CASES / "route.log")


@pytest.mark.parametrize("count, case, expected, unlike", ROUTING)
def test_unparsed_routing_line_is_an_error(count, case, expected, unlike, tmp_path):
    changed = tmp_path / case
    changed.write_text((CASES / case).read_text() + "Total violations: 3\n")
    with pytest.raises(report.ReportError, match="unparsed line 'Total violations: 3'"):
        count(changed, CASES / "route_violations.log")


def test_antenna_violations_count_nets_not_pins():
    assert (CASES / "antennas_two.log").read_text().count("(VIOLATED)") == 3
    assert report.antenna_violations(CASES / "antennas_two.log", CASES / "route_violations.log") == 2


def test_route_log_without_counts_is_an_error(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(report.ReportError, match="no count of routing violations"):
        report.drc_violations(CASES / "route_drc_three.rpt", log)


# cells and area

def test_missing_cell_count_is_an_error(tmp_path):
    folder = run_folder(tmp_path)
    metrics(folder, finish__design__instance__count__stdcell=None)
    with pytest.raises(report.ReportError, match="no number finish__design__instance__count__stdcell"):
        report.figures(folder, folder)


# the script and its planted fault

def test_flow_script_stops_without_the_stock_flow(tmp_path):
    environment = {**os.environ, "FLOW_HOME": str(tmp_path / "nowhere"), "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert "no OpenROAD-flow-scripts Makefile" in result.stderr
    assert not (tmp_path / "flow").exists()


def test_clock_fault_shortens_the_period(tmp_path):
    shutil.copytree(ROOT / "flow", tmp_path / "flow")
    patch = ROOT / "tests" / "faults" / "flow_clock_fast.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "set clk_period 0.5\n" in (tmp_path / "flow" / "constraint.sdc").read_text()
