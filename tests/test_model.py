"""Amris model tests"""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import amris_model  # noqa: E402
import bench  # noqa: E402
import fit  # noqa: E402
import predict  # noqa: E402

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


@pytest.mark.parametrize("upper, lower", [(1.6e5, 1e5), (1e5, 1.6e5)])
def test_ota_gains_apart_by_more_than_the_spread_fail(upper, lower):
    with pytest.raises(bench.BenchError, match="disagree"):
        bench.check_ota({"ota_gain_upper": upper, "ota_gain_lower": lower})


@pytest.mark.parametrize("upper, lower", [(1.4e5, 1e5), (1e5, 1.4e5)])
def test_ota_gains_within_the_spread_pass(upper, lower):
    bench.check_ota({"ota_gain_upper": upper, "ota_gain_lower": lower})


def test_ota_level_at_another_supply_fails():
    bench.check_supply({"ota_level_v": 2.3}, 3.3, "fit_27c_3v3")
    with pytest.raises(bench.BenchError, match="held its level at 2.3 V, not 1.7 V"):
        bench.check_supply({"ota_level_v": 2.3}, 2.7, "fit_27c_2v7")
    with pytest.raises(bench.BenchError, match="not 2.6 V"):
        bench.check_supply({"ota_level_v": 2.3}, 3.6, "fit_27c_3v6")


# limiter threshold

def test_good_limit_log_gives_the_threshold():
    figures = bench.block_figures("limit", (CASES / "limit_good.log").read_text())
    assert figures["limit_threshold_ua"] == pytest.approx(11.85002)
    assert figures["limit_gate_v"] == pytest.approx(1.521883)


def test_limit_deck_without_a_crossing_fails():
    with pytest.raises(bench.BenchError, match="limit deck failed"):
        bench.block_figures("limit", (CASES / "limit_nocross.log").read_text())


def test_limit_log_without_its_threshold_fails():
    text = (CASES / "limit_good.log").read_text().replace("limit_threshold_ua = 1.1850020000e+01\n", "")
    with pytest.raises(bench.BenchError, match="printed no limit_threshold_ua"):
        bench.block_figures("limit", text)


@pytest.mark.parametrize("threshold, current, ratio", [(12.0, 10.0, 1.2), (10.0, 12.0, 10 / 12)])
def test_threshold_ratio_in_both_orders(threshold, current, ratio):
    assert amris_model.threshold_ratio(threshold, current) == pytest.approx(ratio)


# error of the model against the transistors

@pytest.mark.parametrize("model, transistors, error", [
    (9.99, 10.0, 0.1), (10.01, 10.0, 0.1), (8.0, 10.0, 20.0), (10.0, 8.0, 25.0), (12.0, 10.0, 20.0)])
def test_error_is_absolute_and_relative_to_the_transistors(model, transistors, error):
    assert amris_model.error_pct(model, transistors) == pytest.approx(error)


# mapping of deck figures into the model's units

MAPPING = CASES / "mapping"


def mapped_figures(folder=MAPPING, replace=None):
    figures = {}
    for name in bench.DECKS:
        text = (folder / f"{name}.log").read_text()
        for old, new in (replace or {}).items():
            text = text.replace(old, new)
        figures.update(bench.block_figures(name, text))
    return figures


def test_mapping_gives_each_scalar_its_sign_and_unit():
    blocks = bench.model_inputs(mapped_figures(), MAPPING, 1.2)
    assert blocks["v_ref"] == 1.2
    assert blocks["r_ext"] == pytest.approx(120.2e3, rel=1e-12)
    assert blocks["v_os"] == pytest.approx(+98e-6, rel=1e-12)
    assert blocks["a_ota"] == pytest.approx(1.8e5, rel=1e-12)
    assert blocks["v_gate0"] == pytest.approx(2.3, rel=1e-12)
    assert blocks["v_gate"] == pytest.approx(2.234, rel=1e-12)
    assert blocks["gm_bank"] == pytest.approx(47e-6, rel=1e-12)
    assert blocks["ratio"]["i10"] == pytest.approx(1 + 12.5e-6, rel=1e-12)
    assert blocks["ratio"]["i1"] == pytest.approx(0.1 * (1 - 250e-6), rel=1e-12)


def test_mapping_keeps_a_negative_offset_negative():
    figures = mapped_figures(replace={"ota_offset_uv = 9.8000000000e+01": "ota_offset_uv = -1.530000000e+01"})
    assert bench.model_inputs(figures, MAPPING, 1.2)["v_os"] == pytest.approx(-15.3e-6, rel=1e-12)


def test_mapping_gives_the_curves_in_volts_and_amperes():
    blocks = bench.model_inputs(mapped_figures(), MAPPING, 1.2)
    v_out, i10 = blocks["mirror"]["i10"]
    _, i1 = blocks["mirror"]["i1"]
    assert v_out[0] == pytest.approx(0.2) and v_out[-1] == pytest.approx(3.0)
    assert np.interp(1.2, v_out, i10) == pytest.approx(10e-6, rel=1e-9)
    assert np.interp(1.2, v_out, i1) == pytest.approx(1e-6, rel=1e-9)
    for output, top, resistance in (("i10", 20e-6, 50e3), ("i1", 2e-6, 500e3)):
        current, voltage = blocks["load"][output]
        assert current[-1] == pytest.approx(top)
        assert voltage == pytest.approx(1.0 + current * resistance)


def test_mapped_blocks_predict_the_offset_into_i10():
    result = amris_model.predict(bench.model_inputs(mapped_figures(), MAPPING, 1.2))
    assert result["i10_terms_ppm"]["offset"] == pytest.approx(98e-6 / 1.2 * 1e6)
    assert result["v_res"] == pytest.approx(1.2 + 98e-6 + (2.234 - 2.3) / 1.8e5, rel=1e-9)


# fit over temperature and supply

def known_figure(temp, vdd):
    """Quadratic in temperature and supply with no cross term, which the fit must recover exactly."""
    dt, dv = temp - 27, vdd - 3.3
    return 5 + 0.3 * dt - 2e-3 * dt * dt + 0.7 * dv + 0.1 * dv * dv


def test_fit_recovers_a_quadratic_in_temperature_and_supply():
    coefficients = fit.fit_coefficients({point: known_figure(*point) for point in fit.FIT_POINTS})
    for temp, vdd in [(-10, 3.0), (90, 3.0), (60, 3.3), (125, 2.7)]:
        assert fit.evaluate(coefficients, temp, vdd) == pytest.approx(known_figure(temp, vdd), abs=1e-9)


def test_fit_recovers_an_array_point_by_point():
    scale = np.array([1.0, -2.0, 0.5])
    coefficients = fit.fit_coefficients({point: known_figure(*point) * scale for point in fit.FIT_POINTS})
    assert fit.evaluate(coefficients, 90, 3.0) == pytest.approx(known_figure(90, 3.0) * scale, abs=1e-9)


def test_missing_fit_point_fails():
    values = {point: known_figure(*point) for point in fit.FIT_POINTS if point != (27.0, 2.7)}
    with pytest.raises(fit.FitError, match="no figures at 27 C, 2.7 V"):
        fit.fit_coefficients(values)


def test_fit_point_without_a_number_fails():
    values = {point: known_figure(*point) for point in fit.FIT_POINTS}
    values[(125.0, 3.3)] = float("nan")
    with pytest.raises(fit.FitError, match="no number"):
        fit.fit_coefficients(values)


def blocks_at_point(temp, vdd):
    """Block figures that follow the fit's form, with a board resistor of -10 ppm/K."""
    dt, dv = temp - 27, vdd - 3.3
    return blocks(
        r_ext=120e3 * (1 - 10e-6 * dt), v_os=(120 + 1.0 * dt + 0.004 * dt * dt + 150 * dv) * 1e-6,
        a_ota=10 ** ((100 - 0.001 * dt * dt + 2 * dv) / 20), v_gate0=vdd - 1, v_gate=vdd - 0.94 - 1e-3 * dt,
        gm_bank=(50 - 0.1 * dt) * 1e-6, ratio={"i10": 1 + 1e-6 * dt, "i1": 0.1 * (1 - 2e-6 * dt)},
        mirror={"i10": linear_mirror(10e-6, 1.2, 1e9 * (1 + 0.002 * dt)), "i1": linear_mirror(1e-6, 1.2, 1e10)},
        load={"i10": linear_load(1.0 - 2e-3 * dt, 50e3), "i1": linear_load(1.0 - 2e-3 * dt, 500e3)})


def test_fitted_blocks_predict_the_currents_between_the_fit_points():
    fitted = fit.fit_blocks({point: blocks_at_point(*point) for point in fit.FIT_POINTS})
    for temp, vdd in predict.HELD_OUT:
        direct = amris_model.predict(blocks_at_point(temp, vdd))
        from_fit = amris_model.predict(fit.blocks_at(fitted, temp, vdd))
        for output in ("i10", "i1"):
            assert from_fit[output] == pytest.approx(direct[output], rel=1e-7)


def test_fit_follows_the_board_resistor():
    fitted = fit.fit_blocks({point: blocks_at_point(*point) for point in fit.FIT_POINTS})
    assert fit.blocks_at(fitted, 90, 3.0)["r_ext"] == pytest.approx(120e3 * (1 - 630e-6), rel=1e-9)


def test_mirror_sweep_short_of_the_fit_range_fails():
    points = {point: blocks_at_point(*point) for point in fit.FIT_POINTS}
    v_out, current = points[(27.0, 2.7)]["mirror"]["i10"]
    points[(27.0, 2.7)]["mirror"]["i10"] = (v_out[v_out < 2.0], current[v_out < 2.0])
    with pytest.raises(fit.FitError, match="does not cover"):
        fit.fit_blocks(points)


def test_load_lines_on_different_sweeps_fail():
    points = {point: blocks_at_point(*point) for point in fit.FIT_POINTS}
    current, voltage = points[(125.0, 3.3)]["load"]["i1"]
    points[(125.0, 3.3)]["load"]["i1"] = (current * 1.01, voltage)
    with pytest.raises(fit.FitError, match="i1 load lines"):
        fit.fit_blocks(points)


def test_fit_points_survive_their_record(tmp_path):
    points = {point: blocks_at_point(*point) for point in fit.FIT_POINTS}
    fit.save_points(tmp_path / "fit_points.json", points)
    again = fit.load_points(tmp_path / "fit_points.json")
    expected = amris_model.predict(fit.blocks_at(fit.fit_blocks(points), 90, 3.0))
    assert amris_model.predict(fit.blocks_at(fit.fit_blocks(again), 90, 3.0))["i10"] == expected["i10"]


def test_missing_fit_record_fails(tmp_path):
    with pytest.raises(fit.FitError, match="was not written"):
        fit.load_points(tmp_path / "fit_points.json")


# decks of the predict bench

def test_point_names():
    assert predict.point_name(-10, 3.0) == "m10c_3v0"
    assert predict.point_name(125, 3.3) == "125c_3v3"


def test_point_header_changes_the_supply(tmp_path):
    header = tmp_path / "signoff_header.spice"
    header.write_text("* typical\n.temp 27\n.param vdd=3.3\n.param vref=1.2\n")
    written = predict.point_header(header, 2.7, tmp_path)
    assert written.read_text() == "* typical\n.temp 27\n.param vdd=2.7\n.param vref=1.2\n"


def test_header_with_two_supplies_fails(tmp_path):
    header = tmp_path / "signoff_header.spice"
    header.write_text(".param vdd=3.3\n.param vdd=3.6\n")
    with pytest.raises(bench.BenchError, match="exactly one line"):
        predict.point_header(header, 2.7, tmp_path)


def test_point_deck_sets_the_temperature_first():
    text = predict.point_deck("load", "header.spice", "cells.spice", -40)
    assert ".control\noption temp=-40\nset wr_singlescale" in text


def lines_with(i10_error, i1_error):
    return {"i10_error_pct": i10_error, "i1_error_pct": i1_error}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_the_largest_of_each_output(order):
    compared = [lines_with(0.002, 0.009), lines_with(0.007, 0.001), lines_with(0.0, 0.0)][::order]
    assert predict.worst_errors(compared) == {"i10": 0.007, "i1": 0.009}


def test_worst_error_without_a_point_fails():
    with pytest.raises(bench.BenchError, match="no held-out point"):
        predict.worst_errors([])


def fitted_known():
    return fit.fit_blocks({point: blocks_at_point(*point) for point in fit.FIT_POINTS})


@pytest.mark.parametrize("factor", [1 + 1e-3, 1 - 1e-3])
def test_compare_reads_each_output_against_its_own_transistors(factor):
    temp, vdd = predict.HELD_OUT[0]
    direct = amris_model.predict(blocks_at_point(temp, vdd))
    figures = {"macro_i10_ua": direct["i10"] * 1e6 * factor, "macro_i1_ua": direct["i1"] * 1e6 * factor ** 3,
               "macro_res_v": 1.2}
    lines = predict.compare(fitted_known(), temp, vdd, figures)
    assert lines["i10_model_ua"] == pytest.approx(direct["i10"] * 1e6, rel=1e-7)
    assert lines["i10_ua"] == figures["macro_i10_ua"]
    for output, transistors in (("i10", figures["macro_i10_ua"]), ("i1", figures["macro_i1_ua"])):
        expected = abs(lines[f"{output}_model_ua"] / transistors - 1) * 100
        assert lines[f"{output}_error_pct"] == pytest.approx(expected, rel=1e-9)
    assert lines["i10_error_pct"] == pytest.approx(abs(1 / factor - 1) * 100, rel=1e-4)
    assert lines["i1_error_pct"] == pytest.approx(abs(1 / factor ** 3 - 1) * 100, rel=1e-4)


def test_held_out_points_reach_both_supply_ends_outside_the_fit():
    supplies = {vdd for _, vdd in predict.HELD_OUT}
    assert {2.7, 3.6} <= supplies
    fit_temperatures = {temp for temp, _ in fit.FIT_POINTS}
    assert all(temp not in fit_temperatures for temp, _ in predict.HELD_OUT)
    temp, low, high = predict.SUPPLY_CHANGE
    assert (temp, low) in predict.HELD_OUT and (temp, high) in predict.HELD_OUT


def held_out_lines(fitted, temp, vdd):
    """Lines of compare() with the transistors given by blocks_at_point, which the fit follows exactly."""
    direct = amris_model.predict(blocks_at_point(temp, vdd))
    figures = {"macro_i10_ua": direct["i10"] * 1e6, "macro_i1_ua": direct["i1"] * 1e6, "macro_res_v": 1.2}
    return predict.compare(fitted, temp, vdd, figures)


def test_supply_change_of_a_full_fit_agrees():
    fitted = fitted_known()
    temp, low, high = predict.SUPPLY_CHANGE
    lines = predict.supply_change(held_out_lines(fitted, temp, low), held_out_lines(fitted, temp, high))
    for output in ("i10", "i1"):
        # 150 uV/V of offset over 0.9 V is 112.5 ppm of 1.2 V
        assert lines[f"predict_{output}_supply_ppm"] == pytest.approx(112.5, rel=0.02)
        assert lines[f"predict_{output}_supply_error_pct"] < 1e-5


def test_supply_change_of_a_fit_without_supply_terms_fails():
    flat = {point: blocks_at_point(point[0], fit.VNOM) for point in fit.FIT_POINTS}
    fitted = fit.fit_blocks(flat)
    temp, low, high = predict.SUPPLY_CHANGE
    lines = predict.supply_change(held_out_lines(fitted, temp, low), held_out_lines(fitted, temp, high))
    for output in ("i10", "i1"):
        assert lines[f"predict_{output}_supply_model_ppm"] == pytest.approx(0.0, abs=1e-6)
        assert lines[f"predict_{output}_supply_error_pct"] == pytest.approx(0.01125, rel=0.02)


@pytest.mark.parametrize("model_ua, error", [(10.0012, 0.0), (10.0, 0.012), (10.0024, 0.012)])
def test_supply_change_error_is_absolute(model_ua, error):
    low = {"i10_ua": 10.0, "i10_model_ua": 10.0, "i1_ua": 1.0, "i1_model_ua": 1.0}
    high = {"i10_ua": 10.0012, "i10_model_ua": model_ua, "i1_ua": 1.0, "i1_model_ua": 1.0}
    lines = predict.supply_change(low, high)
    assert lines["predict_i10_supply_ppm"] == pytest.approx(120.0)
    assert lines["predict_i10_supply_error_pct"] == pytest.approx(error, abs=1e-9)
    assert lines["predict_i1_supply_error_pct"] == 0


def test_log_at_another_temperature_fails():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    predict.check_temperature("ota", log, 27)
    with pytest.raises(bench.BenchError, match="ran at \\[27.0\\] C, not 90 C"):
        predict.check_temperature("ota", log, 90)
    with pytest.raises(bench.BenchError, match="not 90 C"):
        predict.check_temperature("ota", "", 90)


# planted slips, each applied to a copy that its own tests must then fail

SLIPS = [
    ("model_offset_sign", "test_model.py", "mapping or mapped"),
    ("model_draw_scale", "test_yield.py", "one_sigma_window_of_the_offset"),
    ("model_no_offset", "test_model.py", "test_predict_terms_have_known_values or mapped_blocks"),
    ("model_fit_no_temperature", "test_model.py", "fit_recovers or board_resistor or between_the_fit_points"),
    ("model_fit_no_supply", "test_model.py", "fit_recovers or supply_change_of_a_full_fit"),
]


def run_copy(folder, tests, selection):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"tests/{tests}",
                           "-k", selection], cwd=folder, capture_output=True, text=True)


@pytest.mark.parametrize("slip, tests, selection", SLIPS, ids=[slip for slip, _, _ in SLIPS])
def test_planted_slip_fails_its_tests(tmp_path, slip, tests, selection):
    ignore = shutil.ignore_patterns("__pycache__")
    for folder in ("model", "benches", "signoff", "tests/cases/model"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=ignore)
    for name in ("test_model.py", "test_yield.py"):
        shutil.copy(ROOT / "tests" / name, tmp_path / "tests" / name)

    # the copy passes before the slip and fails after it
    clean = run_copy(tmp_path, tests, selection)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults" / f"{slip}.patch")], cwd=tmp_path,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    caught = run_copy(tmp_path, tests, selection)
    assert caught.returncode == 1, caught.stdout + caught.stderr
    assert " failed" in caught.stdout
