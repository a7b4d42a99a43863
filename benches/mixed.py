#!/usr/bin/env python3
"""Amris mixed run of the trim register and the variant"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import trim  # noqa: E402

BITS = trim.BITS
MIDDLE = 2 ** (BITS - 1)
SOURCES = [ROOT / "benches" / "mixed_reg.sv", ROOT / "rtl" / "amris_trim_reg.sv"]
COMPILED = "amris_trim_reg.vvp"

# tester timing: reset released after the supply ramp with sclk stopped, then two pulses
RELEASE = 11e-6
RELEASE_PULSES = (11.5e-6, 11.6e-6)
PERIOD = 100e-9
EDGE = trim.EDGE
EDGE_DELAY = trim.EDGE_DELAY

# search timing, one write and its settling per trial, as in the trim bench
POWER_UP = trim.POWER_UP
TRIAL = trim.TRIAL
WINDOW = trim.WINDOW
AFTER_LOAD = 25e-6

NUMBER = trim.NUMBER
WRITE_LINE = re.compile(rf"^write {NUMBER} at {NUMBER}\s*$", re.MULTILINE)
LOADED_LINE = re.compile(rf"^loaded {NUMBER} at {NUMBER} i10 {NUMBER} i1 {NUMBER}\s*$", re.MULTILINE)


class MixedError(trim.TrimError):
    pass


# deck steps

def pulse_points(rises, high):
    """PWL points of pulses of half a period at the given rise times, low before and after."""
    points = [("0", "0")]
    for rise in rises:
        points += [(rise, "0"), (f"{rise} + {EDGE:g}", high),
                   (f"{rise} + {PERIOD / 2:g}", high), (f"{rise} + {PERIOD / 2 + EDGE:g}", "0")]
    return points


def pwl_lines(source, points):
    """Control lines that give a source its PWL points, each time an expression of ngspice vectors."""
    lines, values = [], []
    for index, (time, level) in enumerate(points):
        lines += [f"let pt{index} = {time}", f"let pv{index} = {level}"]
        values.append(f"$&pt{index} $&pv{index}")
    return lines + [f"alter @{source}[pwl] = [ {' '.join(values)} ]"]


def release_steps(vddd):
    """Reset released with sclk stopped, then two pulses with load low, before the run starts."""
    rst = [("0", "0"), (f"{RELEASE:g}", "0"), (f"{RELEASE + EDGE:g}", f"{vddd:g}")]
    return (pwl_lines("vrst", rst) + pwl_lines("vsclk", pulse_points([f"{t:g}" for t in RELEASE_PULSES], f"{vddd:g}"))
            + pwl_lines("vsdi", [("0", "0"), ("1", "0")]) + pwl_lines("vload", [("0", "0"), ("1", "0")]))


def write_steps(variable, vddd):
    """Control lines that shift in the code held in an ngspice vector, most significant bit first, and load it.

    Each data bit is set half a period before the rising edge that samples it and held half a period after,
    and load is high for the one pulse after the seventh bit.
    """
    lines = ["let start = time[length(time) - 1] + " + f"{EDGE_DELAY:g}", f"echo \"write $&{variable} at $&start\""]
    rises = [f"start + {k * PERIOD + PERIOD / 2:g}" for k in range(BITS + 1)]

    # data bits, each from the start of its period
    sdi = [("0", "0")]
    previous = "0"
    for k, bit in enumerate(range(BITS - 1, -1, -1)):
        lines.append(f"let level{k} = {trim.bit_level(variable, bit, vddd)}")
        begin = f"start + {k * PERIOD:g}"
        sdi += [(begin, previous), (f"{begin} + {EDGE:g}", f"level{k}")]
        previous = f"level{k}"
    end = f"start + {BITS * PERIOD:g}"
    sdi += [(end, previous), (f"{end} + {EDGE:g}", "0")]

    load = [("0", "0"), (end, "0"), (f"{end} + {EDGE:g}", f"{vddd:g}"),
            (f"start + {(BITS + 1) * PERIOD:g}", f"{vddd:g}"), (f"start + {(BITS + 1) * PERIOD + EDGE:g}", "0")]
    return (lines + pwl_lines("vsclk", pulse_points(rises, f"{vddd:g}")) + pwl_lines("vsdi", sdi)
            + pwl_lines("vload", load))


def search_steps(vddd, max_step):
    """Successive approximation on I10 through the register, then the codes around its result."""
    lines = [*release_steps(vddd), f"let target = {trim.TARGET:g}", "let code = 0", f"let trial = {MIDDLE}"]

    # the reset code, before any write
    time = POWER_UP
    lines += [f"stop when time = {trim.seconds(time)}", f"tran 50n 1m 0 {trim.seconds(max_step)} uic",
              f"meas tran i10now avg i(vm10) from={trim.seconds(time - WINDOW)} to={trim.seconds(time)}",
              f"meas tran i1now avg i(vm1) from={trim.seconds(time - WINDOW)} to={trim.seconds(time)}",
              "echo \"reset i10 $&i10now i1 $&i1now\""]

    # each bit, kept while I10 stays above the target
    for bit in range(BITS - 1, -1, -1):
        if bit < BITS - 1:
            lines.append(f"let trial = code + {2 ** bit}")
        lines += write_steps("trial", vddd)
        time += TRIAL
        lines += [f"stop when time = {trim.seconds(time)}", "resume", *trim.measure_trial(time, "trial"),
                  "if i10now > target", "  let code = trial", "end"]

    # the codes around the result
    lines += ["let base = code - 1", "if base < 0", "  let base = 0", "end",
              f"if base > {trim.TOP_CODE - trim.CHECKED + 1}", f"  let base = {trim.TOP_CODE - trim.CHECKED + 1}", "end"]
    for offset in range(trim.CHECKED):
        lines += [f"let check = base + {offset}", *write_steps("check", vddd)]
        time += TRIAL
        lines += [f"stop when time = {trim.seconds(time)}", "resume", *trim.measure_trial(time, "check"),
                  f"let found{offset} = abs(i10now - target)"]

    # the checked code nearest the target, loaded last
    lines += ["let chosen = base", "let nearest = found0"]
    for offset in range(1, trim.CHECKED):
        lines += [f"if found{offset} < nearest", f"  let nearest = found{offset}", f"  let chosen = base + {offset}",
                  "end"]
    lines += ["echo \"chosen $&chosen\"", *write_steps("chosen", vddd)]
    time += AFTER_LOAD
    lines += [f"stop when time = {trim.seconds(time)}", "resume",
              f"meas tran i10last avg i(vm10) from={trim.seconds(time - WINDOW)} to={trim.seconds(time)}",
              f"meas tran i1last avg i(vm1) from={trim.seconds(time - WINDOW)} to={trim.seconds(time)}",
              "echo \"loaded $&chosen at $&start i10 $&i10last i1 $&i1last\"",
              "wrdata mixed.txt i(vm10) i(vm1) v(sdo) " + " ".join(f"v(trim{bit})" for bit in range(BITS))]
    return lines


# register build

def compile_register(folder):
    """The register and its wrapper compiled by Icarus into the run folder."""
    if shutil.which("iverilog") is None:
        raise MixedError("iverilog is not on PATH")
    command = ["iverilog", "-g2012", "-o", str(folder / COMPILED), *map(str, SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not (folder / COMPILED).is_file():
        raise MixedError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    print(f"compiled {COMPILED} from {', '.join(source.name for source in SOURCES)}", flush=True)


# waveform reading

def code_at(table, time, vddd):
    """Code on the trim pins and the level of sdo at a time, each bit judged against half of vddd."""
    times = measure.column(table, "time")
    index = next((i for i, t in enumerate(times) if t >= time), None)
    if index is None:
        raise MixedError(f"the run ends before {time * 1e6:.3f} us")
    levels = [measure.column(table, f"v(trim{bit})")[index] for bit in range(BITS)]
    sdo = measure.column(table, "v(sdo)")[index]
    return sum(2 ** bit for bit, level in enumerate(levels) if level > vddd / 2), int(sdo > vddd / 2)


def check_register(table, writes, vddd):
    """The code after reset and after each write, and the code held while shifting, as the register drove them.

    Before each load the pins still carry the last code, and after it they carry the written one, with sdo
    reading back its most significant bit.
    """
    code, sdo = code_at(table, POWER_UP, vddd)
    if (code, sdo) != (MIDDLE, 1):
        raise MixedError(f"after reset the pins read {code} with sdo {sdo}, not {MIDDLE} with sdo 1; "
                         "the register did not answer")
    held = MIDDLE
    for written, start in writes:
        during, _ = code_at(table, start + BITS * PERIOD, vddd)
        after, readback = code_at(table, start + (BITS + 1) * PERIOD + EDGE_DELAY, vddd)
        if during != held:
            raise MixedError(f"the pins moved to {during} while {written} was shifted in, before its load")
        if after != written or readback != written // MIDDLE:
            raise MixedError(f"after loading {written} the pins read {after} with sdo {readback}")
        held = written
    return len(writes)


def read_writes(text):
    return [(trim.whole(code), float(start)) for code, start in WRITE_LINE.findall(text)]


def mixed_figures(text, folder, vddd):
    trials, checks = trim.read_trials(text)
    code = trim.search_result(trials)
    if [record[0] for record in checks] != trim.checked_codes(code):
        raise MixedError(f"checked codes {[record[0] for record in checks]}, expected {trim.checked_codes(code)}")
    chosen = trim.nearest_code(checks)
    loaded = LOADED_LINE.findall(text)
    if len(loaded) != 1 or trim.whole(loaded[0][0]) != chosen:
        raise MixedError(f"the deck loaded {loaded}, the currents give {chosen}")
    writes = read_writes(text)
    if [written for written, _ in writes] != [t for t, _, _ in trials] + [c for c, _, _ in checks] + [chosen]:
        raise MixedError("the writes do not follow the trials, the checks and the chosen code")

    table = measure.read_table(Path(folder) / "mixed.txt")
    count = check_register(table, writes, vddd)
    print(f"register answered: code {MIDDLE} after reset and {count} writes read back", flush=True)

    # settling after the last load, from the edge that loads it
    time = measure.column(table, "time")
    current = measure.column(table, "i(vm10)")
    load_edge = writes[-1][1] + BITS * PERIOD + PERIOD / 2
    settle = measure.settling_time(time, current, load_edge, trim.SETTLE_TOLERANCE, window=WINDOW)
    _, _, i10, i1 = (float(word) for word in loaded[0])
    return {"mixed_code": chosen, "search_code": code, "i10_loaded_ua": i10 * 1e6, "i1_loaded_ua": i1 * 1e6,
            "settle_us": settle * 1e6}


def main():
    try:
        folder = Path(measure.environment("SIGNOFF_DIR"))
        vddd = float(measure.environment("SIGNOFF_VDDD"))
        print(f"mixed run at {os.environ.get('SIGNOFF_CORNER', '?')}: {measure.environment('SIGNOFF_PROCESS')}, "
              f"{measure.environment('SIGNOFF_VDD')} V, {measure.environment('SIGNOFF_TEMP')} C, vddd {vddd:g} V",
              flush=True)
        compile_register(folder)
        text = trim.run_shortening(folder, lambda max_step: search_steps(vddd, max_step), "mixed")
        reset = re.search(rf"^reset i10 {NUMBER} i1 {NUMBER}\s*$", text, re.MULTILINE)
        if not reset:
            raise MixedError("no reading at the reset code")
        figures = mixed_figures(text, folder, vddd)
        for trial, i10, _ in trim.read_trials(text)[0]:
            print(f"  trial {trial:3d}: I10 {i10 * 1e6:.5f} uA")
        figures = {"i10_reset_ua": float(reset.group(1)) * 1e6, **figures}
        for name, value in figures.items():
            print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")
    except (trim.TrimError, measure.MeasurementError) as error:
        print(f"mixed run failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
