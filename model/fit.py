"""Amris block figures over temperature and supply"""
import json
import math

import numpy as np

TNOM = 27.0
VNOM = 3.3
# three temperatures at the nominal supply, two more supplies at 27 C
FIT_POINTS = [(-40.0, 3.3), (27.0, 3.3), (125.0, 3.3), (27.0, 2.7), (27.0, 3.6)]
SCALARS = ["r_ext", "v_os", "v_gate0", "v_gate", "gm_bank"]
OUTPUTS = ["i10", "i1"]
# Every mirror characteristic is resampled onto the drain range that the 2.7 V sweep reaches, so that the
# points of each supply line up.
DRAIN_GRID = np.linspace(0.2, 2.2, 401)


class FitError(Exception):
    pass


def fit_terms(temp, vdd):
    """1, dT, dT^2, dV and dV^2 about 27 C and 3.3 V."""
    dt, dv = temp - TNOM, vdd - VNOM
    return np.array([1.0, dt, dt * dt, dv, dv * dv])


def point_key(temp, vdd):
    return round(float(temp), 6), round(float(vdd), 6)


def fit_coefficients(values):
    """Coefficients of one figure, a number or an array, from its value at each fit point."""
    values = {point_key(*point): value for point, value in values.items()}
    missing = [point for point in FIT_POINTS if point_key(*point) not in values]
    if missing:
        raise FitError("no figures at " + ", ".join(f"{temp:g} C, {vdd:g} V" for temp, vdd in missing))
    terms = np.array([fit_terms(*point) for point in FIT_POINTS])
    rows = np.array([np.atleast_1d(np.asarray(values[point_key(*point)], dtype=float)) for point in FIT_POINTS])
    if not np.all(np.isfinite(rows)):
        raise FitError("a fit point holds no number")
    coefficients, _, rank, _ = np.linalg.lstsq(terms, rows, rcond=None)
    if rank < terms.shape[1]:
        raise FitError(f"the fit points set only {rank} of the {terms.shape[1]} fit terms")
    return coefficients


def evaluate(coefficients, temp, vdd):
    value = fit_terms(temp, vdd) @ coefficients
    return float(value[0]) if value.shape == (1,) else value


def gain_db(a_ota):
    return 20 * math.log10(a_ota)


def mirror_on_grid(mirror):
    v_out, current = mirror
    if v_out[0] > DRAIN_GRID[0] + 1e-9 or v_out[-1] < DRAIN_GRID[-1] - 1e-9:
        raise FitError(f"the output sweep from {v_out[0]:.3g} V to {v_out[-1]:.3g} V does not cover the fit's range")
    return np.interp(DRAIN_GRID, v_out, current)


def fit_blocks(points):
    """Fit of every block figure from the model's block figures at each fit point.

    The gain is fitted in dB, because it falls by a factor of ten from 27 C to 125 C, and the load lines
    are fitted point by point over the current sweep that every fit point shares.
    """
    blocks = list(points.values())
    references = {point["v_ref"] for point in blocks}
    if len(references) != 1:
        raise FitError(f"the fit points hold {len(references)} reference voltages")
    fitted = {"v_ref": references.pop()}

    # scalar figures
    for name in SCALARS:
        fitted[name] = fit_coefficients({point: figures[name] for point, figures in points.items()})
    fitted["gain_db"] = fit_coefficients({point: gain_db(figures["a_ota"]) for point, figures in points.items()})

    # ratios, output characteristics and load lines
    for output in OUTPUTS:
        fitted[f"ratio_{output}"] = fit_coefficients(
            {point: figures["ratio"][output] for point, figures in points.items()})
        fitted[f"mirror_{output}"] = fit_coefficients(
            {point: mirror_on_grid(figures["mirror"][output]) for point, figures in points.items()})
        currents = [figures["load"][output][0] for figures in blocks]
        if any(len(current) != len(currents[0]) or not np.allclose(current, currents[0], rtol=1e-9, atol=0)
               for current in currents):
            raise FitError(f"the {output} load lines of the fit points are not on one current sweep")
        fitted[f"load_current_{output}"] = np.asarray(currents[0], dtype=float)
        fitted[f"load_{output}"] = fit_coefficients(
            {point: figures["load"][output][1] for point, figures in points.items()})
    return fitted


def blocks_at(fitted, temp, vdd):
    """Block figures at a temperature and supply, from the fit, as the model takes them."""
    blocks = {"v_ref": fitted["v_ref"]}
    for name in SCALARS:
        blocks[name] = evaluate(fitted[name], temp, vdd)
    blocks["a_ota"] = 10 ** (evaluate(fitted["gain_db"], temp, vdd) / 20)
    blocks["ratio"] = {output: evaluate(fitted[f"ratio_{output}"], temp, vdd) for output in OUTPUTS}
    blocks["mirror"] = {output: (DRAIN_GRID, evaluate(fitted[f"mirror_{output}"], temp, vdd)) for output in OUTPUTS}
    blocks["load"] = {output: (fitted[f"load_current_{output}"], evaluate(fitted[f"load_{output}"], temp, vdd))
                      for output in OUTPUTS}
    return blocks


def save_points(path, points):
    """Block figures of each fit point, as JSON."""
    def plain(value):
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        if isinstance(value, (tuple, list, np.ndarray)):
            return [plain(item) for item in value]
        return float(value)

    records = [{"temp": temp, "vdd": vdd, "blocks": plain(blocks)} for (temp, vdd), blocks in points.items()]
    path.write_text(json.dumps(records))


def load_points(path):
    if not path.is_file():
        raise FitError(f"{path} was not written")
    points = {}
    for record in json.loads(path.read_text()):
        blocks = dict(record["blocks"])
        for name in ("mirror", "load"):
            blocks[name] = {output: tuple(np.array(column) for column in curve)
                            for output, curve in blocks[name].items()}
        points[point_key(record["temp"], record["vdd"])] = blocks
    return points
