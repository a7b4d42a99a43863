#!/usr/bin/env python3
"""Amris runs outside sign-off: crossings, mismatch and the resistor pin"""
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

CROSSINGS = ["ss_hot_low", "ff_hot_low", "ff_cold_low", "ff_cold_high", "sf_cold", "sf_hot", "fs_cold", "fs_hot",
             "ss_passives_bcs", "ff_passives_wcs", "tt_cold_low", "ss_cold_high"]
CROSSING_BENCHES = ["bias", "ota", "dc", "compliance", "loop", "startup", "slowramp", "powercycle", "line", "headroom",
                    "shorted"]
CROSSING_FIGURES = [
    ("bias", "ibias_ua"), ("bias", "settle_bias_us"),
    ("ota", "gain_db"), ("ota", "gm_ratio"), ("ota", "out_headroom_v"),
    ("dc", "i10_ua"), ("dc", "i1_ua"),
    ("compliance", "i10_held_ua"), ("compliance", "i1_held_ua"),
    ("loop", "pm_deg"), ("loop", "gm_db"),
    ("startup", "settle_us"), ("startup", "i10_final_ua"), ("startup", "i10_peak_ua"),
    ("startup", "settle_late_us"), ("startup", "i10_late_final_ua"),
    ("startup", "settle_early_us"), ("startup", "i10_early_final_ua"), ("startup", "i10_early_peak_ua"),
    ("slowramp", "settle_slow_us"), ("slowramp", "i10_slow_final_ua"),
    ("powercycle", "settle_cycle_us"), ("powercycle", "i10_cycle_final_ua"),
    ("line", "i10_line_pct"),
    ("headroom", "vdd_min_falling_v"), ("headroom", "vdd_min_rising_v"),
    ("shorted", "i10_short_ratio"), ("shorted", "i1_short_ratio"), ("shorted", "settle_short_us"),
    ("shorted", "dip_short_pct"), ("shorted", "settle_partial_us"), ("shorted", "above_us"),
]
# the held outputs are judged against the rows of the loaded ones
SAME_LIMITS = {"compliance.i10_held_ua": "dc.i10_ua", "compliance.i1_held_ua": "dc.i1_ua"}

# the trim variant at the same crossings, and at the level shifters' binding supplies
TRIM_CONFIG = "benches/crossings_trim.toml"
TRIM_LIMITS = ("signoff/amris_trim.toml",)
TRIM_CROSSINGS = CROSSINGS + ["sf_cold_high"]
TRIM_BENCHES = ["rstring", "trimloop", "trim", "trimsettle"]
TRIM_FIGURES = [
    ("rstring", "tc_box_ppm"), ("rstring", "rtap64_kohm"),
    ("trimloop", "pm_deg"), ("trimloop", "gm_db"),
    ("trim", "trim_code"), ("trim", "i10_trimmed_ua"), ("trim", "i1_trimmed_ua"), ("trim", "i10_trim_error_pct"),
    ("trim", "trim_step_pct"), ("trim", "trim_nonmonotonic"),
    ("trimsettle", "settle_us"), ("trimsettle", "i10_final_ua"), ("trimsettle", "codestep_settle_us"),
    ("trimsettle", "codestep_pct"), ("trimsettle", "settle_cycle_us"), ("trimsettle", "i10_cycle_final_ua"),
]

MISMATCH_CORNERS = ["typical", "slow_cold", "fast_hot"]
PIN_CORNERS = ["typical", "slow_cold", "fast_hot"]
# case, parameter that --at sets, value, unit
PIN_CASES = [("shorted to vssa", "rext", "1", "Ohm"), ("open", "rext", "1e12", "Ohm"),
             ("no reference", "vref", "0", "V")]
# partial shorts on the shorted bench, in Ohm and as fractions of R_th, two to a run
PIN_SWEEP = [("ohm", value) for value in (10e3, 20e3, 30e3, 40e3, 50e3, 60e3, 70e3, 80e3, 100e3, 120e3)] + \
            [("rth", value) for value in (0.5, 0.8, 0.9, 0.95, 1.05)]
PIN_SLOTS = ("half", "near")
PIN_WINDOW_US = 400


def limits(files=("signoff/amris.limits.toml", "signoff/amris.toml")):
    """Bounds of each figure from the locked rows and the project's rows."""
    bounds = {}
    for name in files:
        with open(ROOT / name, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if "samples" in row or row.get("stretch"):
                    continue
                if row["figure"] in bounds and "corners" in row:
                    continue
                low, high = bounds.get(row["figure"], (None, None))
                # a later row at every corner fills a side that the first row leaves open
                bounds[row["figure"]] = (low if low is not None else row.get("min"),
                                         high if high is not None else row.get("max"))
    # the twins are rows of the external-resistor macro, which the trim variant's files do not hold
    for figure, twin in SAME_LIMITS.items():
        if twin in bounds:
            bounds[figure] = bounds[twin]
    return bounds


def simulate(benches, corners, out, extra=(), config=CONFIG):
    """Run signoff sim, echo its output and return its command, source line and failed runs.

    With TABLE_ONLY=1 in the environment, nothing runs and all three are read back from the last run.
    """
    record = ROOT / out / "command.txt"
    if os.environ.get("TABLE_ONLY") == "1":
        if not record.is_file():
            raise SystemExit(f"no earlier run in {out}")
        lines = record.read_text().splitlines()
        print(f"reading the runs of {lines[0]}")
        return lines[0], lines[1], read_failures(lines[2:])
    jobs = os.environ.get("JOBS", "4")
    command, code, output, source = signoff_sim(
        [config, *benches, "--corner", ",".join(corners), "--out", str(out), "-j", jobs, *extra])
    print(output, end="", flush=True)
    if "SIGNOFF ERROR" in output:
        raise SystemExit(f"signoff sim stopped: {command}")
    source = source or "source not printed"
    failed = failed_runs(output, code)
    record.write_text("\n".join([command, source, *write_failures(failed)]) + "\n")
    return command, source, failed


def signoff_sim(arguments):
    """Run signoff sim from the project's root.

    Returns its command line, exit code, output and the last line that names the netlists, or None.
    """
    command = ["signoff", "sim", *map(str, arguments)]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    sources = [line for line in output.splitlines() if line.startswith("Not a sign-off.")]
    return " ".join(command), result.returncode, output, sources[-1] if sources else None


# one line of signoff sim for each run, "BENCH CORNER[ NAME=VALUE ...]: " and then its figures or its failure
STATUS = re.compile(r"^([A-Za-z_]\w*) ([A-Za-z_]\w*)((?: [A-Za-z_]\w*=\S+)*): (.*)$")
FIGURE_LIST = re.compile(r"^[A-Za-z_]\w*=\S+(,|$)")
EVERY_RUN = "every run"


def run_name(corner, settings):
    """Folder of a run, the corner followed by each --at setting as _NAME_VALUE."""
    return corner + "".join(f"_{name}_{value}" for name, value in (part.split("=", 1) for part in settings.split()))


def failed_runs(output, code):
    """Runs that signoff sim reported as failed, as a set of (bench, folder) pairs.

    A non-zero exit that no failed run and no missed row explains voids every run, so the
    set then holds EVERY_RUN alone.
    """
    failed, missed = set(), False
    for line in output.splitlines():
        if line.startswith("row ") and ", missed " in line:
            missed = True
        match = STATUS.match(line.strip())
        if match and not FIGURE_LIST.match(match.group(4)):
            failed.add((match.group(1), run_name(match.group(2), match.group(3))))
    if code != 0 and not failed and not missed:
        return {EVERY_RUN}
    return failed


def write_failures(failed):
    return [EVERY_RUN if run == EVERY_RUN else f"failed {run[0]} {run[1]}" for run in sorted(failed, key=str)]


def read_failures(lines):
    failed = set()
    for line in lines:
        if line == EVERY_RUN:
            failed.add(EVERY_RUN)
        elif line.startswith("failed "):
            bench, name = line.split()[1:3]
            failed.add((bench, name))
    return failed


def run_figures(folder, bench, failed):
    """Figures of one run folder, or None where signoff sim reported the run as failed."""
    if EVERY_RUN in failed or (bench, folder.name) in failed:
        return None
    return figures(folder)


def figures(folder):
    """Every 'name = number' line that a run and its post, or a command bench, printed."""
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return values


def run_folders(out, bench, corner, samples=False):
    """The run folder of one bench at one corner, or its mismatch samples' folders."""
    base = ROOT / out / "spec" / bench
    # a deck leaves run.log, a command bench command.log
    def ran(folder):
        return any((folder / log).is_file() for log in ("run.log", "command.log"))
    if samples:
        return sorted(path for path in base.glob(f"{corner}_sample_*") if ran(path))
    return [base / corner] if ran(base / corner) else []


def judged(value, bounds):
    if value is None or math.isnan(value):
        return "no figure"
    low, high = bounds
    if (low is not None and value < low) or (high is not None and value > high):
        return "miss"
    return ""


def bound_text(bounds):
    low, high = bounds
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    return ""


def write(path, lines):
    (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


# crossings

def figure_table(out, crossings, figures, bounds, failed):
    """Rows of one figure a line over the crossings, with the misses they show."""
    lines = ["| Figure | Limit | " + " | ".join(crossings) + " |", "|" + "---|" * (len(crossings) + 2)]
    misses = []
    for bench, name in figures:
        key = f"{bench}.{name}"
        limit = bounds.get(key, (None, None))
        cells = []
        for corner in crossings:
            folders = run_folders(out, bench, corner)
            values = run_figures(folders[0], bench, failed) if folders else None
            value = values.get(name) if values else None
            verdict = judged(value, limit) if any(limit) or value is None else ""
            if verdict:
                misses.append(f"{key} at {corner}: {verdict}" + ("" if value is None else f" ({value:.4g})"))
            cells.append(("-" if value is None else f"{value:.5g}") + (f" {verdict}" if verdict else ""))
        lines.append(f"| {key} | {bound_text(limit)} | " + " | ".join(cells) + " |")
    return lines, misses


def corner_table(config, names, column):
    with open(ROOT / config, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    title, key, unit_format = column
    lines = [f"| Crossing | Process | Temperature (C) | Supply (V) | Passives | {title} |", "|---|---|---|---|---|---|"]
    for name in names:
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner['temp']} | {corner['vdd']} | "
                     f"{corner.get('res', 'typical')} | {corner['params'][key]:{unit_format}} |")
    return lines


def crossings():
    out = "build/runs/crossings"
    command, source, failed = simulate(CROSSING_BENCHES, CROSSINGS, out, ["--samples", "0"])
    trim_out = "build/runs/crossings_trim"
    trim_command, trim_source, trim_failed = simulate(TRIM_BENCHES, TRIM_CROSSINGS, trim_out, ["--samples", "0"],
                                                      config=TRIM_CONFIG)
    lines = [
        "# Crossings",
        "",
        f"Written by `make crossings`, which ran `{command}`",
        f"and `{trim_command}`.",
        f"signoff printed: {source}",
        f"and for the trim variant: {trim_source}",
        "",
        "## External-resistor macro",
        "",
        *corner_table(CONFIG, CROSSINGS, ("Board resistor (Ohm)", "rext", "g")),
        "",
        "The signoff line at the top names the cells that ran on their schematics, and the core ran extracted where it",
        "is not named. The bias bench holds the bias block alone, and the ota bench includes the OTA's schematic itself,",
        "so neither holds the core.",
        "",
        "A figure outside the limit of its row is marked miss, and a run that printed no figure is marked",
        "no figure, as is a run that signoff sim reported as failed. The compliance bench holds both outputs at",
        "vdda - 0.75 V. The headroom bench steps the supply down from 2.8 V to 1.8 V and back up in 50 mV steps,",
        "and gives on each staircase the lowest step from which I10 stays within 0.2% of its value at the",
        "crossing's own supply. A figure of 1.8 V is the bottom step, so it is an upper bound. The shorted bench",
        "shorts the resistor pin with 1 Ohm once the macro regulates and again before power-up, and gives the",
        "larger ratio of the shorted to the regulated current and the longer settling time of the two runs,",
        "then steps the pin to 0.5 R_th and 0.9 R_th in regulation. It gives the dip of I10 under its final",
        "value after the first peak of the short in regulation, the longer settling of the two steps, and the",
        "longest time above 2.5 times the regulated I10 over the short and the steps.",
        "The powercycle bench takes vdda from regulation to 0 V in 1 us, holds it there for 20 us with vref held,",
        "ramps it back in 10 us, and gives the settling within 1% of I10 before the power-down.",
        "",
    ]
    table, misses = figure_table(out, CROSSINGS, CROSSING_FIGURES, limits(), failed)
    lines += table
    lines += [
        "",
        "## Trim variant",
        "",
        *corner_table(TRIM_CONFIG, TRIM_CROSSINGS, ("vddd (V)", "vddd", "g")),
        "",
        "The trim bench searches the code at 27 C and 3.3 V with the crossing's process and passives, then holds it",
        "at the crossing's own supply and temperature and at the other end of -40 C to 125 C. The trimsettle bench",
        "searches again, powers the variant up with that code at the crossing's supply and temperature, steps",
        "the code by 16 and back, and then takes vdda to 0 V for 20 us and back with vddd and the code held.",
        "The last two crossings pair the lowest vddd with the highest vdda when cold,",
        "where the level shifters' pull-downs have the least drive against their cross-coupled loads.",
        "",
    ]
    table, trim_misses = figure_table(trim_out, TRIM_CROSSINGS, TRIM_FIGURES, limits(TRIM_LIMITS), trim_failed)
    lines += table
    misses += trim_misses
    lines += ["", "## Misses", ""] + ([f"- {miss}" for miss in misses] or ["None."])
    write("runs/crossings.md", lines)
    return misses


# mismatch

def mismatch():
    out = "build/runs/mismatch"
    command, source, failed = simulate(["dc"], MISMATCH_CORNERS, out, ["--samples", "30"])
    lines = [
        "# Mismatch",
        "",
        f"Written by `make mismatch`, which ran `{command}`.",
        f"signoff printed: {source}",
        "",
        "Each corner ran the dc bench with 30 fixed-seed mismatch samples. Sigma is the sample standard",
        "deviation over the mean. The signoff line names the cells that ran on their schematics, and the core",
        "ran extracted where it is not named. Rows i10_sigma and i1_sigma hold the slow_cold figures to 0.5% and",
        "0.7% in CI.",
        "",
        "| Corner | Samples | I10 mean (uA) | I10 sigma/mean (%) | I1 mean (uA) | I1 sigma/mean (%) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in MISMATCH_CORNERS:
        runs = [values for values in (run_figures(folder, "dc", failed)
                                      for folder in run_folders(out, "dc", corner, samples=True)) if values]
        i10 = [run["i10_ua"] for run in runs if "i10_ua" in run]
        i1 = [run["i1_ua"] for run in runs if "i1_ua" in run]
        if len(i10) < 2 or len(i1) < 2:
            lines.append(f"| {corner} | {len(i10)} | no figure | | | |")
            continue
        lines.append(f"| {corner} | {len(i10)} | {statistics.mean(i10):.4f} | "
                     f"{statistics.stdev(i10) / statistics.mean(i10) * 100:.3f} | {statistics.mean(i1):.4f} | "
                     f"{statistics.stdev(i1) / statistics.mean(i1) * 100:.3f} |")
    write("runs/mismatch.md", lines)
    return []


# resistor pin

def sweep_runs(cases=PIN_SWEEP, slots=PIN_SLOTS):
    """The sweep's cases placed on the bench's partial-short slots, a list of (slot, case) lists, one per run."""
    return [list(zip(slots, cases[start:start + len(slots)])) for start in range(0, len(cases), len(slots))]


def sweep_settings(run, window_us=PIN_WINDOW_US):
    """The --at settings of one run: each slot's resistance in Ohm or as a fraction of R_th, and the window."""
    settings = [f"{slot}_ohm={value:g}" if kind == "ohm" else f"{slot}={value:g}" for slot, (kind, value) in run]
    return settings + [f"window={window_us * 1e-6:g}"]


def sweep_folder(corner, settings):
    """Folder of a sweep run, which signoff names after the corner and each setting as a float."""
    return run_name(corner, " ".join(f"{name}={float(value)}" for name, value in
                                     (setting.split("=", 1) for setting in settings)))


def case_label(case):
    kind, value = case
    return f"{value:g} R_th" if kind == "rth" else f"{value / 1e3:g} kOhm"


def sweep_results(out_of_run, corner, runs, failed_of_run):
    """Figures of the 1 Ohm short and of each swept case at one corner, sorted by pin resistance.

    Each entry holds label, pin (kOhm), R_th (kOhm), final I10 over regulated, settling (us) and time above
    2.5x (us), with None where a run printed no figure. The 1 Ohm short comes from the first run.
    """
    entries = []
    for index, run in enumerate(runs):
        folders = run_folders(out_of_run[index], "shorted", sweep_folder(corner, sweep_settings(run)))
        values = (run_figures(folders[0], "shorted", failed_of_run[index]) if folders else None) or {}
        rth = values.get("rth_kohm")
        if index == 0:
            entries.append(("1 Ohm", 1e-3, rth, values.get("i10_late_ratio"), values.get("settle_late_us"),
                            values.get("above_late_us")))
        for slot, case in run:
            entries.append((case_label(case), values.get(f"pin_{slot}_kohm"), rth, values.get(f"i10_{slot}_ratio"),
                            values.get(f"settle_{slot}_us"), values.get(f"above_{slot}_us")))
    return sorted(entries, key=lambda entry: math.inf if entry[1] is None else entry[1])


def sweep_cell(value, digits, window_us=PIN_WINDOW_US, settling=False):
    if value is None:
        return "no figure"
    if settling and value >= window_us:
        return f"not settled in {window_us:g}"
    return f"{value:.{digits}f}"


def sweep_table(entries, window_us=PIN_WINDOW_US):
    lines = ["| Case | Pin (kOhm) | Pin / R_th | Final I10 / regulated | Settling (us) | Above 2.5x (us) |",
             "|---|---|---|---|---|---|"]
    for label, pin, rth, ratio, settle, above in entries:
        fraction = "no figure" if pin is None or not rth else f"{pin / rth:.3f}"
        pin_text = "no figure" if pin is None else ("0.001" if pin < 0.01 else f"{pin:.2f}")
        lines.append(f"| {label} | {pin_text} | {fraction} | {sweep_cell(ratio, 3)} | "
                     f"{sweep_cell(settle, 1, window_us, settling=True)} | {sweep_cell(above, 1)} |")
    return lines


def sweep_misses(corner, entries, settle_max, above_max):
    """Cases of one corner outside the partial-short rows' bounds, or with no figure."""
    misses = []
    for label, pin, rth, ratio, settle, above in entries:
        if None in (pin, ratio, settle, above):
            misses.append(f"{label} at {corner}: no figure")
            continue
        if settle > settle_max:
            misses.append(f"{label} at {corner}: settling {settle:.1f} us")
        if above > above_max:
            misses.append(f"{label} at {corner}: {above:.1f} us above 2.5x")
    return misses


def pins():
    rows, commands = [], []
    for case, parameter, value, unit in PIN_CASES:
        out = f"build/runs/pins_{parameter}_{value}"
        command, source, failed = simulate(["dc"], PIN_CORNERS, out,
                                           ["--samples", "0", "--at", f"{parameter}={value}"])
        commands += [f"- {case}: `{command}`", f"  (signoff printed: {source})"]
        for corner in PIN_CORNERS:
            # signoff names a run with --at after the corner and the value
            folders = run_folders(out, "dc", run_name(corner, f"{parameter}={float(value)}"))
            values = (run_figures(folders[0], "dc", failed) if folders else None) or {}
            cells = [f"{values[name]:.4g}" if name in values else "no figure" for name in ("i10_ua", "i1_ua", "idd_ua")]
            rows.append(f"| {case} ({parameter} = {value} {unit}) | {corner} | " + " | ".join(cells) + " |")

    # step the pin on the shorted bench, two cases to a run
    runs = sweep_runs()
    sweep_commands, out_of_run, failed_of_run = [], [], []
    for index, run in enumerate(runs):
        out = f"build/runs/pins_sweep_{index}"
        extra = ["--samples", "0"]
        for setting in sweep_settings(run):
            extra += ["--at", setting]
        command, source, failed = simulate(["shorted"], PIN_CORNERS, out, extra)
        sweep_commands += [f"- {', '.join(case_label(case) for _, case in run)}: `{command}`",
                           f"  (signoff printed: {source})"]
        out_of_run.append(out)
        failed_of_run.append(failed)
    # judge each case by the bounds of the partial-short rows
    bounds = limits()
    settle_max = bounds["shorted.settle_partial_us"][1]
    above_max = bounds["shorted.above_us"][1]
    sweep, misses = [], []
    for corner in PIN_CORNERS:
        entries = sweep_results(out_of_run, corner, runs, failed_of_run)
        rth = next((entry[2] for entry in entries if entry[2]), None)
        sweep += ["", f"### {corner}, R_th = " + ("no figure" if rth is None else f"{rth:.2f} kOhm"), "",
                  *sweep_table(entries)]
        misses += sweep_misses(corner, entries, settle_max, above_max)

    lines = [
        "# Resistor pin shorted, partly shorted and open, no reference",
        "",
        "Written by `make pins`, which ran the dc bench with the board resistor or the reference replaced by the value shown:",
        "",
        *commands,
        "",
        "The signoff lines name the cells that ran on their schematics, and the core ran extracted where it is",
        "not named. The supply current includes both outputs. A run that signoff sim reported as failed shows no figure.",
        "",
        "| Case | Corner | I10 (uA) | I1 (uA) | Supply current (uA) |",
        "|---|---|---|---|---|",
        *rows,
        "",
        "With the pin shorted the OTA pulls the gate bank down until the limiter (amris_limit) holds the outputs.",
        "With the pin open the outputs turn off. With no reference the outputs are neither off nor regulated,",
        "and the rows above give their values.",
        "",
        "## Partial shorts",
        "",
        "The same target ran the shorted bench with its two partial-short cases set to the pin resistances below,",
        f"each with a window of {PIN_WINDOW_US} us after the step in place of the bench's 100 us:",
        "",
        *sweep_commands,
        "",
        "Each run shorts the pin by 1 Ohm once the macro regulates and takes R_th as the board resistor over the",
        "I10 ratio that it holds, then regulates again and steps the pin 30 us after power-up from the board",
        "resistor to the case's resistance, set by a switched resistor in parallel. A case above the board",
        "resistor, or within 0.1% under it, takes no step and keeps the board resistor. The final I10 is the mean",
        "of the last 10 us over the regulated I10 of the 1 Ohm run. The settling is the time after the step until",
        "I10 stays within 1% of that mean, and a case in which I10 still moves by 0.1%, or lim by 2 mV, over the",
        "last 10 us is marked not settled. The 1 Ohm case is the bench's short after regulation, judged over 100 us.",
        *sweep,
        "",
        "## Outside the partial-short rows",
        "",
        f"Cases with a settling time above {settle_max:g} us or more than {above_max:g} us above 2.5 times the",
        "regulated I10, the bounds of the rows shorted_partial_settle and shorted_above:",
        "",
        *([f"- {miss}" for miss in misses] or ["None."]),
    ]
    write("runs/pins.md", lines)
    return misses


RUNS = {"crossings": crossings, "mismatch": mismatch, "pins": pins}


def main(argv):
    if len(argv) != 2 or argv[1] not in RUNS:
        print(f"usage: runs.py {{{','.join(RUNS)}}}", file=sys.stderr)
        return 2
    misses = RUNS[argv[1]]()
    for miss in misses:
        print(f"miss: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
