"""Core layout centroid check tests"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import amris_core  # noqa: E402
import unit_array  # noqa: E402


def swapped(pattern, row, column):
    """A copy of pattern with the units at column and column + 1 of row exchanged."""
    text = list(pattern[row])
    text[column], text[column + 1] = text[column + 1], text[column]
    return pattern[:row] + ["".join(text)] + pattern[row + 1:]


def check(capsys):
    code = amris_core.main(["--check"])
    output = capsys.readouterr().out
    print(output)
    return code, output


def test_drawn_pattern_passes(capsys):
    code, output = check(capsys)
    assert code == 0
    assert "centroid off" not in output


# One adjacent swap moves the reference and I10 centroids by a pitch over 20 units.
@pytest.mark.parametrize("row, column", [(0, 1), (1, 12)])
def test_adjacent_swap_fails(capsys, monkeypatch, row, column):
    pattern = swapped(unit_array.PATTERN, row, column)
    assert sorted(unit_array.PATTERN[row][column:column + 2]) == ["R", "T"]
    monkeypatch.setattr(unit_array, "PATTERN", pattern)

    # move both groups by the same step
    offsets = unit_array.centroid_offsets()
    step = unit_array.PITCH / 20
    assert offsets["R"] == pytest.approx(step, abs=1e-9)
    assert offsets["T"] == pytest.approx(step, abs=1e-9)
    assert offsets["O"] == pytest.approx(0.0, abs=1e-9)

    # fail the core's check
    code, output = check(capsys)
    assert code == 1
    assert "centroid off: reference" in output
    assert "centroid off: i10" in output
    assert "centroid off: i1 " not in output
