"""Datasheet plot tests on hand-written run folders"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

SOURCE = "Not a sign-off. Schematic of amris_bias; runs in build/plots/model_temperature/spec\n"


def fake_run(folder, name, temp, vdd, figures, command=True):
    """A run folder as signoff sim leaves it, of the model's command bench or of a deck."""
    path = folder / "spec" / "model" / name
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


def model_figures(temp):
    return {"i10_ua": 10 + temp / 1000, "i1_ua": 1 + temp / 10000,
            "i10_model_ua": 10.01 + temp / 1000, "i1_model_ua": 1.001 + temp / 10000}


@pytest.fixture
def temperature_runs(tmp_path):
    folder = tmp_path / "model_temperature"
    for temp in plots.TEMPERATURES:
        fake_run(folder, f"typical_temp_{float(temp)}", float(temp), 3.3, model_figures(temp))
    (folder / "source.txt").write_text(SOURCE)
    return folder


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
                         ["i10_ua", "i10_model_ua"])
    assert [value for value, _, _ in points] == [-40, -10, 27, 60, 90, 125]
    assert [figures["i10_ua"] for _, figures, _ in points] == pytest.approx([9.96, 9.99, 10.027, 10.06, 10.09, 10.125])


def test_sweep_missing_run_fails(temperature_runs):
    (temperature_runs / "spec/model/typical_temp_60.0/command.log").unlink()
    with pytest.raises(plots.PlotError, match="no run.log or command.log"):
        plots.sweep(temperature_runs, "model", "typical", "temp", plots.temperature, plots.TEMPERATURES, ["i10_ua"])


def test_sweep_missing_point_fails(tmp_path):
    for temp in plots.TEMPERATURES[:-1]:
        fake_run(tmp_path, f"typical_temp_{float(temp)}", float(temp), 3.3, model_figures(temp))
    with pytest.raises(plots.PlotError, match="not \\[-40"):
        plots.sweep(tmp_path, "model", "typical", "temp", plots.temperature, plots.TEMPERATURES, ["i10_ua"])


def test_sweep_missing_figure_fails(temperature_runs):
    (temperature_runs / "spec/model/typical_temp_27.0/command.log").write_text("i10_ua = 10.0\n")
    with pytest.raises(plots.PlotError, match="printed no i10_model_ua"):
        plots.sweep(temperature_runs, "model", "typical", "temp", plots.temperature, plots.TEMPERATURES,
                    ["i10_ua", "i10_model_ua"])


def test_folder_and_deck_disagree(temperature_runs):
    fake_run(temperature_runs, "typical_temp_85.0", 90.0, 3.3, model_figures(90))
    with pytest.raises(plots.PlotError, match="run at temp = 90"):
        plots.sweep(temperature_runs, "model", "typical", "temp", plots.temperature, plots.TEMPERATURES, ["i10_ua"])


# captions and plots

def test_caption_names_netlists(temperature_runs):
    assert plots.source_caption(temperature_runs, "model") == \
        "signoff sim, model bench, extracted core, schematic bias"


def test_no_earlier_run(tmp_path):
    with pytest.raises(plots.PlotError, match="no earlier run"):
        plots.source_caption(tmp_path, "model")


def test_temperature_plot_written(temperature_runs, tmp_path):
    target = tmp_path / "plot_temperature.png"
    plots.temperature_plot(temperature_runs, target)
    assert 0 < target.stat().st_size < 100_000


def test_temperature_plot_wrong_supply_fails(temperature_runs, tmp_path):
    deck = temperature_runs / "spec/model/typical_temp_90.0/header.spice"
    deck.write_text(deck.read_text().replace("vdd=3.3", "vdd=3.0"))
    with pytest.raises(plots.PlotError, match="vdd = 3"):
        plots.temperature_plot(temperature_runs, tmp_path / "plot_temperature.png")
