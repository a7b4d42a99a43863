"""Datasheet plot tests on hand-written run folders"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

fit = plots.fit

SOURCE = "Not a sign-off. Schematic of amris_bias, amris_limit; runs in build/plots/model_temperature/spec\n"


def fake_run(folder, name, temp, vdd, figures, command=True, bench="model"):
    """A run folder as signoff sim leaves it, of a command bench or of a deck."""
    path = folder / "spec" / bench / name
    path.mkdir(parents=True)
    log = "".join(f"{key} = {value}\n" for key, value in figures.items())
    if command:
        (path / "header.spice").write_text(f"* typical\n.temp {temp}\n.param vdd={vdd}\n.param vref=1.2\n")
        (path / "command.log").write_text("running the ota deck\n" + log)
    else:
        (path / "run.sp").write_text(f"* run at tt, {vdd:g} V, {temp:g} C\n.temp {temp}\n.param vdd={vdd}\n"
                                     f"Amris model bench\n.param vdd={vdd}\n.end\n")
        (path / "run.log").write_text(log)
    return path


def transistor_figures(temp, vdd=3.3):
    """Transistor currents of a resistor of -10 ppm/K, with 50 ppm per volt of supply."""
    scale = (1 + 50e-6 * (vdd - 3.3)) / (1 - 10e-6 * (temp - 27))
    return {"i10_ua": 10 * scale, "i1_ua": scale}


def fit_blocks_at(temp, vdd):
    """Block figures that give the currents of transistor_figures, with flat mirrors and plain loads."""
    drain = np.linspace(0.2, 3.0, 57)
    current = np.linspace(0.05e-6, 20e-6, 400)
    return {
        "v_ref": 1.2, "r_ext": 120e3 * (1 - 10e-6 * (temp - 27)), "v_os": 1.2 * 50e-6 * (vdd - 3.3),
        "a_ota": 1e9, "v_gate0": vdd - 1, "v_gate": vdd - 1, "gm_bank": 50e-6, "ratio": {"i10": 1.0, "i1": 0.1},
        "mirror": {"i10": (drain, np.full_like(drain, 10e-6)), "i1": (drain, np.full_like(drain, 1e-6))},
        "load": {"i10": (current, 1.0 + current * 50e3), "i1": (current, 1.0 + current * 500e3)},
    }


def fake_predict_run(folder):
    path = folder / "predict" / "spec" / "predict" / "typical"
    path.mkdir(parents=True)
    (path / "command.log").write_text("predict_i10_error_pct = 0.0027\npredict_i1_error_pct = 0.0027\n")
    fit.save_points(path / "fit_points.json", {point: fit_blocks_at(*point) for point in fit.FIT_POINTS})
    (folder / "predict" / "source.txt").write_text(SOURCE.replace("model_temperature", "predict"))


@pytest.fixture
def plot_runs(tmp_path):
    fake_predict_run(tmp_path)
    for temp in plots.TEMPERATURES:
        fake_run(tmp_path / "model_temperature", f"typical_temp_{float(temp)}", float(temp), 3.3, transistor_figures(temp))
    for vdd in plots.SUPPLIES:
        fake_run(tmp_path / "model_supply", f"typical_vdd_{vdd}", 27.0, vdd, transistor_figures(27, vdd))
    for name in ("model_temperature", "model_supply"):
        (tmp_path / name / "source.txt").write_text(SOURCE)
    return tmp_path


@pytest.fixture
def temperature_runs(plot_runs):
    return plot_runs / "model_temperature"


# deck settings

def test_deck_settings(tmp_path):
    path = fake_run(tmp_path, "typical_temp_-40.0", -40.0, 3.3, {}, command=False)
    assert plots.temperature(path) == -40.0
    assert plots.supply(path) == 3.3
    assert plots.corner_conditions(path) == "tt, 3.3 V, -40 C"


def test_command_bench_settings_from_header(tmp_path):
    path = fake_run(tmp_path, "typical_temp_125.0", 125.0, 3.3, {})
    assert plots.temperature(path) == 125.0
    assert plots.supply(path) == 3.3


def test_deck_with_two_supplies_fails(tmp_path):
    path = fake_run(tmp_path, "typical_vdd_2.7", 27.0, 2.7, {})
    with open(path / "header.spice", "a") as deck:
        deck.write(".param vdd=3.3\n")
    with pytest.raises(plots.PlotError, match="sets vdd 2 ways"):
        plots.supply(path)


# sweeps

def test_sweep_sorted_by_deck(temperature_runs):
    points = plots.sweep(temperature_runs, "model", "typical", "temp", plots.temperature, plots.TEMPERATURES,
                         ["i10_ua", "i1_ua"])
    assert [value for value, _, _ in points] == [-40, -10, 27, 60, 90, 125]
    assert [figures["i10_ua"] for _, figures, _ in points] == pytest.approx(
        [transistor_figures(temp)["i10_ua"] for temp in plots.TEMPERATURES])


def test_sweep_missing_run_fails(temperature_runs):
    (temperature_runs / "spec/model/typical_temp_60.0/command.log").unlink()
    with pytest.raises(plots.PlotError, match="no run.log or command.log"):
        plots.sweep(temperature_runs, "model", "typical", "temp", plots.temperature, plots.TEMPERATURES, ["i10_ua"])


def test_sweep_missing_point_fails(tmp_path):
    for temp in plots.TEMPERATURES[:-1]:
        fake_run(tmp_path, f"typical_temp_{float(temp)}", float(temp), 3.3, transistor_figures(temp))
    with pytest.raises(plots.PlotError, match="not \\[-40"):
        plots.sweep(tmp_path, "model", "typical", "temp", plots.temperature, plots.TEMPERATURES, ["i10_ua"])


def test_sweep_missing_figure_fails(temperature_runs):
    (temperature_runs / "spec/model/typical_temp_27.0/command.log").write_text("i10_ua = 10.0\n")
    with pytest.raises(plots.PlotError, match="printed no i1_ua"):
        plots.sweep(temperature_runs, "model", "typical", "temp", plots.temperature, plots.TEMPERATURES,
                    ["i10_ua", "i1_ua"])


def test_folder_and_deck_disagree(temperature_runs):
    fake_run(temperature_runs, "typical_temp_85.0", 90.0, 3.3, transistor_figures(90))
    with pytest.raises(plots.PlotError, match="run at temp = 90"):
        plots.sweep(temperature_runs, "model", "typical", "temp", plots.temperature, plots.TEMPERATURES, ["i10_ua"])


# captions and plots

def test_caption_names_netlists(temperature_runs):
    assert plots.source_caption(temperature_runs, "model") == \
        "signoff sim, model bench, extracted core, schematic bias, schematic limiter"


def test_caption_names_the_fit_and_the_comparison(plot_runs):
    caption = plots.fit_caption(plot_runs, plot_runs / "model_temperature")
    assert "fitted at -40, 27, 125 C (3.3 V) and at 2.7, 3.6 V (27 C)" in caption
    assert "signoff sim, predict bench" in caption
    assert "Points: transistors, the macro deck of signoff sim, model bench" in caption
    assert "left out of the fit" in caption


def test_fitted_model_follows_the_fit_between_its_points(plot_runs):
    model = plots.fitted_model(plot_runs / "predict")
    for temp, vdd in [(-10, 3.0), (60, 3.3), (90, 3.45)]:
        assert model(temp, vdd)["i10"] == pytest.approx(transistor_figures(temp, vdd)["i10_ua"], rel=1e-6)


def test_fit_points_marked():
    assert plots.is_fit_point(125, 3.3) and plots.is_fit_point(27, 2.7)
    assert not plots.is_fit_point(90, 3.3) and not plots.is_fit_point(27, 3.0)


def test_missing_fit_record_fails(plot_runs, tmp_path):
    (plot_runs / "predict/spec/predict/typical/fit_points.json").unlink()
    with pytest.raises(plots.fit.FitError, match="was not written"):
        plots.temperature_plot(plot_runs, tmp_path / "plot_temperature.png")


def test_predict_run_without_its_errors_fails(plot_runs, tmp_path):
    (plot_runs / "predict/spec/predict/typical/command.log").write_text("predict bench failed: no deck\n")
    with pytest.raises(plots.PlotError, match="printed no predict_i10_error_pct"):
        plots.supply_plot(plot_runs, tmp_path / "plot_supply.png")


def test_no_earlier_run(tmp_path):
    with pytest.raises(plots.PlotError, match="no earlier run"):
        plots.source_caption(tmp_path, "model")


def test_temperature_plot_written(plot_runs, tmp_path):
    target = tmp_path / "plot_temperature.png"
    plots.temperature_plot(plot_runs, target)
    assert 0 < target.stat().st_size < 150_000


def test_supply_plot_written(plot_runs, tmp_path):
    target = tmp_path / "plot_supply.png"
    plots.supply_plot(plot_runs, target)
    assert 0 < target.stat().st_size < 150_000


def test_temperature_plot_wrong_supply_fails(plot_runs, tmp_path):
    deck = plot_runs / "model_temperature/spec/model/typical_temp_90.0/header.spice"
    deck.write_text(deck.read_text().replace("vdd=3.3", "vdd=3.0"))
    with pytest.raises(plots.PlotError, match="vdd = 3"):
        plots.temperature_plot(plot_runs, tmp_path / "plot_temperature.png")
