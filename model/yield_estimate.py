#!/usr/bin/env python3
"""Amris yield estimate"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import stats

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import amris_model  # noqa: E402
import bench  # noqa: E402
import runs  # noqa: E402

CONFIG = "signoff/amris.toml"
CORNERS = ["typical", "slow_cold", "fast_hot"]
MISMATCH_SAMPLES = 30
DRAWS = 5000
SEED = 1
# block figures that mismatch moves, drawn together with their measured covariance
DRAWN = ["ota_offset_uv", "ratio10_ppm", "ratio1_ppm", "limit_threshold_ua"]
MODEL_ERROR_PPM = 50
NOMINAL_REXT = 120e3
CONFIDENCE = 0.95


class YieldError(Exception):
    pass


def simulate(out, samples, jobs):
    command, code, output, _ = runs.signoff_sim(
        [CONFIG, "model", "--corner", ",".join(CORNERS), "--samples", samples, "--out", out, "-j", jobs])
    if code != 0 or "SIGNOFF ERROR" in output:
        print(output, end="", file=sys.stderr)
        raise YieldError(f"signoff sim stopped with exit code {code}")
    return command


def windows():
    """Windows of the dc bench's I10 and I1 rows, in uA."""
    bounds = runs.limits()
    return {"i10": bounds["dc.i10_ua"], "i1": bounds["dc.i1_ua"]}


def command_figures(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise YieldError(f"no command.log in {folder}")
    return bench.parse_figures(log.read_text(errors="replace"))


def header_parameter(folder, name):
    """A parameter that signoff's header sets for the run."""
    header = folder / "header.spice"
    if not header.is_file():
        raise YieldError(f"no header.spice in {folder}")
    match = re.search(rf"^\.param {name}=(\S+)$", header.read_text(), re.MULTILINE)
    if not match:
        raise YieldError(f"{header} sets no {name}")
    return float(match[1])


def nominal_run(folder):
    """Block figures of the run without mismatch, as the model takes them, and the limiter's threshold in uA."""
    figures = {}
    for name in bench.DECKS:
        log = folder / f"{name}.log"
        if not log.is_file():
            raise YieldError(f"no {name}.log in {folder}")
        figures.update(bench.block_figures(name, log.read_text(errors="replace")))
    return bench.model_inputs(figures, folder, header_parameter(folder, "vref")), figures["limit_threshold_ua"]


def sample_table(base, corner):
    """Drawn figures and the model's and transistors' currents of each mismatch sample."""
    folders = sorted(base.glob(f"{corner}_sample_*"))
    if len(folders) != MISMATCH_SAMPLES:
        raise YieldError(f"{len(folders)} mismatch runs at {corner}, not {MISMATCH_SAMPLES}")
    needed = DRAWN + ["i10_ua", "i1_ua", "i10_model_ua", "i1_model_ua"]
    rows = []
    for folder in folders:
        figures = command_figures(folder)
        missing = [name for name in needed if name not in figures]
        if missing:
            raise YieldError(f"the run in {folder} printed no {', '.join(missing)}")
        rows.append([figures[name] for name in needed])
    table = dict(zip(needed, np.array(rows).T))
    table["run"] = [folder.name for folder in folders]
    return table


def draw_blocks(nominal, deviation):
    """The nominal block figures with one drawn set of mismatch deviations added."""
    blocks = dict(nominal)
    blocks["v_os"] = nominal["v_os"] + deviation[0] * 1e-6
    blocks["ratio"] = {"i10": nominal["ratio"]["i10"] * (1 + deviation[1] * 1e-6),
                       "i1": nominal["ratio"]["i1"] * (1 + deviation[2] * 1e-6)}
    return blocks


def sample_covariance(samples):
    """Covariance of the drawn figures over the mismatch runs, in uV, ppm and uA."""
    return np.cov(np.array([samples[name] for name in DRAWN]))


def draw(nominal, threshold, covariance, limits, rng):
    """Currents and threshold of each draw, whether it lies inside each window, and whether its limiter acts."""
    deviations = rng.multivariate_normal(np.zeros(len(DRAWN)), covariance, size=DRAWS)
    currents = {"i10": np.empty(DRAWS), "i1": np.empty(DRAWS)}
    for k, deviation in enumerate(deviations):
        result = amris_model.predict(draw_blocks(nominal, deviation))
        currents["i10"][k] = result["i10"] * 1e6
        currents["i1"][k] = result["i1"] * 1e6
    currents["threshold"] = threshold + deviations[:, DRAWN.index("limit_threshold_ua")]
    inside = {output: (currents[output] >= low) & (currents[output] <= high)
              for output, (low, high) in limits.items()}
    acting = amris_model.limiter_acts(currents["threshold"], currents["i10"])
    return currents, inside, acting


def passing(result):
    """Draws inside both windows with the limiter idle."""
    return result["inside"]["i10"] & result["inside"]["i1"] & ~result["acting"]


def estimate(nominal, threshold, samples, limits, rng):
    """Currents, windows and limiter of every draw, with the covariance that they were drawn from."""
    covariance = sample_covariance(samples)
    currents, inside, acting = draw(nominal, threshold, covariance, limits, rng)
    return {"currents": currents, "inside": inside, "acting": acting, "covariance": covariance, "samples": samples,
            "threshold": threshold}


def model_errors_ppm(samples):
    """Model against the transistors in each mismatch run, in ppm."""
    return {output: np.abs(samples[f"{output}_model_ua"] / samples[f"{output}_ua"] - 1) * 1e6
            for output in ("i10", "i1")}


def model_error_problems(samples, corner):
    """Runs in which the model is further than MODEL_ERROR_PPM from the transistors."""
    problems = []
    for output, errors in model_errors_ppm(samples).items():
        if not np.all(np.isfinite(errors)):
            problems.append(f"{corner}: a run gave no {output.upper()} error")
        elif errors.max() > MODEL_ERROR_PPM:
            index = int(errors.argmax())
            run = samples["run"][index] if "run" in samples else f"run {index}"
            problems.append(f"{corner}: the model's {output.upper()} is {errors.max():.1f} ppm from the transistors "
                            f"in {run}, over {MODEL_ERROR_PPM} ppm")
    return problems


def yield_lower_bound(passed, draws, confidence=CONFIDENCE):
    """One-sided lower bound of the yield (Clopper-Pearson), (1 - confidence)^(1/N) when every draw passes."""
    if passed == 0:
        return 0.0
    if passed == draws:
        return (1 - confidence) ** (1 / draws)
    return float(stats.beta.ppf(1 - confidence, passed, draws - passed + 1))


def yield_text(passed, draws):
    """'4990 of 5000, at least 99.66%', with the bound rounded down."""
    bound = math.floor(yield_lower_bound(passed, draws) * 1e4) / 100
    return f"{passed} of {draws}, at least {bound:.2f}%"


def closest_draw(results, limits, output):
    """Draw nearest to either edge of an output's window, over every corner.

    Returns the current, the edge's name and value, and the corner.
    """
    low, high = limits[output]
    best = None
    for corner, result in results.items():
        currents = result["currents"]
        for edge, value in (("low", low), ("high", high)):
            distance = np.abs(currents[output] - value)
            index = int(np.argmin(distance))
            if best is None or distance[index] < best[0]:
                best = (distance[index], float(currents[output][index]), edge, value, corner)
    return best[1:]


def closest_sentence(results, limits):
    parts = []
    for output, digits in (("i10", 3), ("i1", 4)):
        current, edge, value, corner = closest_draw(results, limits, output)
        side = "above" if current > value else "below"
        parts.append(f"{current:.{digits}f} uA for {output.upper()}, {abs(current - value):.{digits}f} uA {side} "
                     f"the {edge} edge of its window ({value:g} uA), at {corner}")
    return "The draws closest to a window edge are " + ", and ".join(parts) + "."


def resistor_sentence(results):
    """Board resistor of each corner, nominal and at the corner's temperature."""
    parts = []
    for corner, result in results.items():
        nominal, at_temperature = result["rext"], result["r_ext"]
        if math.isclose(nominal, NOMINAL_REXT, rel_tol=1e-9):
            where = "the nominal value"
        else:
            where = f"{(nominal / NOMINAL_REXT - 1) * 100:+.2g}% from {NOMINAL_REXT / 1e3:g} kOhm"
        parts.append(f"{nominal / 1e3:g} kOhm at {corner} ({where}, {at_temperature / 1e3:.4g} kOhm at its "
                     "temperature)")
    return "The board resistor is not drawn. Each corner uses its own value of rext: " + ", ".join(parts) + "."


def report(results, commands, limits):
    lines = [
        "# Yield",
        "",
        "Written by `model/yield_estimate.py` (`make yield`), which ran",
        "",
        *[f"- `{command}`" for command in commands],
        "",
        f"and drew {DRAWS} samples at each corner with numpy's default generator, seed {SEED}.",
        "",
        f"The {MISMATCH_SAMPLES} fixed-seed mismatch runs of the model bench give the sigma of the OTA offset, of",
        "both mirror ratios and of the limiter's threshold, and their covariance, on the extracted core with the",
        "schematic bias and limiter. Each draw adds one set of deviations to the block figures of the corner's run",
        "without mismatch, and the model turns it into I10 and I1. A draw passes when both lie inside the windows",
        f"of rows i10 and i1 ({limits['i10'][0]:g} uA to {limits['i10'][1]:g} uA and {limits['i1'][0]:g} uA to "
        f"{limits['i1'][1]:g} uA) and its limiter threshold lies above its I10.",
        "The threshold is the I10 at which the limiter's node lim leaves its held level, halfway to vdda, with the gate bank forced",
        "(the limit deck of the model bench). A part whose threshold lies at or below its regulated I10 would have",
        "the limiter acting while it regulates, and it counts as a failed part.",
        f"The yield is the one-sided {CONFIDENCE * 100:g}% lower bound (Clopper-Pearson) from the share of passing",
        "draws.",
        "",
        resistor_sentence(results),
        "The testbench resistor has a tc1 of -10 ppm/K about 27 C, and the table gives the value that the load",
        "deck reads at the corner's temperature.",
        "",
        "| Corner | Board resistor (kOhm) | Offset sigma (uV) | I10 ratio sigma (%) | I1 ratio sigma (%) | "
        "I10 range of draws (uA) | I1 range of draws (uA) | Threshold, no mismatch (uA) | Threshold sigma (%) | "
        "Outside I10 | Outside I1 | Limiter acting | Yield |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        currents, inside, acting = result["currents"], result["inside"], result["acting"]
        sigma = np.sqrt(np.diag(result["covariance"]))
        passed = passing(result)
        lines.append(
            f"| {corner} | {result['r_ext'] / 1e3:.4g} | {sigma[0]:.1f} | {sigma[1] * 1e-4:.3f} | "
            f"{sigma[2] * 1e-4:.3f} | "
            f"{currents['i10'].min():.3f} to {currents['i10'].max():.3f} | "
            f"{currents['i1'].min():.4f} to {currents['i1'].max():.4f} | "
            f"{result['threshold']:.3f} | {sigma[3] / result['threshold'] * 100:.2f} | "
            f"{passed.size - inside['i10'].sum()} | {passed.size - inside['i1'].sum()} | {acting.sum()} | "
            f"{yield_text(int(passed.sum()), passed.size)} |")
    acting = ", ".join(f"{result['acting'].sum()} at {corner}" for corner, result in results.items())
    lines += [
        "",
        f"The limiter would act while the part regulates in {acting}, of {DRAWS} draws at each corner.",
        "",
        closest_sentence(results, limits),
        "",
        "## The model under mismatch",
        "",
        "In each mismatch run the model bench compares the model, fed with that run's own block figures, with the",
        "transistors of the same run. The largest error over the runs of each corner must stay within",
        f"{MODEL_ERROR_PPM} ppm, or `make yield` fails after writing this record.",
        "",
        "| Corner | Runs | Largest I10 error (ppm) | Largest I1 error (ppm) | Within limit | "
        "I10 sigma, transistors (%) | I1 sigma, transistors (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        samples = result["samples"]
        errors = model_errors_ppm(samples)
        spread = {output: np.std(samples[f"{output}_ua"], ddof=1) / np.mean(samples[f"{output}_ua"]) * 100
                  for output in ("i10", "i1")}
        within = "no" if model_error_problems(samples, corner) else "yes"
        lines.append(f"| {corner} | {len(samples['i10_ua'])} | {errors['i10'].max():.1f} | {errors['i1'].max():.1f} | "
                     f"{within} | {spread['i10']:.3f} | {spread['i1']:.3f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimate the yield from the model and its mismatch runs.")
    parser.add_argument("--jobs", type=int, default=7)
    parser.add_argument("--no-run", action="store_true", help="read the last runs again")
    args = parser.parse_args(argv)
    nominal_out, samples_out = "build/runs/yield_nominal", "build/runs/yield_samples"
    record = ROOT / "build/runs/yield_commands.txt"
    try:
        if args.no_run:
            if not record.is_file():
                raise YieldError("no earlier run to read")
            commands = record.read_text().splitlines()
        else:
            commands = [simulate(nominal_out, 0, args.jobs), simulate(samples_out, MISMATCH_SAMPLES, args.jobs)]
            record.parent.mkdir(parents=True, exist_ok=True)
            record.write_text("\n".join(commands) + "\n")

        limits = windows()
        rng = np.random.default_rng(SEED)
        results = {}
        for corner in CORNERS:
            print(f"drawing {DRAWS} samples at {corner}", flush=True)
            folder = ROOT / nominal_out / "spec/model" / corner
            nominal, threshold = nominal_run(folder)
            samples = sample_table(ROOT / samples_out / "spec/model", corner)
            result = estimate(nominal, threshold, samples, limits, rng)
            result.update(rext=header_parameter(folder, "rext"), r_ext=nominal["r_ext"])
            results[corner] = result
            print(f"{corner}: {passing(result).sum()} of {DRAWS} pass, the limiter acts in "
                  f"{result['acting'].sum()}", flush=True)
    except (YieldError, bench.BenchError, bench.measure.MeasurementError, amris_model.ModelError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1

    path = ROOT / "runs/yield.md"
    path.write_text("\n".join(report(results, commands, limits)) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")

    # hold the model to the transistors of each mismatch run
    problems = [problem for corner, result in results.items() for problem in model_error_problems(result["samples"], corner)]
    for problem in problems:
        print(f"yield: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
