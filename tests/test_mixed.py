"""Mixed run tests"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import mixed  # noqa: E402

VDDD = 1.08


def deck():
    return mixed.trim.deck_text("header.spice", "cells.spice", mixed.search_steps(VDDD, 50e-9), "mixed")


# deck

def test_bridges_have_their_own_edges():
    text = deck()
    for model in ("adc_bridge", "dac_bridge"):
        line = next(line for line in text.splitlines() if model in line)
        assert ("rise_delay" in line and "fall_delay" in line) or ("t_rise" in line and "t_fall" in line)
    assert "out_high={vddd}" in text


def test_register_is_loaded_from_the_run_folder():
    assert f'sim_args=["{mixed.COMPILED}"]' in deck()
    assert 'simulation="ivlng"' in deck()


def test_vector_order_matches_the_wrapper():
    wrapper = (ROOT / "benches" / "mixed_reg.sv").read_text()
    ports = dict(re.findall(r"\.(\w+)\s*\((\w+\[[\d:]+\])\)", wrapper))
    assert ports == {"rst_n": "in[3]", "sclk": "in[2]", "sdi": "in[1]", "load": "in[0]", "sdo": "out[7]",
                     "trim": "out[6:0]"}
    line = next(line for line in deck().splitlines() if line.startswith("Aregister"))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", line)
    assert inputs.split() == ["rst_n_d", "sclk_d", "sdi_d", "load_d"]
    assert outputs.split() == ["sdo_d"] + [f"code{bit}" for bit in range(6, -1, -1)]


def test_each_write_shifts_seven_bits_and_loads_once():
    lines = mixed.write_steps("trial", VDDD)
    sclk = next(line for line in lines if line.startswith("alter @vsclk"))
    load = next(line for line in lines if line.startswith("alter @vload"))
    assert sclk.count("$&pt") == 1 + 4 * (mixed.BITS + 1)
    assert load.count("$&pt") == 5
    levels = [line for line in lines if line.startswith("let level")]
    assert [line.split()[1] for line in levels] == [f"level{k}" for k in range(mixed.BITS)]
    assert "floor(trial / 64)" in levels[0]
    assert "floor(trial / 1)" in levels[-1]


def test_search_writes_every_trial_check_and_the_chosen_code():
    text = "\n".join(mixed.search_steps(VDDD, 50e-9))
    assert text.count("echo \"write $&") == mixed.BITS + 4 + 1
    assert text.count("resume") == mixed.BITS + 4 + 1


# register answer

def table(writes, code_after=None, moved=False, sdo_after=None):
    """Pin levels sampled at the instants the bench reads, for writes of (code, start)."""
    rows = [(mixed.POWER_UP, mixed.MIDDLE, 1)]
    held = mixed.MIDDLE
    for code, start in writes:
        during = code if moved else held
        after = code if code_after is None else code_after
        sdo = code // mixed.MIDDLE if sdo_after is None else sdo_after
        rows += [(start + mixed.BITS * mixed.PERIOD, during, held // mixed.MIDDLE),
                 (start + (mixed.BITS + 1) * mixed.PERIOD + mixed.EDGE_DELAY, after, sdo)]
        held = code
    names = ["time", "v(sdo)"] + [f"v(trim{bit})" for bit in range(mixed.BITS)]
    columns = {name: [] for name in names}
    for time, code, sdo in rows:
        columns["time"].append(time)
        columns["v(sdo)"].append(VDDD * sdo)
        for bit in range(mixed.BITS):
            columns[f"v(trim{bit})"].append(VDDD * ((code >> bit) & 1))
    return columns


WRITES = [(64, 20e-6), (96, 25e-6), (80, 30e-6)]


@pytest.fixture(autouse=True)
def table_columns(monkeypatch):
    monkeypatch.setattr(measure, "column", lambda data, name: data[name])


def test_register_that_answers_passes():
    assert mixed.check_register(table(WRITES), WRITES, VDDD) == 3


def test_register_at_zero_fails():
    silent = {name: [0.0] * 7 if name != "time" else values for name, values in table(WRITES).items()}
    with pytest.raises(mixed.MixedError, match="did not answer"):
        mixed.check_register(silent, WRITES, VDDD)


def test_code_that_moves_during_the_shift_fails():
    with pytest.raises(mixed.MixedError, match="before its load"):
        mixed.check_register(table(WRITES, moved=True), WRITES, VDDD)


def test_wrong_code_after_the_load_fails():
    with pytest.raises(mixed.MixedError, match="after loading"):
        mixed.check_register(table(WRITES, code_after=2), WRITES, VDDD)


def test_wrong_readback_fails():
    with pytest.raises(mixed.MixedError, match="after loading"):
        mixed.check_register(table([(96, 25e-6)], sdo_after=0), [(96, 25e-6)], VDDD)


def test_missing_register_file_stops_the_run(monkeypatch, tmp_path):
    class Done:
        returncode = 0
        stdout = "Unable to open input file.\n"
        stderr = ""

    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(mixed.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(mixed.trim.TrimError, match="Unable to open"):
        mixed.trim.run_deck(tmp_path, ["echo"], 50e-9, "mixed")
    assert (tmp_path / "mixed.sp").is_file() and (tmp_path / "mixed.log").is_file()
