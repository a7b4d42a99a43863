"""Amris static model"""
import numpy as np

# design ratios of the output mirrors to the reference, 20:20 and 2:20 units
NOMINAL_RATIO = {"i10": 1.0, "i1": 0.1}
LOAD_ITERATIONS = 4


class ModelError(Exception):
    pass


def loop_gain(a_ota, gm_bank, r_ext):
    """DC loop gain, from the OTA input through the gate bank into the resistor."""
    return a_ota * gm_bank * r_ext


def input_error(v_os, a_ota, v_gate, v_gate0):
    """Input that the OTA needs to hold the gate bank at V_gate: V_os + (V_gate - V_gate0) / A_ota.

    The OTA output sits at V_gate0 + A_ota (V_in - V_os).
    """
    return v_os + (v_gate - v_gate0) / a_ota


def resistor_voltage(v_ref, error, loop):
    """V_res = V_ref + error (1 - 1/(1 + T)).

    V_gate is the level at which the bank gives V_ref / R_ext, so the loop removes all but
    1/(1 + T) of the input error. The factor acts on that error alone, because V_ref needs no
    gate movement from V_gate.
    """
    return v_ref + error * (1 - 1 / (1 + loop))


def reference_current(v_res, r_ext):
    """I_ref = V_res / R_ext."""
    return v_res / r_ext


def chord_resistance(v_from, v_to, v_out, i_out):
    """Output resistance of a mirror between two drain voltages, read from its output characteristic."""
    if not (v_out[0] <= min(v_from, v_to) and max(v_from, v_to) <= v_out[-1]):
        raise ModelError(f"drain voltages {v_from:.4g} V and {v_to:.4g} V lie outside the output sweep")
    drop = np.interp(v_from, v_out, i_out) - np.interp(v_to, v_out, i_out)
    if v_to == v_from or drop == 0:
        return np.inf
    resistance = (v_to - v_from) / drop
    if resistance <= 0:
        raise ModelError(f"output current rises with drain voltage between {v_from:.4g} V and {v_to:.4g} V")
    return resistance


def load_voltage(current, i_load, v_load):
    """Voltage of a column load at a current, from its load line."""
    if not i_load[0] <= current <= i_load[-1]:
        raise ModelError(f"{current * 1e6:.4g} uA lies outside the load line")
    return float(np.interp(current, i_load, v_load))


def output_current(ratio, i_ref, v_load, v_res, r_out):
    """I_out = M I_ref - (V_load - V_res) / r_out."""
    return ratio * i_ref - (v_load - v_res) / r_out


def output_point(ratio, i_ref, v_res, mirror, load):
    """Output current and load voltage where the mirror's characteristic meets the load line.

    mirror is (drain voltage, output current) of the output swept with the reference fixed,
    and load is (current, voltage) of the column load.
    """
    current = ratio * i_ref
    for _ in range(LOAD_ITERATIONS):
        v_load = load_voltage(current, *load)
        r_out = chord_resistance(v_res, v_load, *mirror)
        current = output_current(ratio, i_ref, v_load, v_res, r_out)
    return current, v_load, r_out


def predict(blocks):
    """I10, I1 and each term of the model from the block figures of one supply, temperature and process.

    Terms are in ppm of the ideal output, M_nominal V_ref / R_ext, and their sum is the output's
    departure from it to first order.
    """
    for name in ("v_ref", "r_ext", "v_os", "a_ota", "v_gate0", "v_gate", "gm_bank", "ratio", "mirror", "load"):
        if name not in blocks:
            raise ModelError(f"block figure {name} is missing")
    if blocks["a_ota"] <= 0 or blocks["gm_bank"] <= 0 or blocks["r_ext"] <= 0:
        raise ModelError("gain, gate-bank transconductance and resistor must be positive")
    v_ref, r_ext = blocks["v_ref"], blocks["r_ext"]
    loop = loop_gain(blocks["a_ota"], blocks["gm_bank"], r_ext)
    error = input_error(blocks["v_os"], blocks["a_ota"], blocks["v_gate"], blocks["v_gate0"])
    v_res = resistor_voltage(v_ref, error, loop)
    i_ref = reference_current(v_res, r_ext)
    result = {"v_res": v_res, "loop_gain": loop, "i_ref": i_ref}
    for output, nominal in NOMINAL_RATIO.items():
        ratio = blocks["ratio"][output]
        current, v_load, r_out = output_point(ratio, i_ref, v_res, blocks["mirror"][output], blocks["load"][output])
        ideal = nominal * v_ref / r_ext
        result[output] = current
        result[f"{output}_load_v"] = v_load
        result[f"{output}_rout"] = r_out
        result[f"{output}_terms_ppm"] = {
            "offset": blocks["v_os"] / v_ref * 1e6,
            "gain": (blocks["v_gate"] - blocks["v_gate0"]) / blocks["a_ota"] / v_ref * 1e6,
            "loop": -error / (1 + loop) / v_ref * 1e6,
            "ratio": (ratio / nominal - 1) * 1e6,
            "rout": -(v_load - v_res) / r_out / (ratio * i_ref) * 1e6,
        }
        result[f"{output}_ideal"] = ideal
    return result


def threshold_ratio(threshold, current):
    """Limiter threshold over the regulated output current."""
    return threshold / current


def limiter_acts(threshold, current):
    """The limiter acts on a regulating part when its threshold lies at or below the part's output current."""
    return threshold <= current


def error_pct(model, transistors):
    """Absolute error of the model against the transistors, in %."""
    return abs(model - transistors) / abs(transistors) * 100
