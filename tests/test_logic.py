"""Trim register logic bench tests"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic"
FAULTS = ["reg_load_every_shift", "reg_no_code_reset", "reg_release_three_stages"]


def run_bench(folder, **environment):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), str(folder)], cwd=ROOT,
                          capture_output=True, text=True, env=environment or None)


def printed_figures(text):
    names = [name for names in logic.FIGURES.values() for name in names]
    return logic.read_figures(text, names)


# the clean register

def test_clean_register(tmp_path):
    print("running the logic bench on the clean register")
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = printed_figures(done.stdout)
    assert figures["logic_failures"] == 0
    assert figures["logic_checks"] >= 1000
    assert figures["directed_failures"] == 0
    assert figures["directed_checks"] > 0
    assert figures["reset_x_cycles"] == 0
    assert figures["reset_code"] == 64


def test_missing_simulator_fails(tmp_path):
    done = run_bench(tmp_path, PATH=str(tmp_path))
    assert done.returncode != 0
    assert "iverilog is not on PATH" in done.stdout
    assert " = " not in done.stdout


# planted faults

@pytest.mark.parametrize("name", FAULTS)
def test_fault_applies(name):
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--dry-run", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.split() == ["checking", "file", "rtl/amris_trim_reg.sv"]


# log reading

def test_good_logs():
    figures = logic.read_figures((CASES / "register_good.log").read_text(), logic.FIGURES["register"])
    assert figures == {"logic_checks": 8154, "logic_failures": 0, "directed_checks": 88, "directed_failures": 0}
    figures = logic.read_figures((CASES / "reset_good.log").read_text(), logic.FIGURES["reset"])
    assert figures == {"reset_x_cycles": 0, "reset_code": 64}


def test_missing_figure_fails():
    text = (CASES / "register_missing.log").read_text()
    with pytest.raises(logic.LogicError, match="logic_failures printed 0 times"):
        logic.read_figures(text, logic.FIGURES["register"])


def test_repeated_figure_fails():
    text = (CASES / "register_good.log").read_text() + "logic_failures = 0\n"
    with pytest.raises(logic.LogicError, match="printed 2 times"):
        logic.read_figures(text, logic.FIGURES["register"])


def test_unknown_value_fails():
    text = (CASES / "reset_good.log").read_text().replace("reset_code = 64", "reset_code = x")
    with pytest.raises(logic.LogicError, match="not a whole number"):
        logic.read_figures(text, logic.FIGURES["reset"])


@pytest.mark.parametrize("register_log, status", [("register_good.log", 0), ("register_missing.log", 1)])
def test_runner_exit_status(monkeypatch, tmp_path, capsys, register_log, status):
    logs = {"register": register_log, "reset": "reset_good.log"}
    monkeypatch.setattr(logic, "simulate", lambda name, folder: (CASES / logs[name]).read_text())
    assert logic.main(["logic.py", str(tmp_path)]) == status
    printed = capsys.readouterr().out
    assert ("logic_checks = 8154" in printed) == (status == 0)
