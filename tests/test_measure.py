"""Bench measurement tests"""
import cmath
import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def log_sweep(start, stop, per_decade=200):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


# settling

def exponential(tau, start, stop, initial, final, step=1e-8):
    time = [k * step for k in range(int(stop / step) + 1)]
    signal = [initial if t < start else final + (initial - final) * math.exp(-(t - start) / tau) for t in time]
    return time, signal


@pytest.mark.parametrize("initial, final", [(0.0, 10e-6), (20e-6, 10e-6)])
def test_settling_of_exponential(initial, final):
    tau = 1e-6
    time, signal = exponential(tau, 10e-6, 60e-6, initial, final)
    settle = measure.settling_time(time, signal, 10e-6, final=final)
    assert settle == pytest.approx(tau * math.log(abs(initial - final) / (0.01 * final)), rel=0.01)


def test_settling_uses_start_time():
    time, signal = exponential(1e-6, 30e-6, 80e-6, 0.0, 10e-6)
    assert measure.settling_time(time, signal, 30e-6, final=10e-6) == pytest.approx(4.605e-6, rel=0.01)


@pytest.mark.parametrize("first, second", [(0.5, 0.02), (0.02, 0.5)])
def test_settling_takes_last_excursion(first, second):
    time = [k * 1e-6 for k in range(101)]
    signal = [1.0] * 101
    signal[20] += first
    signal[40] += second
    assert measure.settling_time(time, signal, 10e-6, final=1.0) == pytest.approx(30e-6)


def test_settling_of_ringing_never_settles():
    time = [k * 1e-8 for k in range(10001)]
    signal = [10e-6 * (1 + 0.3 * math.sin(2 * math.pi * 1e6 * t)) for t in time]
    assert measure.settling_time(time, signal, 10e-6) > 85e-6


def test_final_value_is_tail_mean():
    time = [k * 1e-6 for k in range(11)]
    signal = [0.0] * 8 + [3.0, 5.0, 7.0]
    assert measure.final_value(time, signal, 2e-6) == pytest.approx(5.0)


def test_zero_final_fails():
    time = [k * 1e-6 for k in range(50)]
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(time, [0.0] * 50, 10e-6)


# loop gain from Tian's two runs

def two_port_runs(h, r):
    """Node voltages and probe current of both runs for a return side with
    open-circuit gain h and output impedance r times the forward side's."""
    z_forward = 1.0
    z_return = r * z_forward
    # voltage run: v_fwd = v_ret + 1, current through the source into the forward side
    v_forward = 1 / (1 - h + z_return / z_forward)
    v_return = v_forward - 1
    # current run: 1 A into the joined node
    v_node = 1 / (1 / z_forward + (1 - h) / z_return)
    i_forward = v_node / z_forward
    return v_return, v_forward, i_forward


@pytest.mark.parametrize("h, r", [(-10.0, 0.1), (-1000.0, 3.0), (-2.0 + 5.0j, 0.5 - 0.2j)])
def test_tian_recovers_loop_gain(h, r):
    v_return, v_forward, i_forward = two_port_runs(h, r)
    (gain,) = measure.loop_gain_tian([v_return], [v_forward], [i_forward])
    assert gain == pytest.approx(-h / (1 + r), rel=1e-9)


def test_tian_sign_of_probe_current_matters():
    v_return, v_forward, i_forward = two_port_runs(-10.0, 0.1)
    (gain,) = measure.loop_gain_tian([v_return], [v_forward], [-i_forward])
    assert abs(gain - 10 / 1.1) > 1


# margins

def three_pole(gain, pole_hz, freq):
    return [gain / (1 + 1j * f / pole_hz) ** 3 for f in freq]


def test_margins_of_three_equal_poles():
    freq = log_sweep(1, 1e9)
    phase_margin, gain_margin, crossover = measure.margins(freq, three_pole(2.0, 1e5, freq))
    x = math.sqrt(2 ** (2 / 3) - 1)
    assert phase_margin == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.2)
    assert gain_margin == pytest.approx(20 * math.log10(8 / 2.0), abs=0.05)
    assert crossover == pytest.approx(1e5 * x, rel=0.01)


def test_margins_track_gain():
    freq = log_sweep(1, 1e9)
    _, low, _ = measure.margins(freq, three_pole(2.0, 1e5, freq))
    _, high, _ = measure.margins(freq, three_pole(4.0, 1e5, freq))
    assert low - high == pytest.approx(20 * math.log10(2), abs=0.05)


def test_two_pole_loop_margin():
    freq = log_sweep(1, 1e9)
    p1, p2, t0 = 1e2, 1e6, 1e4
    gains = [t0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freq]
    phase_margin, _, crossover = measure.margins(freq, gains)
    # |T| = 1 in closed form
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - t0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))
    assert crossover == pytest.approx(fc, rel=0.01)
    assert phase_margin == pytest.approx(expected, abs=0.2)


def test_rising_phase_gives_negative_margin():
    freq = log_sweep(1, 1e8)
    gains = [10.0 / (1 - 1j * f / 1e3) for f in freq]
    phase_margin, _, _ = measure.margins(freq, gains)
    x = math.sqrt(99)
    assert phase_margin == pytest.approx(math.degrees(math.atan(x)) - 180, abs=0.3)
    assert phase_margin < 0


def test_positive_feedback_at_dc_fails():
    freq = log_sweep(1, 1e9)
    with pytest.raises(measure.MeasurementError):
        measure.margins(freq, three_pole(-2.0, 1e5, freq))


def test_dead_loop_has_no_margin():
    freq = log_sweep(1, 1e9)
    with pytest.raises(measure.MeasurementError):
        measure.margins(freq, three_pole(0.01, 1e5, freq))


def test_lag_beyond_a_turn_fails():
    # one pole at 10 Hz and a delay, 90 + 310 = 400 deg of lag at the 100 kHz crossover
    freq = log_sweep(1, 1e9)
    delay = math.radians(310) / (2 * math.pi * 1e5)
    gains = [1e4 / (1 + 1j * f / 10) * cmath.exp(-2j * math.pi * f * delay) for f in freq]
    with pytest.raises(measure.MeasurementError, match="full turn"):
        measure.margins(freq, gains)


def test_lag_short_of_a_turn_passes():
    freq = log_sweep(1, 1e9)
    delay = math.radians(30) / (2 * math.pi * 1e5)
    gains = [1e4 / (1 + 1j * f / 10) * cmath.exp(-2j * math.pi * f * delay) for f in freq]
    phase_margin, _, _ = measure.margins(freq, gains)
    assert phase_margin == pytest.approx(60, abs=0.5)


def test_falling_frequencies_fail():
    freq = log_sweep(1, 1e9)[::-1]
    with pytest.raises(measure.MeasurementError):
        measure.margins(freq, three_pole(2.0, 1e5, freq))


# operating point

def test_regulated_point_passes():
    assert measure.check_operating_point(10.0, 1.0, 1.2, 120000.0, 27.0, "tt") == []


def test_resistor_current_uses_board_temperature():
    expected = 1.2 / (120120.0 * (1 + 10e-6 * 67)) * 1e6
    assert measure.check_operating_point(expected, 0.78, 1.2, 120120.0, -40.0, "ss") == []
    assert measure.check_operating_point(expected * 1.012, 0.78, 1.2, 120120.0, -40.0, "ss")


@pytest.mark.parametrize("ires, ibias", [(9.8, 1.0), (10.0, 0.05), (0.0, 0.0), (10.0, 5.0)])
def test_off_point_is_rejected(ires, ibias):
    assert measure.check_operating_point(ires, ibias, 1.2, 120000.0, 27.0, "tt")


def test_unknown_process_fails():
    with pytest.raises(measure.MeasurementError):
        measure.check_operating_point(10.0, 1.0, 1.2, 120000.0, 27.0, "nokit")


# bias currents read from the bias bench: process, temperature, healthy current (uA)
HEALTHY_BIAS = [
    ("ss", -40.0, 0.7756), ("tt", -40.0, 1.0278), ("ff", -40.0, 0.7434),
    ("ss", 125.0, 1.11), ("tt", 125.0, 1.4735), ("ff", 125.0, 1.0715),
    ("sf", -40.0, 0.8860), ("sf", 125.0, 1.2700), ("fs", -40.0, 0.8664), ("fs", 125.0, 1.2452),
]


@pytest.mark.parametrize("process, temp, ibias", HEALTHY_BIAS)
def test_healthy_bias_passes_at_crossings(process, temp, ibias):
    assert measure.check_bias_current(ibias, process, temp) == []


@pytest.mark.parametrize("process, temp, ibias", HEALTHY_BIAS)
def test_halved_or_doubled_bias_fails(process, temp, ibias):
    assert measure.check_bias_current(ibias / 2, process, temp)
    assert measure.check_bias_current(ibias * 2, process, temp)


def test_bias_window_follows_temperature():
    cold_low, cold_high = measure.bias_window_ua("tt", -40.0)
    hot_low, hot_high = measure.bias_window_ua("tt", 125.0)
    # the healthy hot current sits above the cold window, and the cold one below the hot window
    assert cold_high < 1.2585 < hot_high
    assert hot_low > 0.87628 > cold_low
    assert measure.check_bias_current(1.2585, "tt", -40.0)
    assert measure.check_bias_current(0.87628, "tt", 125.0)


def test_bias_window_is_printed(capsys):
    measure.check_bias_current(1.0, "fs", 125.0)
    assert "bias window at fs, 125 C" in capsys.readouterr().out


# files

def test_table_reads_real_and_complex(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency v(a) v(a) x\n 1.0 2.0 -3.0 4.0\n 10.0 5.0 6.0 7.0\n")
    table = measure.read_table(path)
    assert table["v(a)"] == [complex(2, -3), complex(5, 6)]
    assert table["x"] == [4.0, 7.0]


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time i(vm10)\n 0.0 1e-6\n 1e-6 nan?\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "absent.txt")


def test_post_without_files_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "startup"]) == 1
    assert "measurement failed" in capsys.readouterr().out


def set_corner(monkeypatch, folder, process="tt", temp="27"):
    for name, value in (("PROCESS", process), ("VREF", "1.2"), ("REXT", "120000"), ("TEMP", temp)):
        monkeypatch.setenv("SIGNOFF_" + name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))


def test_loop_post_rejects_dead_operating_point(tmp_path, monkeypatch, capsys):
    (tmp_path / "op.txt").write_text(" ires_ua ibias_ua\n 0.02 0.0\n")
    set_corner(monkeypatch, tmp_path)
    assert measure.main(["measure.py", "loop"]) == 0
    out = capsys.readouterr().out
    assert "operating point rejected" in out
    assert "gm_db = 0\n" in out and "pm_deg = 0\n" in out


def test_loop_post_without_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "loop"]) == 1


@pytest.mark.parametrize("process, temp, ibias, accepted", [
    ("tt", "27", 1.0, True), ("tt", "27", 0.5, False), ("tt", "27", 1.6, False),
    ("ss", "125", 1.11, True), ("sf", "-40", 0.886, True), ("fs", "125", 1.2452, True),
    ("fs", "125", 0.7, False)])
def test_ota_post_checks_bias_window(tmp_path, monkeypatch, process, temp, ibias, accepted):
    (tmp_path / "op.txt").write_text(f" ibias_ua\n {ibias}\n")
    set_corner(monkeypatch, tmp_path, process, temp)
    assert (measure.main(["measure.py", "ota"]) == 0) == accepted


# start-up

def write_trace(path, currents, step=1e-6):
    rows = "".join(f" {k * step:.6e} {value:.6e}\n" for k, value in enumerate(currents))
    path.write_text(" time i(vm10)\n" + rows)


def test_dead_output_counts_as_unsettled(tmp_path):
    write_trace(tmp_path / "startup_ramp.txt", [0.0] * 81)
    settle, final, _ = measure.startup_figures(tmp_path / "startup_ramp.txt", 10e-6, 10e-6)
    assert final == 0.0
    assert settle == pytest.approx(70.0)


def test_flat_nanoamp_output_counts_as_unsettled(tmp_path):
    # decays from 1.5 nA to a flat 2 pA, as a dead output does
    trace = [1.5e-9 * math.exp(-k / 5.0) + 2e-12 for k in range(81)]
    write_trace(tmp_path / "startup_late.txt", trace)
    settle, final, _ = measure.startup_figures(tmp_path / "startup_late.txt", 30e-6, 10e-6)
    assert settle == pytest.approx(50.0)
    assert final == pytest.approx(2e-6, rel=0.01)


@pytest.mark.parametrize("share, dead", [(0.45, True), (0.55, False)])
def test_half_current_is_the_dead_line(tmp_path, share, dead):
    write_trace(tmp_path / "startup_ramp.txt", [share * 10e-6] * 81)
    settle, _, _ = measure.startup_figures(tmp_path / "startup_ramp.txt", 10e-6, 10e-6)
    assert (settle == pytest.approx(70.0)) == dead


def test_startup_peak_is_the_overshoot(tmp_path):
    trace = [0.0] * 10 + [12e-6, 11e-6] + [10e-6] * 69
    write_trace(tmp_path / "startup_ramp.txt", trace)
    settle, final, peak = measure.startup_figures(tmp_path / "startup_ramp.txt", 10e-6, 10e-6)
    assert peak == pytest.approx(12.0)
    assert final == pytest.approx(10.0)
    assert settle == pytest.approx(1.0)


def test_startup_post_prints_late_final(tmp_path, monkeypatch, capsys):
    write_trace(tmp_path / "startup_ramp.txt", [0.0] * 10 + [10e-6] * 71)
    write_trace(tmp_path / "startup_late.txt", [2e-12] * 101)
    write_trace(tmp_path / "startup_early.txt", [0.0] * 10 + [25e-6] * 5 + [10e-6] * 66)
    set_corner(monkeypatch, tmp_path)
    assert measure.main(["measure.py", "startup"]) == 0
    out = capsys.readouterr().out
    assert "settle_us = 0.0000" in out
    assert "i10_late_final_ua = 0.00000" in out
    assert "settle_late_us = 70.0000" in out
    assert "i10_early_peak_ua = 25.00000" in out
    assert "i10_early_final_ua = 10.00000" in out


def test_startup_post_fails_without_early_run(tmp_path, monkeypatch):
    write_trace(tmp_path / "startup_ramp.txt", [10e-6] * 81)
    write_trace(tmp_path / "startup_late.txt", [10e-6] * 101)
    set_corner(monkeypatch, tmp_path)
    assert measure.main(["measure.py", "startup"]) == 1


# power cycle

CYCLE_RUN_END = 85e-6


def cycle_trace(path, after, supply_off=0.0, step=1e-7):
    """I10 at 10 uA until the supply falls, zero while it is off, then after(t) from the return's end."""
    rows = []
    for k in range(int(round(CYCLE_RUN_END / step)) + 1):
        t = k * step
        if t < measure.CYCLE_DOWN:
            current, supply = 10e-6, 3.3
        elif t < measure.CYCLE_RETURN_END:
            current, supply = 0.0, supply_off if t < measure.CYCLE_DOWN + 21e-6 else 3.3
        else:
            current, supply = after(t - measure.CYCLE_RETURN_END), 3.3
        rows.append(f" {t:.6e} {current:.6e} {supply:.6e}\n")
    path.write_text(" time i(vm10) v(vdda)\n" + "".join(rows))


def run_powercycle(monkeypatch, folder, capsys):
    set_corner(monkeypatch, folder)
    status = measure.main(["measure.py", "powercycle"])
    return status, capsys.readouterr().out


def test_cycle_restart_settles_after_the_return(tmp_path, monkeypatch, capsys):
    # an exponential return from zero enters the 1% band after tau * ln(100)
    cycle_trace(tmp_path / "powercycle.txt", lambda t: 10e-6 * (1 - math.exp(-t / 1e-6)))
    status, out = run_powercycle(monkeypatch, tmp_path, capsys)
    assert status == 0
    settle = float(re.search(r"settle_cycle_us = (\S+)", out).group(1))
    assert settle == pytest.approx(math.log(100), abs=0.1)
    assert "i10_cycle_final_ua = 10.00000" in out


# The unheld start-up at -40 C left I10 at 1e-11 A after the supply returned. A flat return 2% high is
# settled to itself, but not to the value before the power-down.
@pytest.mark.parametrize("level, final", [(1e-11, "0.00001"), (10.2e-6, "10.20000")])
def test_cycle_without_a_return_to_the_earlier_value_reads_the_whole_run(tmp_path, monkeypatch, capsys, level,
                                                                         final):
    cycle_trace(tmp_path / "powercycle.txt", lambda t: level)
    status, out = run_powercycle(monkeypatch, tmp_path, capsys)
    assert status == 0
    assert "settle_cycle_us = 24.0000" in out
    assert f"i10_cycle_final_ua = {final}" in out


def test_cycle_fails_when_the_supply_stays_up(tmp_path, monkeypatch, capsys):
    cycle_trace(tmp_path / "powercycle.txt", lambda t: 10e-6, supply_off=1.5)
    status, out = run_powercycle(monkeypatch, tmp_path, capsys)
    assert status == 1
    assert "not at 0 V" in out


def test_cycle_fails_without_current_before_the_power_down():
    time = [k * 1e-7 for k in range(851)]
    with pytest.raises(measure.MeasurementError):
        measure.cycle_figures(time, [0.0] * len(time), measure.CYCLE_DOWN, measure.CYCLE_RETURN_END)


# supply headroom

def stepped_supply(start_level, levels, current_at, step=0.5e-6):
    """A run of the headroom bench: start level until 100 us, then 30 us steps."""
    time, supply, current = [], [], []
    end = 100e-6 + 30e-6 * len(levels)
    t = 0.0
    while t <= end + 1e-12:
        if t <= 100e-6:
            level = start_level
        else:
            level = levels[min(int((t - 100e-6 - 1e-12) // 30e-6), len(levels) - 1)]
        time.append(t)
        supply.append(level)
        current.append(current_at(level))
        t += step
    return time, supply, current


HEADROOM_LEVELS = [round(2.8 - 0.05 * k, 2) for k in range(21)]


def test_headroom_finds_lowest_regulating_step():
    run = stepped_supply(3.3, HEADROOM_LEVELS, lambda v: 10e-6 if v >= 2.0 else 9.9e-6)
    levels = measure.headroom_levels(*run)
    assert len(levels) == 22
    assert measure.lowest_supply(levels) == pytest.approx(2.0)


def test_headroom_tolerance_edge():
    # 0.19% low passes and 0.21% low fails
    def current(v):
        if v > 3:
            return 10e-6
        return 10e-6 * (1 - 0.0019) if v >= 2.4 else 10e-6 * (1 - 0.0021)

    run = stepped_supply(3.3, HEADROOM_LEVELS, current)
    assert measure.lowest_supply(measure.headroom_levels(*run)) == pytest.approx(2.4)


def test_headroom_stops_at_first_excursion():
    # a step that recovers below a failed one does not count
    run = stepped_supply(3.3, HEADROOM_LEVELS, lambda v: 9e-6 if abs(v - 2.5) < 1e-6 else 10e-6)
    assert measure.lowest_supply(measure.headroom_levels(*run)) == pytest.approx(2.55)


def test_headroom_failing_first_step_raises():
    run = stepped_supply(3.3, HEADROOM_LEVELS, lambda v: 10e-6 if v > 3 else 5e-6)
    with pytest.raises(measure.MeasurementError):
        measure.lowest_supply(measure.headroom_levels(*run))


RISING_LEVELS = [round(1.85 + 0.05 * k, 2) for k in range(20)]


def test_headroom_rising_needs_more_supply():
    # the output recovers only at 2.3 V on the way up, though it held down to 2.0 V on the way down
    state = {"low": False}

    def current(v):
        if v < 2.0:
            state["low"] = True
        if state["low"] and v < 2.3:
            return 9.0e-6
        return 10e-6

    run = stepped_supply(3.3, HEADROOM_LEVELS + RISING_LEVELS, current)
    figures = measure.headroom_figures(measure.headroom_levels(*run))
    assert figures["vdd_min_falling_v"] == pytest.approx(2.0)
    assert figures["vdd_min_rising_v"] == pytest.approx(2.3)
    assert figures["vdd_min_falling_clipped"] == 0
    assert figures["vdd_min_rising_clipped"] == 0


def test_headroom_clipped_at_bottom_step():
    run = stepped_supply(3.3, HEADROOM_LEVELS + RISING_LEVELS, lambda v: 10e-6)
    figures = measure.headroom_figures(measure.headroom_levels(*run))
    assert figures["vdd_min_falling_v"] == pytest.approx(1.8)
    assert figures["vdd_min_rising_v"] == pytest.approx(1.8)
    assert figures["vdd_min_falling_clipped"] == 1
    assert figures["vdd_min_rising_clipped"] == 1


def test_headroom_not_back_at_top_raises():
    run = stepped_supply(3.3, HEADROOM_LEVELS + RISING_LEVELS, lambda v: 10e-6 if v > 3 else 5e-6)
    with pytest.raises(measure.MeasurementError):
        measure.headroom_figures(measure.headroom_levels(*run))


def test_headroom_falling_only_run_raises():
    run = stepped_supply(3.3, HEADROOM_LEVELS, lambda v: 10e-6)
    with pytest.raises(measure.MeasurementError):
        measure.headroom_figures(measure.headroom_levels(*run))


def test_headroom_without_steps_raises():
    run = stepped_supply(3.3, [], lambda v: 10e-6)
    with pytest.raises(measure.MeasurementError):
        measure.headroom_levels(*run)


# code sweep

def write_sweep(path, currents, fb=1.2):
    """A sweep table in Gray order, as the deck writes it, from I10 listed by code."""
    lines = ["v-sweep v(order) i(vm10) i(vm1) v(xdut.fb) v(vref)"]
    for order in range(measure.CODES):
        current = currents[measure.gray(order)]
        lines.append(f"{order} {order} {current:.10e} {current / 10:.10e} {fb} 1.2")
        if order < measure.CODES - 1:
            for quarter in (0.25, 0.5, 0.75):
                lines.append(f"{order + quarter} {order + quarter} 1e-6 1e-7 {fb} 1.2")
    path.write_text("\n".join(lines) + "\n")


def falling(step=0.002):
    return [11e-6 * (1 - step) ** code for code in range(measure.CODES)]


def test_gray_order_changes_one_bit_a_step():
    codes = [measure.gray(order) for order in range(measure.CODES)]
    assert sorted(codes) == list(range(measure.CODES))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


def test_sweep_of_even_steps(tmp_path, capsys):
    write_sweep(tmp_path / "code_sweep.txt", falling())
    measure.post_code_sweep(tmp_path)
    printed = capsys.readouterr().out
    assert "nonmonotonic_steps = 0" in printed
    assert "largest_step_pct = 0.20000" in printed


def test_sweep_counts_two_exchanged_codes(tmp_path, capsys):
    currents = falling()
    currents[30], currents[31] = currents[31], currents[30]
    write_sweep(tmp_path / "code_sweep.txt", currents)
    measure.post_code_sweep(tmp_path)
    printed = capsys.readouterr().out
    assert "nonmonotonic_steps = 1" in printed
    assert "largest_step_code = 29" in printed or "largest_step_code = 31" in printed
    assert "code 30 to 31" in printed


def test_sweep_counts_a_flat_step(tmp_path, capsys):
    currents = falling()
    currents[101] = currents[100]
    write_sweep(tmp_path / "code_sweep.txt", currents)
    measure.post_code_sweep(tmp_path)
    assert "nonmonotonic_steps = 1" in capsys.readouterr().out


def test_sweep_finds_the_largest_step_either_way():
    steps = measure.code_steps_pct([10.0, 9.99, 10.02, 10.0])
    figures = measure.code_sweep_figures(steps)
    assert figures["largest_step_code"] == 1
    assert figures["largest_step_pct"] == pytest.approx(0.3003, rel=1e-3)


def test_sweep_with_a_code_out_of_regulation_fails(tmp_path):
    write_sweep(tmp_path / "code_sweep.txt", falling(), fb=1.0)
    with pytest.raises(measure.MeasurementError):
        measure.post_code_sweep(tmp_path)


def test_short_sweep_fails(tmp_path):
    write_sweep(tmp_path / "code_sweep.txt", falling())
    lines = (tmp_path / "code_sweep.txt").read_text().splitlines()
    (tmp_path / "code_sweep.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.post_code_sweep(tmp_path)
