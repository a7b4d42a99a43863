#!/usr/bin/env python3
"""Amris model bench"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import amris_model  # noqa: E402
import measure  # noqa: E402

DECKS = ["ota", "mirror", "load", "limit", "macro"]
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*) = (\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open|failed!|Undefined parameter")
REQUIRED = {
    "ota": ["ota_offset_uv", "ota_gain", "ota_gain_upper", "ota_gain_lower", "ota_out0_v", "ota_level_v",
            "ota_ibias_ua"],
    "mirror": ["mirror_gate_v", "mirror_gm_bank_us", "mirror_target_ua", "mirror_ratio10_ppm", "mirror_ratio1_ppm",
               "mirror_ibias_ua"],
    "load": ["load_rext_kohm"],
    "limit": ["limit_threshold_ua", "limit_gate_v"],
    "macro": ["macro_i10_ua", "macro_i1_ua", "macro_res_v", "macro_gate_v"],
}
# largest ratio of the OTA's gains above and below the level, for a smooth transfer
GAIN_SPREAD = 1.5


class BenchError(Exception):
    pass


def deck_text(name, header, netlist):
    text = (ROOT / "model" / f"{name}.spice").read_text()
    return (text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
            .replace("$ROOT", str(ROOT)))


def parse_figures(text):
    """Every 'name = number' line of a log. A line under a known name that is not a number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise BenchError(f"{match[1]} is not a number: {match[2]!r}") from None
    return figures


def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def block_figures(name, text):
    """The figures that a block deck must print, checked for errors and gaps."""
    errors = log_errors(text)
    if errors:
        raise BenchError(f"{name} deck failed: {errors[0]}")
    figures = parse_figures(text)
    missing = [figure for figure in REQUIRED[name] if figure not in figures]
    if missing:
        raise BenchError(f"{name} deck printed no {', '.join(missing)}")
    bad = [figure for figure in REQUIRED[name] if not np.isfinite(figures[figure])]
    if bad:
        raise BenchError(f"{name} deck printed no number for {', '.join(bad)}")
    return figures


def simulate(name, folder, header, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(name, header, netlist))
    print(f"running the {name} deck", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          errors="replace")
    text = (done.stdout + done.stderr).replace("\0", "")
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped on the {name} deck with exit code {done.returncode}")
    return block_figures(name, text)


def read_table(path, names):
    """Columns of a wrdata table, as numpy arrays."""
    table = measure.read_table(path)
    return [np.array(measure.column(table, name)) for name in names]


def check_ota(figures):
    """Reject an OTA reading whose two half-chords disagree, the sign of a point that did not settle."""
    upper, lower = figures["ota_gain_upper"], figures["ota_gain_lower"]
    if upper <= 0 or lower <= 0 or max(upper, lower) > GAIN_SPREAD * min(upper, lower):
        raise BenchError(f"ota deck: gains of {upper:.4g} above and {lower:.4g} below the level disagree")


def check_supply(figures, vdd, where):
    """The OTA deck's servo level sits 1 V under the supply, which shows that the deck ran at vdd."""
    if abs(figures["ota_level_v"] - (vdd - 1)) > 1e-6:
        raise BenchError(f"ota deck in {where} held its level at {figures['ota_level_v']:g} V, not {vdd - 1:g} V")


def check_bias(figures, name, process, temp):
    problems = measure.check_bias_current(figures[f"{name}_ibias_ua"], process, temp)
    if problems:
        raise BenchError(f"{name} deck: " + "; ".join(problems))


def model_inputs(figures, folder, vref):
    """Block figures in the model's units."""
    v_out, i10, i1 = read_table(folder / "mirror_out.txt", ["v-sweep", "i(vm10)", "i(vm1)"])
    i_load10, v_load10 = read_table(folder / "load10.txt", ["i-sweep", "v(column10)"])
    i_load1, v_load1 = read_table(folder / "load1.txt", ["i-sweep", "v(column1)"])
    return {
        "v_ref": vref,
        "r_ext": figures["load_rext_kohm"] * 1e3,
        "v_os": figures["ota_offset_uv"] * 1e-6,
        "a_ota": figures["ota_gain"],
        "v_gate0": figures["ota_level_v"],
        "v_gate": figures["mirror_gate_v"],
        "gm_bank": figures["mirror_gm_bank_us"] * 1e-6,
        "ratio": {"i10": 1 + figures["mirror_ratio10_ppm"] * 1e-6,
                  "i1": amris_model.NOMINAL_RATIO["i1"] * (1 + figures["mirror_ratio1_ppm"] * 1e-6)},
        "mirror": {"i10": (v_out, i10), "i1": (v_out, i1)},
        "load": {"i10": (i_load10, v_load10), "i1": (i_load1, v_load1)},
    }


def report(blocks, result, figures):
    """Print the model, the transistors and each term of the model."""
    lines = {
        "i10_model_ua": result["i10"] * 1e6,
        "i1_model_ua": result["i1"] * 1e6,
        "i10_ua": figures["macro_i10_ua"],
        "i1_ua": figures["macro_i1_ua"],
        "i10_error_pct": amris_model.error_pct(result["i10"] * 1e6, figures["macro_i10_ua"]),
        "i1_error_pct": amris_model.error_pct(result["i1"] * 1e6, figures["macro_i1_ua"]),
        "res_model_v": result["v_res"],
        "res_v": figures["macro_res_v"],
        "gate_model_v": blocks["v_gate"],
        "gate_v": figures["macro_gate_v"],
        "ota_offset_uv": figures["ota_offset_uv"],
        "ota_gain_db": 20 * np.log10(blocks["a_ota"]),
        "gm_bank_us": figures["mirror_gm_bank_us"],
        "loop_gain_db": 20 * np.log10(result["loop_gain"]),
        "rext_kohm": figures["load_rext_kohm"],
        "ratio10_ppm": figures["mirror_ratio10_ppm"],
        "ratio1_ppm": figures["mirror_ratio1_ppm"],
        "load10_v": result["i10_load_v"],
        "load1_v": result["i1_load_v"],
        "rout10_gohm": result["i10_rout"] / 1e9,
        "rout1_gohm": result["i1_rout"] / 1e9,
        "limit_threshold_ua": figures["limit_threshold_ua"],
        "limit_ratio": amris_model.threshold_ratio(figures["limit_threshold_ua"], figures["macro_i10_ua"]),
    }
    for output in amris_model.NOMINAL_RATIO:
        for term, value in result[f"{output}_terms_ppm"].items():
            lines[f"{output}_{term}_ppm"] = value
    for name, value in lines.items():
        print(f"{name} = {value:.7g}")


def main():
    try:
        folder = Path(measure.environment("SIGNOFF_DIR"))
        header = measure.environment("SIGNOFF_HEADER")
        netlist = measure.environment("SIGNOFF_NETLIST")
        vref = float(measure.environment("SIGNOFF_VREF"))
        process = measure.environment("SIGNOFF_PROCESS")
        temp = float(measure.environment("SIGNOFF_TEMP"))
        print(f"model bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {process}, "
              f"{measure.environment('SIGNOFF_VDD')} V, {temp:g} C", flush=True)

        # run the block decks and the macro
        figures = {}
        for name in DECKS:
            figures.update(simulate(name, folder, header, netlist))
        check_ota(figures)
        for name in ("ota", "mirror"):
            check_bias(figures, name, process, temp)

        # predict and compare
        blocks = model_inputs(figures, folder, vref)
        result = amris_model.predict(blocks)
        report(blocks, result, figures)
    except (BenchError, amris_model.ModelError, measure.MeasurementError) as error:
        print(f"model bench failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
