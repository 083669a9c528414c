# ------------------------------------------------------------------------
# test_model_record.py    tests of the trim record and the model bench
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench   # noqa: E402
import record  # noqa: E402

LSB = 0.8e-3


def binary_thresholds(msb=16.0):
    """Thresholds of a sign-magnitude DAC whose magnitude steps by one LSB,
    with the MSB weighing msb steps; sign 1 trims positive offsets."""
    thresholds = {}
    for sign in (0, 1):
        for magnitude in range(32):
            weight = sum(msb if bit == 4 else 2 ** bit for bit in range(5) if magnitude >> bit & 1)
            thresholds[sign, magnitude] = (1 if sign else -1) * weight * LSB
    return thresholds


def ideal_residual(thresholds):
    def residual(sign, magnitude, offset):
        return offset - thresholds[sign, magnitude] - (LSB / 2 if sign else -LSB / 2)
    return residual


# ========================================================================
# Search
# ========================================================================

@pytest.mark.parametrize("code", [0.3, 1.7, 5.2, 15.6, 16.4, 23.9, 31.2, -0.3, -7.5, -16.5, -31.2])
def test_search_finds_the_code_below_the_offset(code):
    thresholds = binary_thresholds()
    sign, magnitude = record.search(record.thresholds_decide(thresholds, code * LSB))
    assert sign == (1 if code > 0 else 0)
    assert magnitude == int(abs(code))


def test_search_leaves_half_an_lsb_over_the_full_scale():
    thresholds = binary_thresholds()
    draws = record.offsets(31.5 * LSB, 2000, 7)
    residuals = record.run(thresholds, ideal_residual(thresholds), draws)
    assert np.max(np.abs(residuals)) <= LSB / 2 + 1e-12
    assert np.max(np.abs(residuals)) > 0.45 * LSB


def test_short_msb_leaves_its_shortfall_at_the_ends():
    thresholds = binary_thresholds(msb=12.0)
    draws = record.offsets(31.5 * LSB, 2000, 7)
    worst = record.worst(record.run(thresholds, ideal_residual(thresholds), draws))
    assert abs(worst) == pytest.approx(4 * LSB, abs=0.3 * LSB)


def test_noise_moves_decisions_near_a_threshold():
    thresholds = binary_thresholds()
    draws = np.full(400, 0.05 * LSB)
    quiet = record.run(thresholds, ideal_residual(thresholds), draws)
    noisy = record.run(thresholds, ideal_residual(thresholds), draws, noise_sigma=0.5 * LSB, seed=3)
    assert np.ptp(quiet) == 0
    assert np.ptp(noisy) > 0.5 * LSB


def test_search_refuses_a_missing_threshold():
    thresholds = binary_thresholds()
    del thresholds[1, 16]
    with pytest.raises(record.RecordError):
        record.search(record.thresholds_decide(thresholds, 20 * LSB))


# ========================================================================
# Worst and draws
# ========================================================================

@pytest.mark.parametrize("values, expected", [([-2.0, 1.0], -2.0), ([1.0, -2.0], -2.0),
                                              ([2.0, -1.0], 2.0), ([-1.0, 2.0], 2.0)])
def test_worst_keeps_the_sign_in_both_orders(values, expected):
    assert record.worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_worst_refuses_empty_or_unfinished(values):
    with pytest.raises(record.RecordError):
        record.worst(values)


def test_offsets_are_fixed_by_their_seed():
    first, second = record.offsets(1.0, 50, 11), record.offsets(1.0, 50, 11)
    assert np.array_equal(first, second)
    assert np.all(np.abs(first) <= 1.0)
    with pytest.raises(record.RecordError):
        record.offsets(0.0, 50, 11)


# ========================================================================
# Bench helpers
# ========================================================================

def test_zero_crossing_is_interpolated():
    x = np.array([-2e-3, -1e-3, 0.0, 1e-3])
    y = np.array([-3e-9, -1e-9, 1e-9, 3e-9])
    assert bench.zero_crossing(x, y) == pytest.approx(-0.5e-3)


def test_zero_crossing_refuses_a_current_that_never_changes_sign():
    with pytest.raises(bench.BenchError):
        bench.zero_crossing(np.array([0.0, 1.0, 2.0]), np.array([1.0, 2.0, 3.0]))


def test_lower_step_is_the_mean_of_both_signs():
    thresholds = binary_thresholds()
    thresholds[1, 15] = 15.6 * LSB
    thresholds[0, 15] = -14.4 * LSB
    assert bench.lower_step(thresholds) == pytest.approx(LSB)


def test_lower_step_refuses_a_reversed_dac():
    thresholds = binary_thresholds()
    thresholds[1, 15], thresholds[0, 15] = thresholds[0, 15], thresholds[1, 15]
    with pytest.raises(bench.BenchError):
        bench.lower_step(thresholds)


UNDERSHOOT_LOG = "undershoot_mv = 5.2510000000e+01\novershoot_mv = 3.5650000000e+01\n"


def test_undershoot_is_read_in_millivolts():
    assert bench.undershoot(UNDERSHOOT_LOG, "run") == pytest.approx(52.51)


@pytest.mark.parametrize("text", ["", UNDERSHOOT_LOG * 2, UNDERSHOOT_LOG.replace("5.251", "-5.251")])
def test_undershoot_refuses_missing_doubled_or_negative(text):
    with pytest.raises(bench.BenchError):
        bench.undershoot(text, "run")


def test_prefixed_renames_only_wrdata_files():
    lines = ["wrdata loadstep.txt v(vout)", "  wrdata other.txt v(x)", "print undershoot_mv"]
    assert bench.prefixed(lines, "model_") == ["wrdata model_loadstep.txt v(vout)",
                                               "  wrdata model_other.txt v(x)", "print undershoot_mv"]


def test_code_lines_set_each_magnitude_bit():
    lines = bench.code_lines(1, 0b10110, 0)
    assert lines == ["alter vsign dc = 1", "alter vhalf dc = 0", "alter vm4 dc = 1", "alter vm3 dc = 0",
                     "alter vm2 dc = 1", "alter vm1 dc = 1", "alter vm0 dc = 0"]
