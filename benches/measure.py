#!/usr/bin/env python3
"""Amris bench measurements"""
import cmath
import math
import os
import sys
from pathlib import Path

# Bias branch current, fitted to the bias bench at 3.3 V over tt, ss, ff, sf, fs and -40 C to 125 C
# with typical rppd. The rppd corners move it by -13% and +17%, which the window takes in.
BIAS_TYPICAL_UA = 1.012
BIAS_PROCESS_FACTOR = {"tt": 1.0, "ss": 1.021, "ff": 0.979, "sf": 1.010, "fs": 0.989}
BIAS_TEMP_LINEAR = 2.2e-3
BIAS_TEMP_QUADRATIC = 2.94e-6
BIAS_WINDOW = (0.80, 1.25)
RESISTOR_TOLERANCE = 0.01
DEAD_SHARE = 0.5
REXT_TC1 = -10e-6
TNOM = 27.0


class MeasurementError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path.name} holds no data")
    header, rows = lines[0], lines[1:]
    try:
        values = [[float(word) for word in row] for row in rows]
    except ValueError as error:
        raise MeasurementError(f"{path.name}: unparsed line ({error})") from None
    if any(len(row) != len(header) for row in values):
        raise MeasurementError(f"{path.name}: a row does not match the header")
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        # complex vectors take two columns under the same name
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = [complex(row[index], row[index + 1]) for row in values]
            index += 2
        else:
            columns[name] = [row[index] for row in values]
            index += 1
    return columns


def column(table, name):
    if name not in table:
        raise MeasurementError(f"no column {name}")
    return table[name]


# Settling

def final_value(time, signal, window):
    """Mean of the signal over the last window seconds."""
    if len(time) != len(signal) or len(time) < 2:
        raise MeasurementError("waveform too short or ragged")
    start = time[-1] - window
    tail = [value for t, value in zip(time, signal) if t >= start]
    return sum(tail) / len(tail)


def settling_time(time, signal, start, tolerance=0.01, final=None, window=2e-6):
    """Time after start until the signal stays within tolerance of its final value."""
    if final is None:
        final = final_value(time, signal, window)
    if final == 0:
        raise MeasurementError("final value is zero")
    if time[-1] <= start:
        raise MeasurementError("waveform ends before the start time")
    band = abs(final) * tolerance
    last_outside = None
    for t, value in zip(time, signal):
        if abs(value - final) > band:
            last_outside = t
    if last_outside is None or last_outside <= start:
        return 0.0
    return last_outside - start


# Loop gain

def loop_gain_tian(v_return, v_forward, i_probe, i_injected=1.0):
    """Loop gain T from the voltage run and the current run of Tian's method.

    v_return, v_forward: return-side and forward-side node voltages with the
    series source at 1 V. i_probe: the series source's branch current in the
    current run, taken positive into the forward side.
    """
    gains = []
    for va, vb, ib in zip(v_return, v_forward, i_probe):
        if vb == 0 or ib == 0:
            raise MeasurementError("zero forward signal in the loop runs")
        t_voltage = -va / vb
        t_current = (i_injected - ib) / ib
        denominator = t_voltage + t_current + 2
        if denominator == 0:
            raise MeasurementError("loop gain undefined")
        gains.append((t_voltage * t_current - 1) / denominator)
    return gains


def unwrapped_phase_deg(gains):
    phases = []
    previous = None
    offset = 0.0
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if previous is not None:
            while phase + offset - previous > 180:
                offset -= 360
            while phase + offset - previous < -180:
                offset += 360
        previous = phase + offset
        phases.append(previous)
    return phases


def _log_interpolate(f1, f2, y1, y2, target):
    if y1 == y2:
        return f1
    share = (target - y1) / (y2 - y1)
    return 10 ** (math.log10(f1) + share * (math.log10(f2) - math.log10(f1)))


def margins(freq, gains):
    """Phase margin (deg), gain margin (dB) and crossover (Hz) of a loop gain.

    The phase lag is taken relative to 0 deg, the phase of negative feedback at
    low frequency, and a lag below zero (a phase that rises) counts modulo 360,
    so that such a loop reports a negative margin. A lag beyond a full turn at
    crossover is no margin at all and fails.
    """
    if len(freq) != len(gains) or len(freq) < 3:
        raise MeasurementError("loop gain too short or ragged")
    if any(f2 <= f1 for f1, f2 in zip(freq, freq[1:])):
        raise MeasurementError("frequencies do not rise")
    magnitude_db = [20 * math.log10(abs(gain)) if gain != 0 else -400.0 for gain in gains]
    phase = unwrapped_phase_deg(gains)
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop is not negative at low frequency (phase {phase[0]:.1f} deg)")
    if magnitude_db[0] <= 0:
        raise MeasurementError("loop gain below unity at the lowest frequency")
    lag = [-value for value in phase]

    crossover = None
    for k in range(len(freq) - 1):
        if magnitude_db[k] > 0 >= magnitude_db[k + 1]:
            crossover = _log_interpolate(freq[k], freq[k + 1], magnitude_db[k], magnitude_db[k + 1], 0.0)
            share = (math.log10(crossover) - math.log10(freq[k])) / (math.log10(freq[k + 1]) - math.log10(freq[k]))
            lag_at_crossover = lag[k] + share * (lag[k + 1] - lag[k])
            break
    if crossover is None:
        raise MeasurementError("no unity-gain crossover in the frequency range")
    if lag_at_crossover > 360.0:
        raise MeasurementError(f"phase lag of {lag_at_crossover:.1f} deg at crossover, beyond a full turn")
    phase_margin = 180.0 - (lag_at_crossover % 360.0)

    gain_margin = None
    for k in range(len(freq) - 1):
        if abs(lag[k]) < 180 <= abs(lag[k + 1]):
            level = _log_interpolate(freq[k], freq[k + 1], abs(lag[k]), abs(lag[k + 1]), 180.0)
            share = (math.log10(level) - math.log10(freq[k])) / (math.log10(freq[k + 1]) - math.log10(freq[k]))
            gain_margin = -(magnitude_db[k] + share * (magnitude_db[k + 1] - magnitude_db[k]))
            break
    if gain_margin is None:
        # the phase never reaches 180 deg, so the gain at the top frequency bounds the margin
        gain_margin = -magnitude_db[-1]
    return phase_margin, gain_margin, crossover


# Operating point check

def board_resistance(rext, temp):
    return rext * (1 + REXT_TC1 * (temp - TNOM))


def expected_current(vref, rext, temp):
    """Regulated resistor current, vref over the board resistor at temperature, in A."""
    return vref / board_resistance(rext, temp)


def bias_window_ua(process, temp):
    """Window of a healthy bias branch current at this process and temperature, in uA.

    The bias current is PTAT, so the window follows temperature instead of a corner's name.
    """
    if process not in BIAS_PROCESS_FACTOR:
        raise MeasurementError(f"no bias current fit for process {process}")
    rise = temp - TNOM
    nominal = BIAS_TYPICAL_UA * BIAS_PROCESS_FACTOR[process] * (
        1 + BIAS_TEMP_LINEAR * rise + BIAS_TEMP_QUADRATIC * rise * rise)
    return nominal * BIAS_WINDOW[0], nominal * BIAS_WINDOW[1]


def check_bias_current(ibias_ua, process, temp):
    """Reason why the bias branch current is off its window, empty when it is on."""
    low, high = bias_window_ua(process, temp)
    print(f"bias window at {process}, {temp:g} C: {low:.4g} uA to {high:.4g} uA")
    if not low <= ibias_ua <= high:
        return [f"bias branch current {ibias_ua:.4g} uA is outside {low:.4g} to {high:.4g} uA"]
    return []


def check_operating_point(ires_ua, ibias_ua, vref, rext, temp, process):
    """Reasons why an operating point is not the regulated one, empty when it is."""
    problems = []
    expected_ua = expected_current(vref, rext, temp) * 1e6
    if abs(ires_ua - expected_ua) > RESISTOR_TOLERANCE * expected_ua:
        problems.append(f"resistor current {ires_ua:.4g} uA is more than 1% from {expected_ua:.4g} uA")
    return problems + check_bias_current(ibias_ua, process, temp)


def read_operating_point(folder):
    table = read_table(Path(folder) / "op.txt")
    return {name: values[0] for name, values in table.items()}


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasurementError(f"{name} is not set")
    return value


def operating_point(folder, names):
    point = read_operating_point(folder)
    for name in names:
        if name not in point:
            raise MeasurementError(f"op.txt has no {name}")
    return point


def operating_point_problems(folder):
    point = operating_point(folder, ("ires_ua", "ibias_ua"))
    return check_operating_point(
        point["ires_ua"], point["ibias_ua"],
        float(environment("SIGNOFF_VREF")), float(environment("SIGNOFF_REXT")),
        float(environment("SIGNOFF_TEMP")), environment("SIGNOFF_PROCESS"))


def corner_expected_current():
    return expected_current(float(environment("SIGNOFF_VREF")), float(environment("SIGNOFF_REXT")),
                            float(environment("SIGNOFF_TEMP")))


def fail_on(problems):
    if problems:
        raise MeasurementError("operating point rejected: " + "; ".join(problems))


# Bench post-processing

def tian_margins(voltage_path, current_path):
    """Phase margin, gain margin and crossover of a loop from its voltage and current injection runs."""
    voltage_run = read_table(voltage_path)
    current_run = read_table(current_path)
    freq = [value.real for value in column(voltage_run, "frequency")]
    gains = loop_gain_tian(column(voltage_run, "v(ret)"), column(voltage_run, "v(fwd)"),
                           [-value for value in column(current_run, "i(vinj)")])
    return margins(freq, gains)


def post_loop(folder):
    problems = operating_point_problems(folder)
    if problems:
        # a loop that does not regulate has no margin to claim, so both read 0
        print("operating point rejected: " + "; ".join(problems) + "; margins reported as 0")
        print("pm_deg = 0")
        print("gm_db = 0")
        return
    phase_margin, gain_margin, crossover = tian_margins(Path(folder) / "loop_voltage.txt",
                                                       Path(folder) / "loop_current.txt")
    print(f"pm_deg = {phase_margin:.4f}")
    print(f"gm_db = {gain_margin:.4f}")
    print(f"crossover_khz = {crossover / 1e3:.4f}")


TRIM_LOOP_CODES = (0, 64, 127)


def trim_loop_problems(point, vref, process, temp):
    """Reasons why the trim variant's operating point does not regulate, empty when it does."""
    problems = []
    if abs(point["fb_v"] / vref - 1) > RESISTOR_TOLERANCE:
        problems.append(f"fb at {point['fb_v']:.4g} V is more than 1% from vref")
    return problems + check_bias_current(point["ibias_ua"], process, temp)


def post_trim_loop(folder):
    """Margins of the trim variant's loop at the lowest, middle and highest codes, and the worst of them."""
    folder = Path(folder)
    vref = float(environment("SIGNOFF_VREF"))
    margins_by_code = []
    for code in TRIM_LOOP_CODES:
        table = read_table(folder / f"op_{code}.txt")
        point = {name: table[name][0] for name in ("ires_ua", "fb_v", "ibias_ua") if name in table}
        if len(point) != 3:
            raise MeasurementError(f"op_{code}.txt lacks a figure")
        fail_on(trim_loop_problems(point, vref, environment("SIGNOFF_PROCESS"), float(environment("SIGNOFF_TEMP"))))
        phase_margin, gain_margin, crossover = tian_margins(folder / f"loop_voltage_{code}.txt",
                                                           folder / f"loop_current_{code}.txt")
        print(f"code {code}: ires {point['ires_ua']:.4f} uA, pm_deg_{code} = {phase_margin:.4f}, "
              f"gm_db_{code} = {gain_margin:.4f}, crossover_khz_{code} = {crossover / 1e3:.4f}")
        margins_by_code.append((phase_margin, gain_margin))
    print(f"pm_deg = {min(pm for pm, _ in margins_by_code):.4f}")
    print(f"gm_db = {min(gm for _, gm in margins_by_code):.4f}")


def post_ota(folder):
    point = operating_point(folder, ("ibias_ua",))
    fail_on(check_bias_current(point["ibias_ua"], environment("SIGNOFF_PROCESS"),
                               float(environment("SIGNOFF_TEMP"))))
    print("bias branch current inside its window")


def post_noise(folder):
    fail_on(operating_point_problems(folder))
    table = read_table(Path(folder) / "noise_total.txt")
    total = column(table, "onoise_total")[0]
    print(f"i10_noise_na = {abs(total) * 1e9:.5g}")


def startup_figures(path, start, expected):
    """Settling time after start, final value and peak of I10, in us and uA.

    A final value below half of the expected current is a dead or half-started output, which
    counts as unsettled to the end of the run, however flat it lies.
    """
    table = read_table(path)
    time = column(table, "time")
    current = column(table, "i(vm10)")
    final = final_value(time, current, 2e-6)
    peak = max(current)
    if final < DEAD_SHARE * expected:
        print(f"{path.name}: I10 ends at {final * 1e6:.4g} uA, below half of {expected * 1e6:.4g} uA")
        return (time[-1] - start) * 1e6, final * 1e6, peak * 1e6
    return settling_time(time, current, start, final=final) * 1e6, final * 1e6, peak * 1e6


def post_startup(folder):
    folder = Path(folder)
    expected = corner_expected_current()
    settle, final, peak = startup_figures(folder / "startup_ramp.txt", 10e-6, expected)
    settle_late, final_late, peak_late = startup_figures(folder / "startup_late.txt", 30e-6, expected)
    settle_early, final_early, peak_early = startup_figures(folder / "startup_early.txt", 10e-6, expected)
    print(f"settle_us = {settle:.4f}")
    print(f"i10_final_ua = {final:.5f}")
    print(f"i10_peak_ua = {peak:.5f}")
    print(f"settle_late_us = {settle_late:.4f}")
    print(f"i10_late_final_ua = {final_late:.5f}")
    print(f"i10_late_peak_ua = {peak_late:.5f}")
    print(f"settle_early_us = {settle_early:.4f}")
    print(f"i10_early_final_ua = {final_early:.5f}")
    print(f"i10_early_peak_ua = {peak_early:.5f}")


def post_slowramp(folder):
    settle, final, _ = startup_figures(Path(folder) / "startup_slow.txt", 10e-3, corner_expected_current())
    print(f"settle_slow_us = {settle:.4f}")
    print(f"i10_slow_final_ua = {final:.5f}")


# power cycle: regulation before the supply falls at 30 us, the return ramp ends at 61 us
CYCLE_DOWN = 30e-6
CYCLE_RETURN_END = 61e-6
CYCLE_WINDOW = 5e-6
CYCLE_OFF_LEVEL = 0.05


def cycle_figures(time, current, down, return_end, window=CYCLE_WINDOW, tolerance=0.01):
    """I10 before the supply falls, settling within tolerance of that value after the return ramp, and I10
    at the end, in uA and us.

    The band is held to the value before the power-down, not to the final value, so an output that comes
    back at another level or rests at zero has its last sample outside the band and counts as unsettled to
    the end of the run.
    """
    before = window_mean(time, current, down, window)
    if before <= 0:
        raise MeasurementError(f"I10 is {before * 1e6:.4g} uA before the power-down")
    if time[-1] <= return_end:
        raise MeasurementError("the run ends before the supply returns")
    settle = settling_time(time, current, return_end, tolerance, final=before)
    return before * 1e6, settle * 1e6, final_value(time, current, 2e-6) * 1e6


def post_powercycle(folder):
    table = read_table(Path(folder) / "powercycle.txt")
    time = column(table, "time")

    # a supply that never went down makes the run say nothing of the restart
    supply = column(table, "v(vdda)")
    off = [value for t, value in zip(time, supply) if CYCLE_DOWN + 2e-6 <= t <= CYCLE_DOWN + 20e-6]
    if not off or max(off) > CYCLE_OFF_LEVEL:
        raise MeasurementError("vdda is not at 0 V through the power-down")

    before, settle, final = cycle_figures(time, column(table, "i(vm10)"), CYCLE_DOWN, CYCLE_RETURN_END)
    print(f"vdda_off_v = {max(off):.4f}")
    print(f"i10_before_ua = {before:.5f}")
    print(f"settle_cycle_us = {settle:.4f}")
    print(f"i10_cycle_final_ua = {final:.5f}")


# supply steps of the headroom bench: the corner's supply until the first window end, then 30 us levels
HEADROOM_REFERENCE_END = 100e-6
HEADROOM_STEP = 30e-6
HEADROOM_WINDOW = 10e-6
HEADROOM_TOLERANCE = 0.002
# 2.8 V down to 1.8 V, then 1.85 V back up to 2.8 V
HEADROOM_FALLING_STEPS = 21
HEADROOM_RISING_STEPS = 20


def window_mean(time, signal, end, window):
    """Mean of the samples in the window seconds before end."""
    values = [value for t, value in zip(time, signal) if end - window <= t <= end]
    if not values:
        raise MeasurementError(f"no samples before {end * 1e6:.1f} us")
    return sum(values) / len(values)


def headroom_levels(time, supply, current):
    """Supply level and mean current at the end of each step, the corner's own supply first."""
    if len(time) != len(supply) or len(time) != len(current) or len(time) < 2:
        raise MeasurementError("waveform too short or ragged")
    levels = []
    end = HEADROOM_REFERENCE_END
    while end <= time[-1] + 1e-9:
        levels.append((window_mean(time, supply, end, HEADROOM_WINDOW), window_mean(time, current, end, HEADROOM_WINDOW)))
        end += HEADROOM_STEP
    if len(levels) < 2:
        raise MeasurementError("the run holds no supply step")
    return levels


def last_in_window(reference, steps, tolerance):
    """Supply of the last step before the first whose current leaves tolerance of the reference, or None."""
    last = None
    for supply, current in steps:
        if abs(current / reference - 1) > tolerance:
            break
        last = supply
    return last


def lowest_supply(levels, tolerance=HEADROOM_TOLERANCE):
    """Lowest step down to which every step keeps the current within tolerance of the reference."""
    lowest = last_in_window(levels[0][1], levels[1:], tolerance)
    if lowest is None:
        raise MeasurementError("the current leaves its window at the first step")
    return lowest


def lowest_rising_supply(reference, steps, tolerance=HEADROOM_TOLERANCE):
    """Lowest step of a rising staircase from which every later step keeps the current within tolerance."""
    lowest = last_in_window(reference, reversed(steps), tolerance)
    if lowest is None:
        raise MeasurementError("the current is not back in its window at the top step")
    return lowest


def headroom_figures(levels):
    """Lowest supply on the falling and on the rising staircase, each with a flag for a figure clipped at the bottom step.

    The bottom step closes the falling staircase and opens the rising one.
    """
    if len(levels) != 1 + HEADROOM_FALLING_STEPS + HEADROOM_RISING_STEPS:
        raise MeasurementError(f"{len(levels) - 1} supply steps, the deck holds "
                               f"{HEADROOM_FALLING_STEPS + HEADROOM_RISING_STEPS}")
    falling = levels[:1 + HEADROOM_FALLING_STEPS]
    rising = levels[HEADROOM_FALLING_STEPS:]
    bottom = falling[-1][0]
    falling_v = lowest_supply(falling)
    rising_v = lowest_rising_supply(levels[0][1], rising)
    return {
        "vdd_min_falling_v": falling_v,
        "vdd_min_rising_v": rising_v,
        "vdd_min_falling_clipped": int(falling_v == bottom),
        "vdd_min_rising_clipped": int(rising_v == bottom),
    }


def post_headroom(folder):
    table = read_table(Path(folder) / "headroom.txt")
    levels = headroom_levels(column(table, "time"), column(table, "v(supply)"), column(table, "i(vm10)"))
    for supply, current in levels:
        print(f"  {supply:.3f} V: I10 {current * 1e6:.4f} uA")
    figures = headroom_figures(levels)
    for direction in ("falling", "rising"):
        if figures[f"vdd_min_{direction}_clipped"]:
            print(f"the {direction} supply regulates down to the bottom step, so its figure is an upper bound")
    figures["vdd_min_v"] = max(figures["vdd_min_falling_v"], figures["vdd_min_rising_v"])
    print(f"i10_reference_ua = {levels[0][1] * 1e6:.5f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if name.endswith("_v") else f"{name} = {value}")


CODES = 128


def code_steps_pct(current):
    """I10 step from each code to the next, in percent of the lower code's I10.

    A higher code taps more of the string, so I10 falls and a healthy step is positive.
    """
    return [(low - high) / low * 100 for low, high in zip(current, current[1:])]


def code_sweep_figures(steps):
    if not steps:
        raise MeasurementError("no code step")
    largest = max(range(len(steps)), key=lambda code: abs(steps[code]))
    return {"nonmonotonic_steps": sum(1 for step in steps if step <= 0), "largest_step_pct": abs(steps[largest]),
            "largest_step_code": largest, "smallest_step_pct": min(steps)}


def gray(order):
    return order ^ (order >> 1)


def sweep_by_code(orders, values):
    """Values at the whole points of a sweep in Gray order, put back in the order of their codes.

    The points between them carry the changing bit on its way and are left out.
    """
    whole = [(round(order), value) for order, value in zip(orders, values) if abs(order - round(order)) < 1e-6]
    if [order for order, _ in whole] != list(range(CODES)):
        raise MeasurementError(f"the sweep ran {len(whole)} whole points, not the orders 0 to {CODES - 1}")
    by_code = {gray(order): value for order, value in whole}
    return [by_code[code] for code in range(CODES)]


def post_code_sweep(folder):
    table = read_table(Path(folder) / "code_sweep.txt")
    orders = column(table, "v(order)")
    current = sweep_by_code(orders, column(table, "i(vm10)"))

    # every code must regulate, or its I10 says nothing of the string
    fbs, vrefs = (sweep_by_code(orders, column(table, name)) for name in ("v(xdut.fb)", "v(vref)"))
    for code, (fb, vref) in enumerate(zip(fbs, vrefs)):
        if abs(fb / vref - 1) > RESISTOR_TOLERANCE:
            raise MeasurementError(f"fb sits at {fb:.4g} V at code {code}, not at vref {vref:.4g} V")

    steps = code_steps_pct(current)
    for code, step in enumerate(steps):
        if step <= 0:
            print(f"  code {code} to {code + 1}: I10 {current[code] * 1e6:.5f} to {current[code + 1] * 1e6:.5f} uA")
    print(f"i10_code0_ua = {current[0] * 1e6:.5f}")
    print(f"i10_code127_ua = {current[-1] * 1e6:.5f}")
    for name, value in code_sweep_figures(steps).items():
        print(f"{name} = {value:.5f}" if isinstance(value, float) else f"{name} = {value}")

POSTS = {
    "headroom": post_headroom,
    "loop": post_loop,
    "trim_loop": post_trim_loop,
    "code_sweep": post_code_sweep,
    "noise": post_noise,
    "startup": post_startup,
    "slowramp": post_slowramp,
    "powercycle": post_powercycle,
    "ota": post_ota,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: measure.py {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"measuring {argv[1]} in {folder}")
    try:
        POSTS[argv[1]](folder)
    except MeasurementError as error:
        print(f"measurement failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
