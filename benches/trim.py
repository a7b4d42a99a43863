#!/usr/bin/env python3
"""Amris trim bench"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

BITS = 7
TOP_CODE = 2 ** BITS - 1
TARGET = 10e-6
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
RANGE_ENDS = (-40.0, 125.0)

# search timing: the first trial after the supply ramp, then one trial per code
RAMP = 10e-6
LOGIC_RISE = 100e-9

# Longest time steps, tried in turn. The bias starts up during the supply ramp, and steps of 200 ns
# there stopped with 'timestep too small' at -40 C, so a run that stops so is repeated with shorter ones.
MAX_STEPS = (50e-9, 20e-9, 10e-9)
POWER_UP = 20e-6
TRIAL = 5e-6
WINDOW = 1e-6
EDGE = 2e-9
EDGE_DELAY = 10e-9
CHECKED = 4

# held code after a power-up, the code step, then vdda off for 20 us and back with the code held
HELD_RUN = 30e-6
STEP_CODES = 16
STEP_AT = (40e-6, 70e-6)
CYCLE_DOWN = 80e-6
CYCLE_FALL = 1e-6
CYCLE_OFF = 20e-6
CYCLE_RETURN_END = CYCLE_DOWN + CYCLE_FALL + CYCLE_OFF + RAMP
SETTLE_RUN = 135e-6
SETTLE_TOLERANCE = 0.01

NUMBER = r"([-+0-9.eE]+)"
TRIAL_LINE = re.compile(rf"^(trial|check) {NUMBER} i10 {NUMBER} i1 {NUMBER}\s*$", re.MULTILINE)
CHOSEN_LINE = re.compile(rf"^chosen {NUMBER}\s*$", re.MULTILINE)
HELD_LINE = re.compile(rf"^held {NUMBER} C {NUMBER} V code {NUMBER} i10 {NUMBER} i1 {NUMBER} fb {NUMBER}\s*$",
                       re.MULTILINE)
SETTLE_LINE = re.compile(rf"^settle {NUMBER} C {NUMBER} V code {NUMBER} step {NUMBER} idd {NUMBER} iddd {NUMBER} "
                         rf"i10 {NUMBER} i1 {NUMBER} fb {NUMBER}\s*$", re.MULTILINE)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open|failed!|Undefined parameter", re.MULTILINE)


class TrimError(Exception):
    pass


class TimestepError(TrimError):
    pass


# deck steps

def seconds(value):
    return f"{value:.9g}"


def bit_level(variable, bit, vddd):
    """Control expression for the level of one code pin, from a code held in an ngspice vector."""
    return f"{vddd:g} * (floor({variable} / {2 ** bit}) - 2 * floor({variable} / {2 ** (bit + 1)}))"


def set_code(variable, vddd, edge=False):
    """Control lines that put the code held in an ngspice variable on the pins.

    Without an edge the pins rise with vddd, before the supply ramp. With one, a paused run moves
    each pin from its present level with a 2 ns edge that starts 10 ns after the pause, because an
    edge at the pause itself stopped the run with 'timestep too small'.
    """
    lines = []
    for bit in range(BITS):
        lines.append(f"let new{bit} = {bit_level(variable, bit, vddd)}")
    if edge:
        lines += [f"let edge_start = time[length(time) - 1] + {seconds(EDGE_DELAY)}",
                  f"let edge_end = edge_start + {seconds(EDGE)}"]
    for bit in range(BITS):
        if edge:
            lines.append(f"alter @vtrim{bit}[pwl] = [ 0 $&old{bit} $&edge_start $&old{bit} $&edge_end $&new{bit} ]")
        else:
            lines.append(f"alter @vtrim{bit}[pwl] = [ 0 0 {seconds(LOGIC_RISE)} $&new{bit} ]")
        lines.append(f"let old{bit} = new{bit}")
    return lines


def power_up(vdd, temp, cycle=False):
    """Control lines that set the supply level and temperature of the next power-up, and with cycle the
    supply's fall, 20 us at 0 V and return after the code step."""
    levels = f"0 0 {seconds(RAMP)} {vdd:g}"
    if cycle:
        off = CYCLE_DOWN + CYCLE_FALL
        levels += (f" {seconds(CYCLE_DOWN)} {vdd:g} {seconds(off)} 0 {seconds(off + CYCLE_OFF)} 0"
                   f" {seconds(CYCLE_RETURN_END)} {vdd:g}")
    return [f"option temp={temp:g}", f"alter @vsupply[pwl] = [ {levels} ]"]


def measure_trial(end, name):
    start = seconds(end - WINDOW)
    return [
        f"meas tran i10now avg i(vm10) from={start} to={seconds(end)}",
        f"meas tran i1now avg i(vm1) from={start} to={seconds(end)}",
        f"echo \"{name} $&{name} i10 $&i10now i1 $&i1now\"",
    ]


def search_steps(vddd, max_step):
    """Successive approximation on I10 at 27 C and 3.3 V, then the codes around its result."""
    lines = [
        f"echo \"search at {TRIM_TEMP:g} C, {TRIM_VDD:g} V, vddd {vddd:g} V\"",
        *power_up(TRIM_VDD, TRIM_TEMP),
        f"let target = {TARGET:g}",
        "let code = 0",
        f"let trial = {2 ** (BITS - 1)}",
        *set_code("trial", vddd),
    ]

    # most significant bit after the power-up
    time = POWER_UP
    lines += [f"stop when time = {seconds(time)}",
              f"tran 50n 1m 0 {seconds(max_step)} uic",
              *measure_trial(time, "trial"),
              "if i10now > target", "  let code = trial", "end"]

    # each lower bit, kept while I10 stays above the target
    for bit in range(BITS - 2, -1, -1):
        lines += [f"let trial = code + {2 ** bit}", *set_code("trial", vddd, edge=True)]
        time += TRIAL
        lines += [f"stop when time = {seconds(time)}", "resume", *measure_trial(time, "trial"),
                  "if i10now > target", "  let code = trial", "end"]

    # the codes around the result, both sides of the target
    lines += ["let base = code - 1", "if base < 0", "  let base = 0", "end",
              f"if base > {TOP_CODE - CHECKED + 1}", f"  let base = {TOP_CODE - CHECKED + 1}", "end"]
    for offset in range(CHECKED):
        lines += [f"let check = base + {offset}", *set_code("check", vddd, edge=True)]
        time += TRIAL
        lines += [f"stop when time = {seconds(time)}", "resume", *measure_trial(time, "check"),
                  f"let found{offset} = abs(i10now - target)"]

    # the checked code nearest the target
    lines += ["let chosen = base", "let nearest = found0"]
    for offset in range(1, CHECKED):
        lines += [f"if found{offset} < nearest", f"  let nearest = found{offset}",
                  f"  let chosen = base + {offset}", "end"]
    # keep the code as a shell variable, because each analysis starts a new plot of vectors
    lines += ["echo \"chosen $&chosen\"", "set chosen = \"$&chosen\"", "delete all"]
    return lines


def held_steps(temps, vdd, vddd, max_step):
    """Power-ups with the chosen code held, at each temperature."""
    lines = []
    for temp in temps:
        start = seconds(HELD_RUN - 5e-6)
        lines += [
            f"echo \"holding the code at {temp:g} C, {vdd:g} V\"",
            *power_up(vdd, temp),
            "let chosen = $chosen",
            *set_code("chosen", vddd),
            f"tran 50n {seconds(HELD_RUN)} 0 {seconds(max_step)} uic",
            f"meas tran i10held avg i(vm10) from={start} to={seconds(HELD_RUN)}",
            f"meas tran i1held avg i(vm1) from={start} to={seconds(HELD_RUN)}",
            f"meas tran fbheld avg v(xdut.fb) from={start} to={seconds(HELD_RUN)}",
            f"echo \"held {temp:g} C {vdd:g} V code $chosen i10 $&i10held i1 $&i1held fb $&fbheld\"",
        ]
    return lines


def settle_steps(temp, vdd, vddd, max_step):
    """Power-up with the chosen code, a step of 16 codes and back, then a power cycle with the code held."""
    first, second = STEP_AT
    start = seconds(first - 5e-6)
    lines = [
        f"echo \"power-up, code step and power cycle at {temp:g} C, {vdd:g} V\"",
        *power_up(vdd, temp, cycle=True),
        "let chosen = $chosen",
        f"let step = chosen + {STEP_CODES}",
        f"if step > {TOP_CODE}", f"  let step = chosen - {STEP_CODES}", "end",
        "set stepcode = \"$&step\"",
    ]
    for bit in range(BITS):
        lines += [
            f"let held{bit} = {bit_level('chosen', bit, vddd)}",
            f"let moved{bit} = {bit_level('step', bit, vddd)}",
            f"alter @vtrim{bit}[pwl] = [ 0 0 {seconds(LOGIC_RISE)} $&held{bit} {seconds(first)} $&held{bit} "
            f"{seconds(first + EDGE)} $&moved{bit} {seconds(second)} $&moved{bit} {seconds(second + EDGE)} $&held{bit} ]",
        ]
    lines += [
        f"tran 20n {seconds(SETTLE_RUN)} 0 {seconds(max_step)} uic",
        "wrdata trim_settle.txt i(vm10)",
        f"meas tran idd avg i(vsupply) from={start} to={seconds(first)}",
        f"meas tran iddd avg i(vlogic) from={start} to={seconds(first)}",
        f"meas tran i10held avg i(vm10) from={start} to={seconds(first)}",
        f"meas tran i1held avg i(vm1) from={start} to={seconds(first)}",
        f"meas tran fbheld avg v(xdut.fb) from={start} to={seconds(first)}",
        f"echo \"settle {temp:g} C {vdd:g} V code $chosen step $stepcode idd $&idd iddd $&iddd "
        f"i10 $&i10held i1 $&i1held fb $&fbheld\"",
    ]
    return lines


def deck_text(header, netlist, steps, name="trim"):
    """Deck of a template in benches/, its steps line filled with the control lines."""
    text = (ROOT / "benches" / f"{name}.spice").read_text()
    marker = f"${name.upper()}_STEPS"
    if text.count(marker) != 1:
        raise TrimError(f"{name}.spice has no single {marker} line")
    return (text.replace(marker, "\n".join(["set numdgt=10", *steps]))
            .replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
            .replace("$ROOT", str(ROOT)))


# log reading

def read_trials(text):
    """Search trials and checked codes of a log, each as (code, i10, i1) in A."""
    trials, checks = [], []
    for kind, code, i10, i1 in TRIAL_LINE.findall(text):
        record = (whole(code), float(i10), float(i1))
        (trials if kind == "trial" else checks).append(record)
    return trials, checks


def whole(word):
    value = float(word)
    if value != int(value):
        raise TrimError(f"code {word} is not a whole number")
    return int(value)


def search_result(trials):
    """Code that the successive approximation reaches, after checking that each trial followed the last."""
    if len(trials) != BITS:
        raise TrimError(f"the search ran {len(trials)} trials, not {BITS}")
    code = 0
    for bit, (trial, i10, _) in zip(range(BITS - 1, -1, -1), trials):
        if trial != code + 2 ** bit:
            raise TrimError(f"trial {trial} does not follow code {code} at bit {bit}")
        if i10 > TARGET:
            code = trial
    return code


def checked_codes(code):
    base = min(max(code - 1, 0), TOP_CODE - CHECKED + 1)
    return list(range(base, base + CHECKED))


def nearest_code(checks):
    """Checked code whose I10 lies nearest the target."""
    if not checks:
        raise TrimError("no code was checked")
    return min(checks, key=lambda record: abs(record[1] - TARGET))[0]


def code_steps(checks):
    """I10 steps between neighbouring checked codes, in percent of the lower code's I10.

    I10 falls as the code rises, so a healthy step is positive.
    """
    return [((low, high), (i_low - i_high) / i_low * 100)
            for (low, i_low, _), (high, i_high, _) in zip(checks, checks[1:])]


def step_figures(checks, code):
    """Largest step beside the code, and the count of steps that do not fall, over the checked codes."""
    steps = code_steps(checks)
    beside = [abs(step) for (low, high), step in steps if code in (low, high)]
    if not beside:
        raise TrimError(f"code {code} has no checked neighbour")
    return max(beside), sum(1 for _, step in steps if step <= 0)


def other_ends(temp):
    """Temperatures measured with the code held: the corner's own, then each end of the range it is not at."""
    return [temp] + [end for end in RANGE_ENDS if abs(end - temp) > 1e-6]


def held_temperatures(temp, sample):
    """Temperatures of the held runs, only the corner's own for a mismatch sample, whose row reads nothing else."""
    return [temp] if sample else other_ends(temp)


def read_held(text):
    return [tuple(float(word) for word in match) for match in HELD_LINE.findall(text)]


def trim_error_pct(held):
    """Largest distance of I10 from the target over the held runs, in percent."""
    if not held:
        raise TrimError("no held-code run")
    return max(abs(i10 / TARGET - 1) for _, _, _, i10, _, _ in held) * 100


def check_regulation(fb, vref, where):
    if abs(fb / vref - 1) > measure.RESISTOR_TOLERANCE:
        raise TrimError(f"fb sits at {fb:.4g} V {where}, not at vref {vref:g} V")


def search_figures(text, vref):
    """Code, its steps and the checks that the deck's choice follows the measured currents."""
    trials, checks = read_trials(text)
    code = search_result(trials)
    expected = checked_codes(code)
    if [record[0] for record in checks] != expected:
        raise TrimError(f"checked codes {[record[0] for record in checks]}, expected {expected}")
    chosen = nearest_code(checks)
    printed = CHOSEN_LINE.findall(text)
    if len(printed) != 1 or whole(printed[0]) != chosen:
        raise TrimError(f"the deck chose {printed}, the currents give {chosen}")

    # the same code read twice, after different histories, shows how well each trial settled
    repeated = [(i10, next(i for c, i, _ in checks if c == trial)) for trial, i10, _ in trials
                if trial in expected]
    settle_ppm = max((abs(first / again - 1) * 1e6 for first, again in repeated), default=0.0)
    step, falling = step_figures(checks, chosen)
    return {"trim_code": chosen, "search_code": code, "trim_step_pct": step, "trim_nonmonotonic": falling,
            "trial_repeat_ppm": settle_ppm}


def settling_after(time, signal, start, end):
    """Settling time within 1% of the value at the end of the segment from start to end, in s."""
    segment = [(t, value) for t, value in zip(time, signal) if start <= t <= end]
    if len(segment) < 2:
        raise TrimError(f"no samples from {start * 1e6:g} us to {end * 1e6:g} us")
    times, values = [t for t, _ in segment], [value for _, value in segment]
    final = measure.final_value(times, values, WINDOW)
    if final < measure.DEAD_SHARE * TARGET:
        return end - start
    return measure.settling_time(times, values, start, SETTLE_TOLERANCE, final=final)


def settle_figures(folder):
    table = measure.read_table(Path(folder) / "trim_settle.txt")
    time = measure.column(table, "time")
    current = measure.column(table, "i(vm10)")
    first, second = STEP_AT
    before = measure.window_mean(time, current, first, WINDOW)
    after = measure.window_mean(time, current, second, WINDOW)
    cycle_before, cycle_settle, cycle_final = measure.cycle_figures(time, current, CYCLE_DOWN, CYCLE_RETURN_END)
    return {
        "codestep_pct": abs(after / before - 1) * 100 if before else 0.0,
        "settle_us": settling_after(time, current, RAMP, first) * 1e6,
        "codestep_settle_us": max(settling_after(time, current, first, second),
                                  settling_after(time, current, second, CYCLE_DOWN)) * 1e6,
        "i10_before_cycle_ua": cycle_before,
        "settle_cycle_us": cycle_settle,
        "i10_cycle_final_ua": cycle_final,
    }


# run

def run_deck(folder, steps, max_step, name="trim"):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(measure.environment("SIGNOFF_HEADER"), measure.environment("SIGNOFF_NETLIST"), steps, name))
    print(f"running {deck.name} in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, errors="replace")
    text = (done.stdout + done.stderr).replace("\0", "")
    (folder / f"{name}.log").write_text(text)

    # A deck whose last analysis stopped on the time step also exits with an error, as a sample's deck
    # that holds the code once does, so the time step is read before the exit code.
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if any("Timestep too small" in line for line in errors):
        # the log of the stopped deck is kept under its own name; its error text is not echoed, since
        # the run that gives the figures is the next one, at a shorter step, which must itself be clean
        kept = folder / f"{name}_{max_step * 1e9:g}ns.log"
        (folder / f"{name}.log").rename(kept)
        raise TimestepError(f"the deck stopped on the time step, log kept as {kept.name}")
    if done.returncode != 0:
        raise TrimError(f"ngspice stopped with exit code {done.returncode}")
    if errors:
        raise TrimError(f"ngspice reported: {errors[0]}")
    return text


def run_shortening(folder, steps_at, name="trim"):
    """Log of a deck whose steps come from steps_at(longest step), run again with shorter time steps while it
    stops on the time step."""
    for max_step in MAX_STEPS:
        print(f"longest time step {max_step * 1e9:g} ns", flush=True)
        try:
            return run_deck(folder, steps_at(max_step), max_step, name)
        except TimestepError as error:
            print(error, flush=True)
    raise TrimError(f"the deck stopped on the time step down to {MAX_STEPS[-1] * 1e9:g} ns")


def simulate(folder, mode, vdd, temp, vddd, sample=False):
    """Log of the search deck with its held runs or its settle run."""
    if mode == "search":
        return run_shortening(folder, lambda max_step: search_steps(vddd, max_step)
                              + held_steps(held_temperatures(temp, sample), vdd, vddd, max_step))
    return run_shortening(folder, lambda max_step: search_steps(vddd, max_step)
                          + settle_steps(temp, vdd, vddd, max_step))


def main(argv):
    if len(argv) != 2 or argv[1] not in ("search", "settle"):
        print("usage: trim.py {search,settle}", file=sys.stderr)
        return 2
    try:
        folder = Path(measure.environment("SIGNOFF_DIR"))
        vdd = float(measure.environment("SIGNOFF_VDD"))
        temp = float(measure.environment("SIGNOFF_TEMP"))
        vref = float(measure.environment("SIGNOFF_VREF"))
        vddd = float(measure.environment("SIGNOFF_VDDD"))
        seed = os.environ.get("SIGNOFF_SEED", "")
        print(f"trim bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {measure.environment('SIGNOFF_PROCESS')}, "
              f"{vdd:g} V, {temp:g} C, vddd {vddd:g} V" + (f", mismatch seed {seed}" if seed else ""), flush=True)

        text = simulate(folder, argv[1], vdd, temp, vddd, sample=bool(seed))
        figures = search_figures(text, vref)
        for trial, i10, _ in read_trials(text)[0]:
            print(f"  trial {trial:3d}: I10 {i10 * 1e6:.5f} uA")

        if argv[1] == "search":
            held = read_held(text)
            expected = held_temperatures(temp, bool(seed))
            if [round(row[0], 6) for row in held] != [round(t, 6) for t in expected]:
                raise TrimError(f"held runs at {[row[0] for row in held]} C, expected {expected}")
            for held_temp, held_vdd, code, i10, i1, fb in held:
                check_regulation(fb, vref, f"at {held_temp:g} C")
                if whole(str(code)) != figures["trim_code"]:
                    raise TrimError(f"held code {code:g} is not the chosen {figures['trim_code']}")
                print(f"  held at {held_temp:g} C, {held_vdd:g} V: I10 {i10 * 1e6:.5f} uA, I1 {i1 * 1e6:.6f} uA")
            own = held[0]
            figures.update({"i10_trimmed_ua": own[3] * 1e6, "i1_trimmed_ua": own[4] * 1e6})
            if not seed:
                figures["i10_trim_error_pct"] = trim_error_pct(held)
        else:
            rows = [tuple(float(word) for word in match) for match in SETTLE_LINE.findall(text)]
            if len(rows) != 1:
                raise TrimError(f"{len(rows)} settle lines in the log")
            # a dead or wandering macro shows in the rows on these figures, so fb is printed, not judged
            _, _, _, step, idd, iddd, i10, i1, fb = rows[0]
            figures.update(settle_figures(folder))
            figures.update({"step_code": step, "i10_final_ua": i10 * 1e6, "i1_final_ua": i1 * 1e6,
                            "fb_final_v": fb, "iq_ua": (-idd - iddd - i10 - i1) * 1e6})

        for name, value in figures.items():
            print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")
    except (TrimError, measure.MeasurementError) as error:
        print(f"trim bench failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
