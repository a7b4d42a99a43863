"""Trim bench tests"""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "trim"


STEP = 0.0021


def current(code, last_above=59):
    """I10 of a string whose resistance rises by one step per code, above the target up to last_above."""
    return trim.TARGET * (1 + STEP * (last_above + 0.4)) / (1 + STEP * code)


def trials_for(last_above):
    """Trials that a successive approximation takes on that string."""
    trials, code = [], 0
    for bit in range(trim.BITS - 1, -1, -1):
        trial = code + 2 ** bit
        i10 = current(trial, last_above)
        trials.append((trial, i10, i10 / 10))
        if i10 > trim.TARGET:
            code = trial
    return trials


# successive approximation

def test_search_reaches_the_last_code_above_the_target():
    for target_code in (0, 1, 37, 59, 64, 126, 127):
        trials = trials_for(target_code)
        assert trim.search_result(trials) == target_code


def test_search_rejects_a_trial_out_of_sequence():
    trials = trials_for(59)
    trials[3] = (trials[3][0] + 1, trials[3][1], trials[3][2])
    with pytest.raises(trim.TrimError, match="does not follow"):
        trim.search_result(trials)


def test_search_rejects_a_missing_trial():
    with pytest.raises(trim.TrimError, match="6 trials"):
        trim.search_result(trials_for(59)[:6])


def test_checked_codes_stay_inside_the_range():
    assert trim.checked_codes(59) == [58, 59, 60, 61]
    assert trim.checked_codes(0) == [0, 1, 2, 3]
    assert trim.checked_codes(126) == [124, 125, 126, 127]
    assert trim.checked_codes(127) == [124, 125, 126, 127]


# choice of the code and its steps

def test_nearest_code_in_both_orders():
    checks = [(58, 10.03e-6, 0), (59, 10.011e-6, 0), (60, 9.99e-6, 0), (61, 9.97e-6, 0)]
    assert trim.nearest_code(checks) == 60
    assert trim.nearest_code(list(reversed(checks))) == 60
    checks[1] = (59, 10.009e-6, 0)
    assert trim.nearest_code(checks) == 59
    assert trim.nearest_code(list(reversed(checks))) == 59


def test_steps_of_a_falling_current():
    checks = [(58, 10.0e-6, 0), (59, 9.98e-6, 0), (60, 9.96e-6, 0), (61, 9.93e-6, 0)]
    steps = trim.code_steps(checks)
    assert [codes for codes, _ in steps] == [(58, 59), (59, 60), (60, 61)]
    assert steps[0][1] == pytest.approx(0.2)
    step, falling = trim.step_figures(checks, 60)
    assert step == pytest.approx(0.03 / 9.96 * 100)
    assert falling == 0


def test_largest_step_beside_the_code_in_both_orders():
    low_first = [(58, 10.0e-6, 0), (59, 9.98e-6, 0), (60, 9.95e-6, 0), (61, 9.93e-6, 0)]
    assert trim.step_figures(low_first, 59)[0] == pytest.approx(0.03 / 9.98 * 100)
    high_first = [(58, 10.0e-6, 0), (59, 9.97e-6, 0), (60, 9.95e-6, 0), (61, 9.93e-6, 0)]
    assert trim.step_figures(high_first, 59)[0] == pytest.approx(0.3)


def test_a_rising_step_is_counted():
    # two select lines exchanged: codes 58 to 61 reach taps 58, 60, 59, 61
    checks = [(58, current(58), 0), (59, current(60), 0), (60, current(59), 0), (61, current(61), 0)]
    step, falling = trim.step_figures(checks, 59)
    assert falling == 1
    assert step > 0.3


def test_a_flat_step_is_counted():
    checks = [(58, 10.0e-6, 0), (59, 10.0e-6, 0), (60, 9.98e-6, 0), (61, 9.96e-6, 0)]
    assert trim.step_figures(checks, 60)[1] == 1


# held runs

def test_error_is_the_largest_distance_either_side():
    low = (27.0, 3.3, 60, 9.99e-6, 0, 1.2)
    high = (125.0, 3.3, 60, 10.01e-6, 0, 1.2)
    assert trim.trim_error_pct([low]) == pytest.approx(0.1)
    assert trim.trim_error_pct([high]) == pytest.approx(0.1)
    far = (-40.0, 3.3, 60, 9.95e-6, 0, 1.2)
    assert trim.trim_error_pct([low, far, high]) == pytest.approx(0.5)
    assert trim.trim_error_pct([high, low, far]) == pytest.approx(0.5)


def test_no_held_run_fails():
    with pytest.raises(trim.TrimError):
        trim.trim_error_pct([])


def test_temperatures_of_the_held_runs():
    assert trim.other_ends(27.0) == [27.0, -40.0, 125.0]
    assert trim.other_ends(-40.0) == [-40.0, 125.0]
    assert trim.other_ends(125.0) == [125.0, -40.0]


def test_a_sample_holds_the_code_at_its_own_temperature_only():
    assert trim.held_temperatures(-40.0, sample=True) == [-40.0]
    assert trim.held_temperatures(-40.0, sample=False) == [-40.0, 125.0]
    assert trim.held_temperatures(27.0, sample=False) == [27.0, -40.0, 125.0]


def test_regulation_check():
    trim.check_regulation(1.2005, 1.2, "here")
    with pytest.raises(trim.TrimError, match="not at vref"):
        trim.check_regulation(0.0, 1.2, "here")
    with pytest.raises(trim.TrimError, match="not at vref"):
        trim.check_regulation(1.25, 1.2, "here")


# whole logs

def test_log_of_a_typical_run():
    text = (CASES / "search_typical.log").read_text()
    figures = trim.search_figures(text, 1.2)
    assert figures["trim_code"] == 60
    assert figures["search_code"] == 59
    assert figures["trim_nonmonotonic"] == 0
    assert figures["trim_step_pct"] == pytest.approx((10.0107 - 9.98971) / 10.0107 * 100, rel=1e-4)
    held = trim.read_held(text)
    assert [row[0] for row in held] == [27.0, -40.0, 125.0]
    assert trim.trim_error_pct(held) == pytest.approx(0.5197, abs=1e-4)


def test_log_with_a_wrong_choice_fails():
    text = (CASES / "search_typical.log").read_text().replace("chosen 60", "chosen 59")
    with pytest.raises(trim.TrimError, match="chose"):
        trim.search_figures(text, 1.2)


def test_log_with_a_garbled_trial_fails():
    text = (CASES / "search_typical.log").read_text().replace("trial 48 i10 1.02479E-05", "trial 48 i10 nan(ind)")
    with pytest.raises(trim.TrimError):
        trim.search_figures(text, 1.2)


def test_log_with_a_missing_check_fails():
    lines = (CASES / "search_typical.log").read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith("check 61"))
    with pytest.raises(trim.TrimError, match="checked codes"):
        trim.search_figures(text, 1.2)


def test_empty_log_fails():
    with pytest.raises(trim.TrimError):
        trim.search_figures("", 1.2)


# runs stopped on the time step

class FakeNgspice:
    """Stands in for ngspice: answers each run with the next of the given logs."""

    def __init__(self, logs, returncode=0):
        self.logs = list(logs)
        self.returncode = returncode
        self.decks = []

    def __call__(self, command, cwd, **_):
        self.decks.append((Path(cwd) / command[-1]).read_text())
        log = self.logs.pop(0)
        returncode = self.returncode if "Timestep too small" in log else 0
        return type("Done", (), {"returncode": returncode, "stdout": log, "stderr": ""})()


STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 0.000100005, timestep = 1.25e-19: cause unrecorded.\n"


@pytest.fixture
def bench_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "* header")
    monkeypatch.setenv("SIGNOFF_NETLIST", "* netlist")
    return tmp_path


def test_a_stopped_run_is_run_again_at_a_shorter_step(monkeypatch, bench_environment, capsys):
    fake = FakeNgspice([STOPPED, "clean log\n"])
    monkeypatch.setattr(trim.subprocess, "run", fake)
    assert trim.simulate(bench_environment, "search", 3.3, 27.0, 1.2) == "clean log\n"
    assert len(fake.decks) == 2 and fake.decks[0] != fake.decks[1]
    assert (bench_environment / f"trim_{trim.MAX_STEPS[0] * 1e9:g}ns.log").read_text() == STOPPED
    assert "Timestep too small" not in capsys.readouterr().out


def test_a_run_that_stopped_in_its_last_analysis_is_run_again(monkeypatch, bench_environment):
    # the deck of a mismatch sample ends with its one held run, and ngspice exits with 1 when that stops
    fake = FakeNgspice([STOPPED, "clean log\n"], returncode=1)
    monkeypatch.setattr(trim.subprocess, "run", fake)
    assert trim.simulate(bench_environment, "search", 2.7, -40.0, 1.08, sample=True) == "clean log\n"
    assert len(fake.decks) == 2


def test_a_run_stopped_at_every_step_fails(monkeypatch, bench_environment):
    monkeypatch.setattr(trim.subprocess, "run", FakeNgspice([STOPPED] * len(trim.MAX_STEPS)))
    with pytest.raises(trim.TrimError, match="stopped on the time step"):
        trim.simulate(bench_environment, "settle", 3.3, 27.0, 1.2)


def test_another_ngspice_error_is_not_run_again(monkeypatch, bench_environment):
    monkeypatch.setattr(trim.subprocess, "run", FakeNgspice(["Error: no such command foo\n", "clean log\n"]))
    with pytest.raises(trim.TrimError, match="no such command"):
        trim.simulate(bench_environment, "search", 3.3, 27.0, 1.2)


def test_a_sample_deck_holds_the_code_once(monkeypatch, bench_environment):
    fake = FakeNgspice(["clean log\n", "clean log\n"])
    monkeypatch.setattr(trim.subprocess, "run", fake)
    trim.simulate(bench_environment, "search", 2.7, -40.0, 1.08, sample=True)
    trim.simulate(bench_environment, "search", 2.7, -40.0, 1.08)
    assert [deck.count("holding the code at") for deck in fake.decks] == [1, 2]


def run_bench(monkeypatch, folder, log, seed):
    """Bench output for a stand-in log at typical, as a nominal run or as a mismatch sample."""
    for name, value in {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "1.2",
                        "SIGNOFF_VDDD": "1.2", "SIGNOFF_PROCESS": "tt", "SIGNOFF_SEED": seed}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(trim.subprocess, "run", FakeNgspice([log]))
    return trim.main(["trim.py", "search"])


def typical_log_held_at_27_only():
    lines = (CASES / "search_typical.log").read_text().splitlines()
    return "\n".join(line for line in lines if not line.startswith(("held -40", "held 125"))) + "\n"


def test_a_sample_prints_its_trimmed_current_without_the_error(monkeypatch, bench_environment, capsys):
    assert run_bench(monkeypatch, bench_environment, typical_log_held_at_27_only(), "3") == 0
    out = capsys.readouterr().out
    assert "i10_trimmed_ua = 9.98971" in out
    assert "i10_trim_error_pct" not in out


def test_a_nominal_run_needs_every_held_temperature(monkeypatch, bench_environment, capsys):
    assert run_bench(monkeypatch, bench_environment, typical_log_held_at_27_only(), "") == 1
    assert "expected [27.0, -40.0, 125.0]" in capsys.readouterr().out


# settling

def step_response(start, end, final, tau, points=2000):
    time = [start + (end - start) * k / points for k in range(points + 1)]
    return time, [final * (1 - 0.5 * math.exp(-(t - start) / tau)) for t in time]


def test_settling_of_a_known_exponential():
    time, signal = step_response(0.0, 40e-6, 10e-6, 2e-6)
    # 50% away at the start, inside 1% after tau * ln(50)
    assert trim.settling_after(time, signal, 0.0, 40e-6) == pytest.approx(2e-6 * math.log(50), rel=0.01)


def test_dead_segment_counts_as_unsettled():
    time = [k * 1e-7 for k in range(401)]
    signal = [2e-12] * len(time)
    assert trim.settling_after(time, signal, 0.0, 40e-6) == pytest.approx(40e-6)


def settle_table(folder, after_cycle):
    """Power-up, code step of 3.4% and back, then the power cycle with after_cycle(t) from the return's end."""
    rows = ["time i(vm10)"]
    for k in range(int(trim.SETTLE_RUN / 1e-7) + 1):
        t = k * 1e-7
        if t < trim.RAMP:
            value = 0.0
        elif t < trim.STEP_AT[0]:
            value = 10e-6 * (1 - math.exp(-(t - trim.RAMP) / 1e-6))
        elif t < trim.STEP_AT[1]:
            value = 9.66e-6 + 0.34e-6 * math.exp(-(t - trim.STEP_AT[0]) / 3e-6)
        elif t < trim.CYCLE_DOWN:
            value = 10e-6 - 0.34e-6 * math.exp(-(t - trim.STEP_AT[1]) / 1e-6)
        elif t < trim.CYCLE_RETURN_END:
            value = 0.0
        else:
            value = after_cycle(t - trim.CYCLE_RETURN_END)
        rows.append(f"{t:.9e} {value:.9e}")
    (folder / "trim_settle.txt").write_text("\n".join(rows) + "\n")


def test_settle_figures_from_a_table(tmp_path):
    settle_table(tmp_path, lambda t: 10e-6 * (1 - math.exp(-t / 2e-6)))
    figures = trim.settle_figures(tmp_path)
    assert figures["codestep_pct"] == pytest.approx(3.4, abs=0.01)
    assert figures["settle_us"] == pytest.approx(math.log(100), abs=0.15)
    assert figures["codestep_settle_us"] == pytest.approx(3 * math.log(0.34 / 0.0966), abs=0.15)
    assert figures["i10_before_cycle_ua"] == pytest.approx(10.0, abs=1e-3)
    assert figures["settle_cycle_us"] == pytest.approx(2 * math.log(100), abs=0.15)
    assert figures["i10_cycle_final_ua"] == pytest.approx(10.0, abs=1e-3)


def test_dead_after_the_power_cycle_counts_as_unsettled(tmp_path):
    # the unheld start-up at -40 C left I10 at about 1e-11 A after the return
    settle_table(tmp_path, lambda t: 8e-12)
    figures = trim.settle_figures(tmp_path)
    assert figures["settle_cycle_us"] == pytest.approx((trim.SETTLE_RUN - trim.CYCLE_RETURN_END) * 1e6, abs=0.2)
    assert figures["i10_cycle_final_ua"] < 1e-3


def test_settle_figures_need_their_table(tmp_path):
    with pytest.raises(measure.MeasurementError):
        trim.settle_figures(tmp_path)


# the loop bench of the variant

def test_trim_loop_rejects_a_dead_operating_point():
    dead = {"ires_ua": 0.0, "fb_v": 0.0, "ibias_ua": 0.0}
    problems = measure.trim_loop_problems(dead, 1.2, "tt", 27.0)
    assert any("fb" in problem for problem in problems)
    assert any("bias" in problem for problem in problems)
    live = {"ires_ua": 10.0, "fb_v": 1.2001, "ibias_ua": 1.012}
    assert measure.trim_loop_problems(live, 1.2, "tt", 27.0) == []
