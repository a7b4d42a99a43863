#!/usr/bin/env python3
"""Amris datasheet plots"""
import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import runs  # noqa: E402

CONFIG = "signoff/amris.toml"
CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
TEMPERATURES = [-40, -10, 27, 60, 90, 125]
SUPPLIES = [2.7, 3.0, 3.3, 3.6]
TYPICAL_SUPPLY = 3.3
TYPICAL_TEMPERATURE = 27.0
RAMP_END = 10e-6
FINAL_WINDOW = 2e-6
STARTUP_SHOWN = 30e-6
STARTUP_ZOOM = 0.03
SIZE = (6.4, 4.0)
DPI = 100
SOURCE_LINE = re.compile(r"^Not a sign-off\. Schematic of (.+?); runs in ")
CELLS = {"amris_core": "core", "amris_bias": "bias"}


class PlotError(Exception):
    pass


# Runs

def simulate(bench, folder, corners, at=None):
    """Run one bench into its own folder and keep the line that names its netlists."""
    out = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    arguments = [CONFIG, bench, "--corner", ",".join(corners), "--samples", "0", "--out", out, "-j", "3"]
    _, code, output, source = runs.signoff_sim(arguments + (["--at", at] if at else []))
    if code != 0 or "SIGNOFF ERROR" in output:
        print(output, end="", file=sys.stderr)
        raise PlotError(f"signoff sim {bench} stopped with exit code {code}")
    if not source or not SOURCE_LINE.match(source):
        print(output, end="", file=sys.stderr)
        raise PlotError(f"signoff sim {bench} did not say which netlists ran")
    (folder / "source.txt").write_text(source + "\n")


def source_caption(folder, bench):
    """Short line naming the bench and the netlists it ran on."""
    record = folder / "source.txt"
    if not record.is_file():
        raise PlotError(f"no earlier run in {folder}, run without --no-run first")
    match = SOURCE_LINE.match(record.read_text().strip())
    if not match:
        raise PlotError(f"{record} does not name the netlists of the run")
    schematic = {name.strip() for name in match.group(1).split(",")}
    parts = [f"{'schematic' if cell in schematic else 'extracted'} {label}" for cell, label in CELLS.items()]
    return f"signoff sim, {bench} bench, " + ", ".join(parts)


def run_folder(folder, bench, name):
    path = folder / "spec" / bench / name
    if not any((path / log).is_file() for log in ("run.log", "command.log")):
        raise PlotError(f"no run.log or command.log in {path}")
    return path


def logged(path, names):
    """Figures that a run printed, every one of them required."""
    values = runs.figures(path)
    missing = [name for name in names if name not in values or math.isnan(values[name])]
    if missing:
        raise PlotError(f"the run in {path} printed no {', '.join(missing)}")
    return values


def table(path, name):
    if not (path / name).is_file():
        raise PlotError(f"no {name} in {path}")
    return measure.read_table(path / name)


def check_agrees(path, name, value, printed, tolerance):
    if abs(value - printed) > tolerance:
        raise PlotError(f"{path}: {name} is {value:.4g} from the tables but the run printed {printed:.4g}")


def deck_setting(path, pattern, what):
    """Value of a .temp or .param line of the run's deck, the same on every such line.

    A command bench has no deck of its own, so its header is read.
    """
    decks = [path / name for name in ("run.sp", "header.spice") if (path / name).is_file()]
    if not decks:
        raise PlotError(f"no run.sp or header.spice in {path}")
    deck = decks[0]
    values = {float(match.group(1)) for match in re.finditer(pattern, deck.read_text(), re.MULTILINE)}
    if len(values) != 1:
        raise PlotError(f"{deck} sets {what} {len(values)} ways")
    return values.pop()


def temperature(path):
    return deck_setting(path, r"^\.temp\s+(\S+)\s*$", "the temperature")


def supply(path):
    return deck_setting(path, r"^\.param\s+vdd\s*=\s*(\S+)\s*$", "vdd")


def corner_conditions(path):
    """Process, supply and temperature from the deck's first line."""
    first = (path / "run.sp").read_text().splitlines()[0]
    match = re.match(r"^\* run at (.+)$", first)
    if not match:
        raise PlotError(f"{path / 'run.sp'} does not begin with its corner")
    return ", ".join(match.group(1).split(", ")[:3])


def sweep(folder, bench, corner, name, setting, wanted, figures):
    """Figures of each --at run, sorted by the value its deck was run at."""
    points = []
    for path in sorted((folder / "spec" / bench).glob(f"{corner}_{name}_*")):
        value = setting(path)
        # check the folder's value against the deck's
        if not math.isclose(float(path.name.rsplit("_", 1)[1]), value):
            raise PlotError(f"{path} holds a deck run at {name} = {value:g}")
        points.append((value, logged(run_folder(folder, bench, path.name), figures), path))
    found = sorted(value for value, _, _ in points)
    if len(found) != len(wanted) or not all(math.isclose(a, b) for a, b in zip(found, sorted(wanted))):
        raise PlotError(f"{bench} runs in {folder} are at {name} = {found}, not {sorted(wanted)}")
    return sorted(points, key=lambda point: point[0])


# Figures

def new_figure(rows, title, caption):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.35")
    return figure, axes[:, 0]


def save(figure, path):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}", flush=True)


def loop_plot(folder, target):
    figure, (magnitude_axes, phase_axes) = new_figure(2, "Loop gain", source_caption(folder, "loop"))
    for corner in CORNERS:
        path = run_folder(folder, "loop", corner)
        printed = logged(path, ["pm_deg", "gm_db"])
        voltage_run = table(path, "loop_voltage.txt")
        current_run = table(path, "loop_current.txt")
        freq = [value.real for value in measure.column(voltage_run, "frequency")]
        gains = measure.loop_gain_tian(measure.column(voltage_run, "v(ret)"), measure.column(voltage_run, "v(fwd)"),
                                       [-value for value in measure.column(current_run, "i(vinj)")])
        phase_margin, gain_margin, _ = measure.margins(freq, gains)

        # compare with the post's margins, which read 0 on a rejected operating point
        check_agrees(path, "pm_deg", phase_margin, printed["pm_deg"], 0.01)
        check_agrees(path, "gm_db", gain_margin, printed["gm_db"], 0.01)

        label = f"{corner}: PM {phase_margin:.1f} deg, GM {gain_margin:.1f} dB"
        magnitude_axes.semilogx(freq, [20 * math.log10(abs(gain)) for gain in gains], color=COLOURS[corner],
                                label=label)
        phase_axes.semilogx(freq, measure.unwrapped_phase_deg(gains), color=COLOURS[corner])

    # mark unity gain and the 180 deg lag
    magnitude_axes.axhline(0, color="0.5", linewidth=0.8, linestyle=":")
    phase_axes.axhline(-180, color="0.5", linewidth=0.8, linestyle=":")
    magnitude_axes.set_ylabel("magnitude (dB)", fontsize=8)
    phase_axes.set_ylabel("phase (deg)", fontsize=8)
    phase_axes.set_xlabel("frequency (Hz)", fontsize=8)
    magnitude_axes.legend(fontsize=7)
    for axes in (magnitude_axes, phase_axes):
        axes.tick_params(labelsize=7)
        axes.grid(True, which="major", linewidth=0.4)
    save(figure, target)


def startup_plot(folder, target):
    caption = source_caption(folder, "startup")
    figure, (full_axes, zoom_axes) = new_figure(2, "I10 after a 10 us supply ramp", caption)
    finals = []
    for corner in CORNERS:
        path = run_folder(folder, "startup", corner)
        printed = logged(path, ["settle_us", "i10_final_ua"])
        ramp = table(path, "startup_ramp.txt")
        time = measure.column(ramp, "time")
        current = measure.column(ramp, "i(vm10)")
        final = measure.final_value(time, current, FINAL_WINDOW)
        settle = measure.settling_time(time, current, RAMP_END, final=final)
        check_agrees(path, "i10_final_ua", final * 1e6, printed["i10_final_ua"], 1e-4)
        check_agrees(path, "settle_us", settle * 1e6, printed["settle_us"], 1e-3)
        finals.append(final * 1e6)

        label = f"{corner} ({corner_conditions(path)}): settles {settle * 1e6:.1f} us after the ramp"
        for axes in (full_axes, zoom_axes):
            axes.plot([t * 1e6 for t in time], [value * 1e6 for value in current], color=COLOURS[corner],
                      linewidth=1, label=label)

        # mark the 1% band around the final value
        for edge in (0.99, 1.01):
            zoom_axes.axhline(final * edge * 1e6, color=COLOURS[corner], linewidth=0.8, linestyle="--")

    # zoom on the ramp and its settling, the final value is taken at the end of the run
    zoom_axes.set_xlim(0, STARTUP_SHOWN * 1e6)
    zoom_axes.set_ylim(min(finals) * (1 - STARTUP_ZOOM), max(finals) * (1 + STARTUP_ZOOM))
    for axes in (full_axes, zoom_axes):
        axes.axvline(RAMP_END * 1e6, color="0.5", linewidth=0.8, linestyle=":")
        axes.set_ylabel("I10 (uA)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.4)
    zoom_axes.set_xlabel("time (us)", fontsize=8)
    full_axes.legend(fontsize=6.5, loc="lower right")
    zoom_axes.text(0.99, 0.05, "dashed: 1% band around each final value", transform=zoom_axes.transAxes,
                   fontsize=7, ha="right")
    save(figure, target)


def temperature_plot(folder, target):
    caption = source_caption(folder, "model") + f", typical process, {TYPICAL_SUPPLY:g} V"
    figure, axes = new_figure(2, "Output currents over temperature", caption)
    points = sweep(folder, "model", "typical", "temp", temperature, TEMPERATURES,
                   ["i10_ua", "i1_ua", "i10_model_ua", "i1_model_ua"])
    for _, _, path in points:
        if not math.isclose(supply(path), TYPICAL_SUPPLY):
            raise PlotError(f"{path} ran at vdd = {supply(path):g}, not {TYPICAL_SUPPLY:g}")
    temperatures = [value for value, _, _ in points]
    for row, output in zip(axes, ("i10", "i1")):
        row.plot(temperatures, [values[f"{output}_ua"] for _, values, _ in points], "o-", color="tab:blue",
                 label="transistors")
        row.plot(temperatures, [values[f"{output}_model_ua"] for _, values, _ in points], "s--",
                 color="tab:orange", label="model")
        row.set_ylabel(f"{output.upper()} (uA)", fontsize=8)
        row.ticklabel_format(axis="y", useOffset=False)
        row.tick_params(labelsize=7)
        row.grid(True, linewidth=0.4)
    axes[0].legend(fontsize=7)
    axes[1].set_xlabel("temperature (C)", fontsize=8)
    save(figure, target)


def supply_plot(folder, target):
    caption = source_caption(folder, "model") + f", typical process, {TYPICAL_TEMPERATURE:g} C"
    figure, (axes,) = new_figure(1, "I10 over supply", caption)
    points = sweep(folder, "model", "typical", "vdd", supply, SUPPLIES, ["i10_ua", "i10_model_ua"])
    for _, _, path in points:
        if not math.isclose(temperature(path), TYPICAL_TEMPERATURE):
            raise PlotError(f"{path} ran at {temperature(path):g} C, not {TYPICAL_TEMPERATURE:g} C")
    supplies = [value for value, _, _ in points]
    axes.plot(supplies, [values["i10_ua"] for _, values, _ in points], "o-", color="tab:blue", label="transistors")
    axes.plot(supplies, [values["i10_model_ua"] for _, values, _ in points], "s--", color="tab:orange",
              label="model")
    axes.set_xlabel("supply (V)", fontsize=8)
    axes.set_ylabel("I10 (uA)", fontsize=8)
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7)
    save(figure, target)


# The two model sweeps keep their own folders, because signoff sim empties the folder it writes to.
PLOTS = {
    "loop": ("loop", "loop", CORNERS, None, loop_plot),
    "startup": ("startup", "startup", CORNERS, None, startup_plot),
    "temperature": ("model", "model_temperature", ["typical"], "temp=" + ",".join(map(str, TEMPERATURES)),
                    temperature_plot),
    "supply": ("model", "model_supply", ["typical"], "vdd=" + ",".join(map(str, SUPPLIES)), supply_plot),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from bench runs.")
    parser.add_argument("plots", nargs="*", help=f"plots to draw ({', '.join(PLOTS)}), all by default")
    parser.add_argument("--no-run", action="store_true", help="redraw from the last runs")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/plots", help="folder of the runs")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder of the PNG files")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")

    try:
        for name in args.plots or PLOTS:
            bench, subfolder, corners, at, draw = PLOTS[name]
            folder = args.runs.resolve() / subfolder
            if not args.no_run:
                folder.mkdir(parents=True, exist_ok=True)
                simulate(bench, folder, corners, at)
            draw(folder, args.doc.resolve() / f"plot_{name}.png")
    except (PlotError, measure.MeasurementError) as error:
        print(f"plots: {name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
