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


def covariance(offset_uv=0.0, ratio10_ppm=0.0, ratio1_ppm=0.0, correlation=0.0):
    """Covariance of offset, I10 ratio and I1 ratio, the offset and I10 ratio correlated."""
    sigma = np.diag([offset_uv, ratio10_ppm, ratio1_ppm])
    shape = np.eye(3)
    shape[0, 1] = shape[1, 0] = correlation
    return sigma @ shape @ sigma


def share(blocks, cov, limits, seed=3):
    _, inside = yield_estimate.draw(blocks, cov, limits, np.random.default_rng(seed))
    return (inside["i10"] & inside["i1"]).mean()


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
    currents, _ = yield_estimate.draw(nominal(), covariance(offset_uv=2500), {"i10": WIDE, "i1": WIDE},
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
               "ratio1_ppm": np.array([0.0, 0.0, 0.0, 0.0])}
    cov = yield_estimate.sample_covariance(samples)
    assert cov[0, 0] == pytest.approx(200000 / 3)
    assert cov[0, 1] == pytest.approx(20000 / 3)
    assert cov[2, 2] == 0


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
    def corner(i10, i1):
        currents = {"i10": np.array(i10), "i1": np.array(i1)}
        return currents, None, np.eye(3), mismatch_table(0)
    return {"typical": corner([9.9, 10.1], [1.0, 1.001]),
            "slow_cold": corner([9.8, 10.0], [0.99, 1.0]),
            "fast_hot": corner([10.0, 10.05], [1.0, 1.019])}


LIMITS = {"i10": (9.78, 10.13), "i1": (0.97, 1.02)}


def test_closest_draw_names_its_edge_and_corner():
    assert yield_estimate.closest_draw(made_up_results(), LIMITS, "i10") == (9.8, "low", 9.78, "slow_cold")
    assert yield_estimate.closest_draw(made_up_results(), LIMITS, "i1") == (1.019, "high", 1.02, "fast_hot")


def test_closest_sentence():
    assert yield_estimate.closest_sentence(made_up_results(), LIMITS) == (
        "The draws closest to a window edge are 9.800 uA for I10, 0.020 uA above the low edge of its window "
        "(9.78 uA), at slow_cold, and 1.0190 uA for I1, 0.0010 uA below the high edge of its window (1.02 uA), "
        "at fast_hot.")


def test_report_states_bound_and_model_limit():
    results = made_up_results()
    for corner, (currents, _, cov, samples) in results.items():
        inside = {output: np.ones(len(currents[output]), dtype=bool) for output in currents}
        results[corner] = (currents, inside, cov, samples)
    text = "\n".join(yield_estimate.report(results, ["signoff sim (made up)"], LIMITS))
    assert "| 2 of 2, at least 22.36% |" in text
    assert "The draws closest to a window edge are 9.800 uA for I10" in text
    assert "within\n50 ppm" in text
