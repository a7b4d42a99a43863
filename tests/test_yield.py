"""Amris yield estimate tests on made-up tables"""
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import amris_model  # noqa: E402
import yield_estimate  # noqa: E402

WIDE = (0.0, 100.0)


def flat_mirror(current):
    """Output characteristic with no slope, so that I_out is M I_ref exactly."""
    v_out = np.linspace(0.2, 3.0, 57)
    return v_out, np.full_like(v_out, current)


def nominal(v_os=0.0):
    """Round block figures: 10 uA and 1 uA from 1.2 V across 120 kOhm."""
    current = np.linspace(0.05e-6, 20e-6, 400)
    return {
        "v_ref": 1.2, "r_ext": 120e3, "v_os": v_os, "a_ota": 1e9, "v_gate0": 2.3, "v_gate": 2.3,
        "gm_bank": 50e-6, "ratio": {"i10": 1.0, "i1": 0.1},
        "mirror": {"i10": flat_mirror(10e-6), "i1": flat_mirror(1e-6)},
        "load": {"i10": (current, 1.0 + current * 50e3), "i1": (current, 1.0 + current * 500e3)},
    }


def covariance(offset_uv=0.0, ratio10_ppm=0.0, ratio1_ppm=0.0, threshold_ua=0.0, correlation=0.0):
    """Covariance of offset, I10 ratio, I1 ratio and threshold, the offset and I10 ratio correlated."""
    sigma = np.diag([offset_uv, ratio10_ppm, ratio1_ppm, threshold_ua])
    shape = np.eye(4)
    shape[0, 1] = shape[1, 0] = correlation
    return sigma @ shape @ sigma


# threshold far above every current of these tests, so the limiter never acts
FAR = 100.0


def share(blocks, cov, limits, seed=3, threshold=FAR):
    _, inside, acting = yield_estimate.draw(blocks, threshold, cov, limits, np.random.default_rng(seed))
    return (inside["i10"] & inside["i1"] & ~acting).mean()


# draws of a known covariance

def test_nominal_blocks_give_round_currents():
    result = amris_model.predict(nominal())
    assert result["i10"] == pytest.approx(10e-6, rel=1e-9)
    assert result["i1"] == pytest.approx(1e-6, rel=1e-9)


def test_one_sigma_window_of_the_offset_holds_68_percent():
    sigma_ua = 10 * 2500e-6 / 1.2
    limits = {"i10": (10 - sigma_ua, 10 + sigma_ua), "i1": WIDE}
    assert share(nominal(), covariance(offset_uv=2500), limits) == pytest.approx(0.6827, abs=0.02)


def test_one_sigma_window_of_the_i1_ratio_holds_68_percent():
    sigma_ua = 1 * 2000e-6
    limits = {"i10": WIDE, "i1": (1 - sigma_ua, 1 + sigma_ua)}
    assert share(nominal(), covariance(ratio1_ppm=2000), limits) == pytest.approx(0.6827, abs=0.02)


def test_draws_spread_the_offset_by_its_sigma():
    currents, _, _ = yield_estimate.draw(nominal(), FAR, covariance(offset_uv=2500), {"i10": WIDE, "i1": WIDE},
                                         np.random.default_rng(5))
    assert np.std(currents["i10"]) / 10 == pytest.approx(2500e-6 / 1.2, rel=0.05)
    assert np.std(currents["i1"]) / 1 == pytest.approx(2500e-6 / 1.2, rel=0.05)


@pytest.mark.parametrize("shift, expected", [(+0.5, stats.norm.cdf(0.5)), (-0.5, stats.norm.cdf(-0.5))])
def test_shifted_mean_moves_the_yield_its_own_way(shift, expected):
    sigma_uv = 2500
    limits = {"i10": (10.0, 100.0), "i1": WIDE}
    assert share(nominal(), covariance(offset_uv=sigma_uv), limits) == pytest.approx(0.5, abs=0.02)
    shifted = share(nominal(v_os=shift * sigma_uv * 1e-6), covariance(offset_uv=sigma_uv), limits)
    assert shifted == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("correlation", [-0.5, 0.0, 0.5])
def test_correlation_of_offset_and_ratio_is_honoured(correlation):
    # 1200 uV of offset and 1000 ppm of ratio both move I10 by 0.1%
    spread = 1e-3 * np.sqrt(2 + 2 * correlation)
    limits = {"i10": (10 * (1 - 1e-3), 10 * (1 + 1e-3)), "i1": WIDE}
    expected = 2 * stats.norm.cdf(1e-3 / spread) - 1
    cov = covariance(offset_uv=1200, ratio10_ppm=1000, correlation=correlation)
    assert share(nominal(), cov, limits) == pytest.approx(expected, abs=0.02)


def test_covariance_of_the_mismatch_table():
    samples = {"ota_offset_uv": np.array([100.0, -100.0, 300.0, -300.0]),
               "ratio10_ppm": np.array([10.0, -10.0, 30.0, -30.0]),
               "ratio1_ppm": np.array([0.0, 0.0, 0.0, 0.0]),
               "limit_threshold_ua": np.array([12.0, 12.0, 13.0, 11.0])}
    cov = yield_estimate.sample_covariance(samples)
    assert cov[0, 0] == pytest.approx(200000 / 3)
    assert cov[0, 1] == pytest.approx(20000 / 3)
    assert cov[2, 2] == 0
    assert cov[3, 3] == pytest.approx(2 / 3)
    assert cov[0, 3] == pytest.approx(200.0)


# limiter acting while the part regulates

@pytest.mark.parametrize("threshold, current, acts", [(10.01, 10.0, False), (10.0, 10.0, True), (9.99, 10.0, True)])
def test_limiter_acts_at_or_below_the_current(threshold, current, acts):
    assert bool(amris_model.limiter_acts(threshold, current)) is acts


@pytest.mark.parametrize("threshold, sigma, expected", [
    (12.0, 1.0, stats.norm.cdf(-2.0)),
    (11.0, 1.0, stats.norm.cdf(-1.0)),
    (10.5, 0.25, stats.norm.cdf(-2.0)),
    (9.0, 1.0, stats.norm.cdf(1.0)),
])
def test_share_of_draws_with_the_limiter_acting(threshold, sigma, expected):
    wide = {"i10": WIDE, "i1": WIDE}
    currents, inside, acting = yield_estimate.draw(nominal(), threshold, covariance(threshold_ua=sigma), wide,
                                                   np.random.default_rng(7))
    assert acting.mean() == pytest.approx(expected, abs=0.007)
    assert np.std(currents["threshold"]) == pytest.approx(sigma, rel=0.05)
    assert inside["i10"].all() and inside["i1"].all()


def test_acting_limiter_fails_a_draw_inside_both_windows():
    limits = {"i10": WIDE, "i1": WIDE}
    assert share(nominal(), covariance(threshold_ua=1.0), limits, threshold=12.0) == pytest.approx(
        stats.norm.cdf(2.0), abs=0.007)
    assert share(nominal(), covariance(threshold_ua=1.0), limits, threshold=FAR) == 1.0


def test_threshold_follows_the_i10_ratio_it_shares():
    # a threshold that moves with the I10 ratio never falls under the current that it is read against
    sigma = np.array([0.0, 2e4, 0.0, 2e4 * 1e-6 * 10.5])
    cov = np.outer(sigma, sigma)
    currents, _, acting = yield_estimate.draw(nominal(), 10.5, cov, {"i10": WIDE, "i1": WIDE},
                                              np.random.default_rng(9))
    assert np.corrcoef(currents["i10"], currents["threshold"])[0, 1] == pytest.approx(1.0, abs=1e-6)
    assert not acting.any()


# model against the transistors under mismatch

def mismatch_table(i10_ppm, i1_ppm=0.0):
    runs = yield_estimate.MISMATCH_SAMPLES
    i10 = np.full(runs, 10.0)
    i1 = np.full(runs, 1.0)
    i10_model, i1_model = i10.copy(), i1.copy()
    i10_model[7] *= 1 + i10_ppm * 1e-6
    i1_model[3] *= 1 + i1_ppm * 1e-6
    return {"i10_ua": i10, "i1_ua": i1, "i10_model_ua": i10_model, "i1_model_ua": i1_model}


def test_model_within_50_ppm_passes():
    assert yield_estimate.model_error_problems(mismatch_table(40, -45), "typical") == []


def test_model_beyond_50_ppm_fails():
    problems = yield_estimate.model_error_problems(mismatch_table(60), "fast_hot")
    assert len(problems) == 1
    assert "fast_hot" in problems[0] and "I10" in problems[0] and "run 7" in problems[0]


def test_model_beyond_50_ppm_below_fails():
    problems = yield_estimate.model_error_problems(mismatch_table(0, -55), "slow_cold")
    assert len(problems) == 1 and "I1 " in problems[0]


def test_failing_run_named_by_its_folder():
    table = mismatch_table(70)
    table["run"] = [f"typical_sample_{k}" for k in range(yield_estimate.MISMATCH_SAMPLES)]
    assert "in typical_sample_7," in yield_estimate.model_error_problems(table, "typical")[0]


def test_missing_model_error_fails():
    table = mismatch_table(0)
    table["i10_model_ua"][2] = np.nan
    assert yield_estimate.model_error_problems(table, "typical") == ["typical: a run gave no I10 error"]


# yield text

@pytest.mark.parametrize("passed, text", [
    (5000, "5000 of 5000, at least 99.94%"),
    (4990, "4990 of 5000, at least 99.66%"),
    (0, "0 of 5000, at least 0.00%"),
])
def test_yield_is_written_as_its_lower_bound(passed, text):
    assert yield_estimate.yield_text(passed, 5000) == text


def test_lower_bound_lies_below_the_share():
    for passed in (1, 2500, 4999, 5000):
        assert yield_estimate.yield_lower_bound(passed, 5000) < passed / 5000 or passed == 0


def made_up_results():
    def corner(i10, i1, rext, r_ext):
        currents = {"i10": np.array(i10), "i1": np.array(i1), "threshold": np.array([12.0, 12.0])}
        return {"currents": currents, "inside": None, "acting": np.array([False, False]),
                "covariance": np.eye(4), "samples": mismatch_table(0), "threshold": 12.0, "rext": rext,
                "r_ext": r_ext}
    return {"typical": corner([9.9, 10.1], [1.0, 1.001], 120e3, 120e3),
            "slow_cold": corner([9.8, 10.0], [0.99, 1.0], 120.12e3, 120.2005e3),
            "fast_hot": corner([10.0, 10.05], [1.0, 1.019], 119.88e3, 119.7625e3)}


LIMITS = {"i10": (9.78, 10.13), "i1": (0.97, 1.02)}


def test_closest_draw_names_its_edge_and_corner():
    assert yield_estimate.closest_draw(made_up_results(), LIMITS, "i10") == (9.8, "low", 9.78, "slow_cold")
    assert yield_estimate.closest_draw(made_up_results(), LIMITS, "i1") == (1.019, "high", 1.02, "fast_hot")


@pytest.mark.parametrize("order", [1, -1])
def test_closest_draw_takes_the_distance_outside_as_well(order):
    # 10.5 uA lies 0.37 uA over the high edge, 9.85 uA 0.07 uA over the low edge
    results = made_up_results()
    results["typical"]["currents"]["i10"] = np.array([9.9, 10.5])[::order]
    results["slow_cold"]["currents"]["i10"] = np.array([9.85, 10.0])[::order]
    assert yield_estimate.closest_draw(results, LIMITS, "i10") == (9.85, "low", 9.78, "slow_cold")


def test_closest_draw_just_outside_is_written_as_outside():
    results = made_up_results()
    results["fast_hot"]["currents"]["i10"] = np.array([10.14, 10.0])
    assert yield_estimate.closest_draw(results, LIMITS, "i10") == (10.14, "high", 10.13, "fast_hot")
    assert "10.140 uA for I10, 0.010 uA above the high edge of its window (10.13 uA), at fast_hot" in (
        yield_estimate.closest_sentence(results, LIMITS))


def test_closest_sentence():
    assert yield_estimate.closest_sentence(made_up_results(), LIMITS) == (
        "The draws closest to a window edge are 9.800 uA for I10, 0.020 uA above the low edge of its window "
        "(9.78 uA), at slow_cold, and 1.0190 uA for I1, 0.0010 uA below the high edge of its window (1.02 uA), "
        "at fast_hot.")


def results_inside(acting=(False, False)):
    results = made_up_results()
    for result in results.values():
        result["inside"] = {output: np.ones(2, dtype=bool) for output in ("i10", "i1")}
        result["acting"] = np.array(acting)
    return results


def test_report_states_bound_and_model_limit():
    text = "\n".join(yield_estimate.report(results_inside(), ["signoff sim (made up)"], LIMITS))
    assert "| 0 | 2 of 2, at least 22.36% |" in text
    assert "The draws closest to a window edge are 9.800 uA for I10" in text
    assert "within\n50 ppm" in text


def test_report_counts_the_acting_limiter_as_a_failed_part():
    text = "\n".join(yield_estimate.report(results_inside((True, False)), ["signoff sim (made up)"], LIMITS))
    assert "| 0 | 0 | 1 | 1 of 2, at least 2.53% |" in text
    assert "would act while the part regulates in 1 at typical, 1 at slow_cold, 1 at fast_hot, of 5000 draws" in text
    assert "| typical | 120 | 1.0 | 0.000 | 0.000 | 9.900 to 10.100 | 1.0000 to 1.0010 | 12.000 | 8.33 |" in text


def test_report_names_the_board_resistor_of_each_corner():
    text = " ".join(yield_estimate.report(results_inside(), ["signoff sim (made up)"], LIMITS))
    assert ("Each corner uses its own value of rext: 120 kOhm at typical (the nominal value, 120 kOhm at its "
            "temperature), 120.12 kOhm at slow_cold (+0.1% from 120 kOhm, 120.2 kOhm at its temperature), "
            "119.88 kOhm at fast_hot (-0.1% from 120 kOhm, 119.8 kOhm at its temperature).") in text
    assert "| slow_cold | 120.2 |" in text and "| fast_hot | 119.8 |" in text


def test_header_parameter_reads_the_corner_resistor():
    assert yield_estimate.header_parameter(ROOT / "tests/cases/model/mapping", "rext") == 120120.0
    with pytest.raises(yield_estimate.YieldError, match="sets no vddd"):
        yield_estimate.header_parameter(ROOT / "tests/cases/model/mapping", "vddd")


def test_missing_header_fails(tmp_path):
    with pytest.raises(yield_estimate.YieldError, match="no header.spice"):
        yield_estimate.header_parameter(tmp_path, "rext")


def test_nominal_run_gives_the_threshold():
    blocks, threshold = yield_estimate.nominal_run(ROOT / "tests/cases/model/mapping")
    assert threshold == pytest.approx(15.6)
    assert blocks["r_ext"] == pytest.approx(120.2e3)


# count of mismatch runs

def sample_folders(base, corner, count, figures=None):
    figures = figures or {name: 1.0 for name in yield_estimate.DRAWN + ["i10_ua", "i1_ua", "i10_model_ua",
                                                                         "i1_model_ua"]}
    for index in range(count):
        folder = base / f"{corner}_sample_{index:02d}"
        folder.mkdir()
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_thirty_mismatch_runs_are_read(tmp_path):
    sample_folders(tmp_path, "typical", 30)
    table = yield_estimate.sample_table(tmp_path, "typical")
    assert len(table["limit_threshold_ua"]) == 30 and len(table["run"]) == 30


@pytest.mark.parametrize("count", [0, 29, 31])
def test_other_count_of_mismatch_runs_is_refused(tmp_path, count):
    sample_folders(tmp_path, "slow_cold", count)
    with pytest.raises(yield_estimate.YieldError, match=f"{count} mismatch runs at slow_cold, not 30"):
        yield_estimate.sample_table(tmp_path, "slow_cold")


def test_run_without_its_threshold_is_refused(tmp_path):
    sample_folders(tmp_path, "fast_hot", 30, {"ota_offset_uv": 1.0})
    with pytest.raises(yield_estimate.YieldError, match="printed no ratio10_ppm, ratio1_ppm, limit_threshold_ua"):
        yield_estimate.sample_table(tmp_path, "fast_hot")
