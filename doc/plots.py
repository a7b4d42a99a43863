#!/usr/bin/env python3
"""Amris datasheet plots"""
import argparse
import math
import os
import re
import textwrap
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import amris_model  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import runs  # noqa: E402

CONFIG = "signoff/amris.toml"
TRIM_CONFIG = "signoff/amris_trim.toml"
TRIM_CODE = 60
CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
TEMPERATURES = [-40, -10, 27, 60, 90, 125]
SUPPLIES = [2.7, 2.85, 3.0, 3.15, 3.3, 3.45, 3.6]
CURVE_POINTS = 100
TYPICAL_SUPPLY = 3.3
TYPICAL_TEMPERATURE = 27.0
RAMP_END = 10e-6
FINAL_WINDOW = 2e-6
STARTUP_SHOWN = 30e-6
STARTUP_ZOOM = 0.03
SIZE = (6.4, 4.0)
DPI = 100
CAPTION_WIDTH = 115
SOURCE_LINE = re.compile(r"^Not a sign-off\. Schematic of (.+?); runs in ")
CELLS = {"amris_core": "core", "amris_bias": "bias", "amris_limit": "limiter"}
TRIM_CELLS = {"amris_core": "core", "amris_bias": "bias", "amris_rtrim": "string"}


class PlotError(Exception):
    pass


# Runs

def simulate(bench, folder, corners, at=None, jobs=3, config=CONFIG):
    """Run one bench into its own folder and keep the line that names its netlists."""
    out = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    arguments = [config, bench, "--corner", ",".join(corners), "--samples", "0", "--out", out, "-j", jobs]
    _, code, output, source = runs.signoff_sim(arguments + (["--at", at] if at else []))
    if code != 0 or "SIGNOFF ERROR" in output:
        print(output, end="", file=sys.stderr)
        raise PlotError(f"signoff sim {bench} stopped with exit code {code}")
    if not source or not SOURCE_LINE.match(source):
        print(output, end="", file=sys.stderr)
        raise PlotError(f"signoff sim {bench} did not say which netlists ran")
    (folder / "source.txt").write_text(source + "\n")


def source_caption(folder, bench, cells=CELLS):
    """Short line naming the bench and the netlists it ran on."""
    record = folder / "source.txt"
    if not record.is_file():
        raise PlotError(f"no earlier run in {folder}, run without --no-run first")
    match = SOURCE_LINE.match(record.read_text().strip())
    if not match:
        raise PlotError(f"{record} does not name the netlists of the run")
    schematic = {name.strip() for name in match.group(1).split(",")}
    parts = [f"{'schematic' if cell in schematic else 'extracted'} {label}" for cell, label in cells.items()]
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

def new_figure(rows, title, caption, tall=False):
    size = (SIZE[0], SIZE[1] * 1.4) if tall else SIZE
    figure, axes = plt.subplots(rows, 1, figsize=size, dpi=DPI, sharex=True, squeeze=False)
    figure.suptitle(title, fontsize=10)
    # wrap each caption line to the figure's width
    lines = [part for line in caption.split("\n") for part in textwrap.wrap(line, CAPTION_WIDTH)]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.35")
    return figure, axes[:, 0]


def save(figure, path, bottom=0.03):
    figure.tight_layout(rect=(0, bottom, 1, 1))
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


def fitted_model(folder):
    """Model currents in uA at any temperature and supply, from the predict run's fit."""
    path = run_folder(folder, "predict", "typical")
    logged(path, ["predict_i10_error_pct", "predict_i1_error_pct"])
    fitted = fit.fit_blocks(fit.load_points(path / "fit_points.json"))

    def currents(temp, vdd):
        result = amris_model.predict(fit.blocks_at(fitted, temp, vdd))
        return {output: result[output] * 1e6 for output in ("i10", "i1")}
    return currents


def fit_caption(folder, sweep_folder):
    """What was fitted and what was compared, with the runs that made each."""
    temperatures = ", ".join(f"{temp:g}" for temp, vdd in fit.FIT_POINTS if vdd == fit.VNOM)
    supplies = ", ".join(f"{vdd:g}" for temp, vdd in fit.FIT_POINTS if temp == fit.TNOM and vdd != fit.VNOM)
    return (f"Lines: model, its block figures fitted at {temperatures} C ({fit.VNOM:g} V) and at {supplies} V "
            f"({fit.TNOM:g} C),\nfrom {source_caption(folder / 'predict', 'predict')}.\n"
            f"Points: transistors, the macro deck of {source_caption(sweep_folder, 'model')}, typical process.\n"
            f"Filled points lie on fit points, open points were left out of the fit.")


def is_fit_point(temp, vdd):
    return any(math.isclose(temp, fit_temp) and math.isclose(vdd, fit_vdd) for fit_temp, fit_vdd in fit.FIT_POINTS)


def compare_axes(axes, settings, conditions, model, points, outputs):
    """Model line, transistor points and the model's error at each point."""
    current_axes, error_axes = axes[:-1], axes[-1]
    curve = [model(*conditions(value)) for value in settings]
    for row, (output, colour) in zip(current_axes, outputs):
        row.plot(settings, [currents[output] for currents in curve], "-", color=colour, linewidth=1)
        for value, figures, _ in points:
            filled = is_fit_point(*conditions(value))
            row.plot(value, figures[f"{output}_ua"], "o", color=colour, markerfacecolor=colour if filled else "white")
        row.set_ylabel(f"{output.upper()} (uA)", fontsize=8)
        row.ticklabel_format(axis="y", useOffset=False)

    # name the line and both kinds of point once
    colour = outputs[0][1]
    current_axes[0].plot([], [], "-", color=colour, label="model")
    current_axes[0].plot([], [], "o", color=colour, label="transistors, fit point")
    current_axes[0].plot([], [], "o", color=colour, markerfacecolor="white", label="transistors, left out")
    current_axes[0].legend(fontsize=7)
    for output, colour in outputs:
        errors = [(model(*conditions(value))[output] / figures[f"{output}_ua"] - 1) * 1e6
                  for value, figures, _ in points]
        error_axes.plot([value for value, _, _ in points], errors, "-", color=colour, linewidth=0.8,
                        label=output.upper())
        for (value, _, _), error in zip(points, errors):
            filled = is_fit_point(*conditions(value))
            error_axes.plot(value, error, "o", color=colour, markerfacecolor=colour if filled else "white")
    error_axes.axhline(0, color="0.5", linewidth=0.8, linestyle=":")
    error_axes.set_ylabel("model error (ppm)", fontsize=8)
    error_axes.ticklabel_format(axis="y", useOffset=False, style="plain")
    error_axes.legend(fontsize=7)
    for row in axes:
        row.tick_params(labelsize=7)
        row.grid(True, linewidth=0.4)


def temperature_plot(folder, target):
    sweep_folder = folder / "model_temperature"
    model = fitted_model(folder / "predict")
    points = sweep(sweep_folder, "model", "typical", "temp", temperature, TEMPERATURES, ["i10_ua", "i1_ua"])
    for _, _, path in points:
        if not math.isclose(supply(path), TYPICAL_SUPPLY):
            raise PlotError(f"{path} ran at vdd = {supply(path):g}, not {TYPICAL_SUPPLY:g}")
    figure, axes = new_figure(3, "Output currents over temperature", fit_caption(folder, sweep_folder), tall=True)
    settings = [TEMPERATURES[0] + (TEMPERATURES[-1] - TEMPERATURES[0]) * k / (CURVE_POINTS - 1)
                for k in range(CURVE_POINTS)]
    compare_axes(axes, settings, lambda temp: (temp, TYPICAL_SUPPLY), model, points,
                 [("i10", "tab:blue"), ("i1", "tab:orange")])
    axes[-1].set_xlabel(f"temperature (C), at {TYPICAL_SUPPLY:g} V", fontsize=8)
    save(figure, target, bottom=0.09)


def supply_plot(folder, target):
    sweep_folder = folder / "model_supply"
    model = fitted_model(folder / "predict")
    points = sweep(sweep_folder, "model", "typical", "vdd", supply, SUPPLIES, ["i10_ua", "i1_ua"])
    for _, _, path in points:
        if not math.isclose(temperature(path), TYPICAL_TEMPERATURE):
            raise PlotError(f"{path} ran at {temperature(path):g} C, not {TYPICAL_TEMPERATURE:g} C")
    figure, axes = new_figure(2, "I10 over supply", fit_caption(folder, sweep_folder), tall=True)
    settings = [SUPPLIES[0] + (SUPPLIES[-1] - SUPPLIES[0]) * k / (CURVE_POINTS - 1) for k in range(CURVE_POINTS)]
    compare_axes(axes, settings, lambda vdd: (TYPICAL_TEMPERATURE, vdd), model, points, [("i10", "tab:blue")])
    axes[-1].set_xlabel(f"supply (V), at {TYPICAL_TEMPERATURE:g} C", fontsize=8)
    save(figure, target, bottom=0.09)


def trim_temperature_plot(folder, target):
    sweep_folder = folder / "trim_temperature"
    points = sweep(sweep_folder, "trimheld", "typical", "temp", temperature, TEMPERATURES, ["i10_ua", "i1_ua"])
    for _, _, path in points:
        if not math.isclose(supply(path), TYPICAL_SUPPLY):
            raise PlotError(f"{path} ran at vdd = {supply(path):g}, not {TYPICAL_SUPPLY:g}")
    caption = (source_caption(sweep_folder, "trimheld", TRIM_CELLS) + f", code {TRIM_CODE} held, the code that the "
               "trim bench finds at typical (27 C, 3.3 V). Points are the transistor runs, joined by straight lines.")
    figure, axes = new_figure(2, "Trim variant: I10 over temperature at a fixed code", caption)
    temps = [value for value, _, _ in points]
    i10 = [values["i10_ua"] for _, values, _ in points]
    axes[0].plot(temps, i10, "o-", color="tab:blue", markersize=4, linewidth=1)
    axes[0].set_ylabel("I10 (uA)", fontsize=8)
    axes[1].plot(temps, [(value / 10 - 1) * 100 for value in i10], "o-", color="tab:blue", markersize=4, linewidth=1)
    axes[1].axhline(0, color="0.6", linewidth=0.6)
    axes[1].set_ylabel("from 10 uA (%)", fontsize=8)
    axes[-1].set_xlabel(f"temperature (C), at {TYPICAL_SUPPLY:g} V", fontsize=8)
    for row in axes:
        row.tick_params(labelsize=7)
        row.grid(True, linewidth=0.4)
    save(figure, target, bottom=0.07)


# Runs of each plot, by folder. signoff sim empties the folder it writes to, so each run has its own.
# The transistor points come from the model bench's macro deck, which prints I10 to 1 ppm, where the
# dc bench's echo lines print it to 10 ppm.
RUNS = {
    "loop": ("loop", CORNERS, None),
    "startup": ("startup", CORNERS, None),
    "predict": ("predict", ["typical"], None),
    "model_temperature": ("model", ["typical"], "temp=" + ",".join(map(str, TEMPERATURES))),
    "model_supply": ("model", ["typical"], "vdd=" + ",".join(map(str, SUPPLIES))),
    "trim_temperature": ("trimheld", ["typical"], "temp=" + ",".join(map(str, TEMPERATURES)), TRIM_CONFIG),
}
PLOTS = {
    "loop": (["loop"], lambda folder, target: loop_plot(folder / "loop", target)),
    "startup": (["startup"], lambda folder, target: startup_plot(folder / "startup", target)),
    "temperature": (["predict", "model_temperature"], temperature_plot),
    "supply": (["predict", "model_supply"], supply_plot),
    "trim_temperature": (["trim_temperature"], trim_temperature_plot),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from bench runs.")
    parser.add_argument("plots", nargs="*", help=f"plots to draw ({', '.join(PLOTS)}), all by default")
    parser.add_argument("--no-run", action="store_true", help="redraw from the last runs")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/plots", help="folder of the runs")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder of the PNG files")
    parser.add_argument("-j", "--jobs", type=int, default=int(os.environ.get("JOBS", "3")),
                        help="cores for each signoff sim, JOBS or 3 by default")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")

    names = args.plots or list(PLOTS)
    folder = args.runs.resolve()
    name = "runs"
    try:
        # run each bench once, also where two plots share it
        if not args.no_run:
            for subfolder in dict.fromkeys(run for name in names for run in PLOTS[name][0]):
                bench, corners, at, *config = RUNS[subfolder]
                (folder / subfolder).mkdir(parents=True, exist_ok=True)
                simulate(bench, folder / subfolder, corners, at, args.jobs, *config)
        for name in names:
            PLOTS[name][1](folder, args.doc.resolve() / f"plot_{name}.png")
    except (PlotError, measure.MeasurementError, fit.FitError, amris_model.ModelError) as error:
        print(f"plots: {name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
