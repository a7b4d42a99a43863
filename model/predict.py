#!/usr/bin/env python3
"""Amris model prediction over temperature and supply"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import amris_model  # noqa: E402
import bench  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402

FIT_DECKS = ["ota", "mirror", "load"]
# held-out points, at both supply ends and at temperatures between the fit points
HELD_OUT = [(90.0, 2.7), (90.0, 3.6), (-10.0, 3.6)]
# The change over supply is read between the two 90 C points, because the fit's error in the offset
# at 90 C is common to both and cancels there.
SUPPLY_CHANGE = (90.0, 2.7, 3.6)
ANALYSIS_TEMP = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)
SUPPLY_LINE = re.compile(r"^\.param vdd=\S+$", re.MULTILINE)


def point_name(temp, vdd):
    """Folder and figure suffix of a point, m10c_3v0 for -10 C and 3.0 V."""
    sign = "m" if temp < 0 else ""
    return f"{sign}{abs(temp):g}c_{vdd:.1f}".replace(".", "v")


def point_header(header, vdd, folder):
    """Copy of signoff's header with its supply changed."""
    text = Path(header).read_text()
    if len(SUPPLY_LINE.findall(text)) != 1:
        raise bench.BenchError(f"{header} does not set vdd on exactly one line")
    path = folder / "header.spice"
    path.write_text(SUPPLY_LINE.sub(f".param vdd={vdd:g}", text))
    return path


def point_deck(name, header, netlist, temp):
    """Deck text with the temperature set at the top of its control block."""
    text = bench.deck_text(name, header, netlist)
    if text.count("\n.control\n") != 1:
        raise bench.BenchError(f"{name} deck has no single .control line")
    return text.replace("\n.control\n", f"\n.control\noption temp={temp:g}\n")


def check_temperature(name, text, temp):
    """Every analysis of the log ran at the point's temperature."""
    found = [float(value) for value in ANALYSIS_TEMP.findall(text)]
    if not found or any(abs(value - temp) > 1e-6 for value in found):
        raise bench.BenchError(f"{name} deck ran at {sorted(set(found))} C, not {temp:g} C")


def simulate(name, folder, header, netlist, temp):
    deck = folder / f"{name}.sp"
    deck.write_text(point_deck(name, header, netlist, temp))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          errors="replace")
    text = (done.stdout + done.stderr).replace("\0", "")
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise bench.BenchError(f"ngspice stopped on the {name} deck in {folder.name} with exit code "
                               f"{done.returncode}")
    figures = bench.block_figures(name, text)
    check_temperature(name, text, temp)
    return figures


def fit_point(base, netlist, vref, process, temp, vdd):
    """Block figures at one fit point, as the model takes them."""
    folder = base / f"fit_{point_name(temp, vdd)}"
    folder.mkdir(exist_ok=True)
    header = point_header(measure.environment("SIGNOFF_HEADER"), vdd, folder)
    print(f"running the block decks at {temp:g} C, {vdd:g} V", flush=True)
    figures = {}
    for name in FIT_DECKS:
        figures.update(simulate(name, folder, header, netlist, temp))

    # the servo level follows the supply, which shows that the edited header was read
    bench.check_supply(figures, vdd, folder.name)
    bench.check_ota(figures)
    for name in ("ota", "mirror"):
        bench.check_bias(figures, name, process, temp)
    return bench.model_inputs(figures, folder, vref)


def macro_point(base, netlist, temp, vdd):
    folder = base / f"held_{point_name(temp, vdd)}"
    folder.mkdir(exist_ok=True)
    header = point_header(measure.environment("SIGNOFF_HEADER"), vdd, folder)
    print(f"running the macro at {temp:g} C, {vdd:g} V", flush=True)
    return simulate("macro", folder, header, netlist, temp)


def compare(fitted, temp, vdd, figures):
    """Model from the fit against the transistors at one held-out point."""
    result = amris_model.predict(fit.blocks_at(fitted, temp, vdd))
    lines = {}
    for output in amris_model.NOMINAL_RATIO:
        model_ua = result[output] * 1e6
        transistors_ua = figures[f"macro_{output}_ua"]
        lines[f"{output}_model_ua"] = model_ua
        lines[f"{output}_ua"] = transistors_ua
        lines[f"{output}_error_pct"] = amris_model.error_pct(model_ua, transistors_ua)
    lines["res_model_v"] = result["v_res"]
    lines["res_v"] = figures["macro_res_v"]
    return lines


def worst_errors(compared):
    """Largest error of each output over the held-out points, in %."""
    if not compared:
        raise bench.BenchError("no held-out point was compared")
    return {output: max(lines[f"{output}_error_pct"] for lines in compared) for output in amris_model.NOMINAL_RATIO}


def supply_change(low, high):
    """Change of each output from the low to the high supply, model and transistors, in ppm of the
    transistors' output at the low supply, and the error of the model's change in %."""
    lines = {}
    for output in amris_model.NOMINAL_RATIO:
        base = low[f"{output}_ua"]
        model = (high[f"{output}_model_ua"] - low[f"{output}_model_ua"]) / base
        transistors = (high[f"{output}_ua"] - base) / base
        lines[f"predict_{output}_supply_model_ppm"] = model * 1e6
        lines[f"predict_{output}_supply_ppm"] = transistors * 1e6
        lines[f"predict_{output}_supply_error_pct"] = abs(model - transistors) * 100
    return lines


def main():
    try:
        base = Path(measure.environment("SIGNOFF_DIR"))
        netlist = measure.environment("SIGNOFF_NETLIST")
        vref = float(measure.environment("SIGNOFF_VREF"))
        process = measure.environment("SIGNOFF_PROCESS")
        print(f"predict bench at {os.environ.get('SIGNOFF_CORNER', '?')}: process {process}", flush=True)

        # fit the block figures
        points = {fit.point_key(temp, vdd): fit_point(base, netlist, vref, process, temp, vdd)
                  for temp, vdd in fit.FIT_POINTS}
        fit.save_points(base / "fit_points.json", points)
        fitted = fit.fit_blocks(points)

        # predict at the held-out points and compare with the macro there
        compared = {}
        for temp, vdd in HELD_OUT:
            lines = compare(fitted, temp, vdd, macro_point(base, netlist, temp, vdd))
            for name, value in lines.items():
                print(f"{name}_{point_name(temp, vdd)} = {value:.7g}")
            compared[fit.point_key(temp, vdd)] = lines
        for output, value in worst_errors(list(compared.values())).items():
            print(f"predict_{output}_error_pct = {value:.7g}")

        # compare the change over supply at one temperature
        temp, low, high = SUPPLY_CHANGE
        for name, value in supply_change(compared[fit.point_key(temp, low)],
                                         compared[fit.point_key(temp, high)]).items():
            print(f"{name} = {value:.7g}")
    except (bench.BenchError, amris_model.ModelError, fit.FitError, measure.MeasurementError) as error:
        print(f"predict bench failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
