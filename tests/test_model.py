"""Amris model tests"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import amris_model  # noqa: E402
import bench  # noqa: E402

CASES = ROOT / "tests/cases/model"


def linear_mirror(current, v_res, r_out):
    """Output characteristic of a mirror with a constant output resistance."""
    v_out = np.linspace(0.2, 3.0, 57)
    return v_out, current - (v_out - v_res) / r_out


def linear_load(v_zero, resistance):
    """Load line of a resistor from v_zero, as (current, voltage)."""
    current = np.linspace(0.05e-6, 20e-6, 400)
    return current, v_zero + current * resistance


def blocks(**changes):
    """Block figures with a round answer: 10 uA in a 120 kOhm resistor from 1.2 V."""
    figures = {
        "v_ref": 1.2, "r_ext": 120e3, "v_os": 120e-6, "a_ota": 1e5, "v_gate0": 2.3, "v_gate": 2.36,
        "gm_bank": 50e-6, "ratio": {"i10": 1.0, "i1": 0.1},
        "mirror": {"i10": linear_mirror(10e-6, 1.2, 1e9), "i1": linear_mirror(1e-6, 1.2, 1e10)},
        "load": {"i10": linear_load(1.0, 50e3), "i1": linear_load(1.0, 500e3)},
    }
    figures.update(changes)
    return figures


# known answers of each equation

def test_loop_gain():
    assert amris_model.loop_gain(1e5, 50e-6, 120e3) == pytest.approx(6e5)


def test_input_error_adds_offset_and_gate_level():
    assert amris_model.input_error(100e-6, 1e5, 2.4, 2.3) == pytest.approx(101e-6)
    assert amris_model.input_error(100e-6, 1e5, 2.2, 2.3) == pytest.approx(99e-6)


def test_resistor_voltage_keeps_one_part_in_one_plus_t():
    assert amris_model.resistor_voltage(1.2, 1e-3, 999) == pytest.approx(1.2 + 0.999e-3, abs=1e-12)


def test_reference_current():
    assert amris_model.reference_current(1.2, 120e3) == pytest.approx(10e-6)


def test_chord_resistance_of_a_straight_line():
    v_out, current = linear_mirror(10e-6, 1.2, 2e9)
    assert amris_model.chord_resistance(1.2, 1.5, v_out, current) == pytest.approx(2e9)
    assert amris_model.chord_resistance(1.2, 0.9, v_out, current) == pytest.approx(2e9)


def test_output_current_falls_with_load_voltage():
    assert amris_model.output_current(1.0, 10e-6, 1.5, 1.2, 1e9) == pytest.approx(10e-6 - 0.3e-9)
    assert amris_model.output_current(1.0, 10e-6, 0.9, 1.2, 1e9) == pytest.approx(10e-6 + 0.3e-9)


def test_output_point_meets_the_load_line():
    current, v_load, r_out = amris_model.output_point(
        1.0, 10e-6, 1.2, linear_mirror(10e-6, 1.2, 1e9), linear_load(1.0, 50e3))
    # 1.0 V + 50 kOhm I = V and I = 10 uA - (V - 1.2 V) / 1 GOhm, solved by hand
    expected = (10e-6 + 0.2e-9) / (1 + 50e3 / 1e9)
    assert current == pytest.approx(expected, rel=1e-9)
    assert v_load == pytest.approx(1.0 + 50e3 * expected, rel=1e-6)
    assert r_out == pytest.approx(1e9, rel=1e-6)


def test_predict_terms_have_known_values():
    result = amris_model.predict(blocks())
    loop = 1e5 * 50e-6 * 120e3
    error = 120e-6 + 0.06 / 1e5
    terms = result["i10_terms_ppm"]
    assert terms["offset"] == pytest.approx(100.0)
    assert terms["gain"] == pytest.approx(0.5)
    assert terms["loop"] == pytest.approx(-error / (1 + loop) / 1.2 * 1e6)
    assert terms["ratio"] == pytest.approx(0.0, abs=1e-9)
    assert terms["rout"] == pytest.approx(-(1.5 - 1.2) / 1e9 / 10e-6 * 1e6, rel=1e-3)
    assert result["i10"] / result["i10_ideal"] - 1 == pytest.approx(sum(terms.values()) * 1e-6, abs=1e-8)


def test_predict_ratio_term_of_a_third_i1_unit():
    result = amris_model.predict(blocks(ratio={"i10": 1.0, "i1": 0.15}))
    assert result["i1_terms_ppm"]["ratio"] == pytest.approx(5e5)
    assert result["i1"] == pytest.approx(1.5e-6, rel=1e-3)


# terms of the wrong sign

@pytest.mark.parametrize("term, change, direction", [
    ("offset", {"v_os": 200e-6}, +1),
    ("gain", {"v_gate": 2.5}, +1),
    ("ratio", {"ratio": {"i10": 1.001, "i1": 0.1}}, +1),
    ("rout", {"load": {"i10": linear_load(1.2, 50e3), "i1": linear_load(1.0, 500e3)}}, -1),
])
def test_each_term_moves_i10_its_own_way(term, change, direction):
    base = amris_model.predict(blocks())
    moved = amris_model.predict(blocks(**change))
    assert math.copysign(1, moved["i10"] - base["i10"]) == direction
    assert math.copysign(1, moved["i10_terms_ppm"][term] - base["i10_terms_ppm"][term]) == direction


def test_output_current_rising_with_drain_voltage_is_rejected():
    v_out, current = linear_mirror(10e-6, 1.2, -1e9)
    with pytest.raises(amris_model.ModelError, match="rises"):
        amris_model.chord_resistance(1.2, 1.5, v_out, current)


@pytest.mark.parametrize("name", ["a_ota", "gm_bank", "r_ext"])
def test_negative_gain_or_resistor_is_rejected(name):
    with pytest.raises(amris_model.ModelError, match="positive"):
        amris_model.predict(blocks(**{name: -1.0}))


def test_load_beyond_its_line_is_rejected():
    with pytest.raises(amris_model.ModelError, match="outside the load line"):
        amris_model.load_voltage(25e-6, *linear_load(1.0, 50e3))


# block-bench outputs

def test_good_ota_log_gives_its_figures():
    figures = bench.block_figures("ota", (CASES / "ota_good.log").read_text())
    assert figures["ota_gain"] == pytest.approx(1.797650211e5)
    assert figures["ota_offset_uv"] == pytest.approx(117.65419628)


@pytest.mark.parametrize("case, message", [
    ("ota_missing.log", "printed no ota_gain"),
    ("ota_empty.log", "printed no ota_gain"),
    ("ota_garbled.log", "not a number"),
])
def test_missing_or_garbled_ota_figure_fails(case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.block_figures("ota", (CASES / case).read_text())


def test_ngspice_error_fails_the_block():
    with pytest.raises(bench.BenchError, match="mirror deck failed"):
        bench.block_figures("mirror", (CASES / "mirror_error.log").read_text())


def test_nan_figure_fails():
    text = (CASES / "ota_good.log").read_text().replace("ota_gain = 1.7976502110e+05", "ota_gain = nan")
    with pytest.raises(bench.BenchError, match="no number"):
        bench.block_figures("ota", text)


def test_garbled_table_fails():
    with pytest.raises(bench.measure.MeasurementError, match="unparsed line"):
        bench.read_table(CASES / "mirror_out_garbled.txt", ["v-sweep", "i(vm10)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.measure.MeasurementError, match="was not written"):
        bench.read_table(tmp_path / "load10.txt", ["i-sweep", "v(column10)"])


def test_missing_column_fails():
    with pytest.raises(bench.measure.MeasurementError, match="no column i\\(vm1\\)"):
        bench.read_table(CASES / "mirror_out_good.txt", ["v-sweep", "i(vm1)"])


def test_missing_block_figure_fails_the_model():
    figures = blocks()
    del figures["v_os"]
    with pytest.raises(amris_model.ModelError, match="v_os is missing"):
        amris_model.predict(figures)


def test_unsettled_ota_point_fails():
    figures = bench.block_figures("ota", (CASES / "ota_unsettled.log").read_text())
    with pytest.raises(bench.BenchError, match="disagree"):
        bench.check_ota(figures)


def test_settled_ota_reading_passes():
    bench.check_ota(bench.block_figures("ota", (CASES / "ota_good.log").read_text()))
