# Linearity tests

import numpy as np
import pytest

from slicesteer.linearity import linearity, ramp_error, settled_levels
from synthetic import LSB, outputs, staircase

CODES = np.arange(64)


def levels_with(errors, offset=-0.1, lsb=LSB):
    """Differential levels of an ideal DAC with errors in LSB at chosen codes."""
    levels = offset + lsb * CODES
    for code, error in errors.items():
        levels[code] += error * lsb
    return levels


# one code error
@pytest.mark.parametrize("code", [5, 58], ids=["low", "high"])
def test_code_error_recovered(code):
    result = linearity(levels_with({code: 0.2}))
    print(f"code {code}: INL {result.inl[code]:+.4f}, DNL {result.dnl[code - 1]:+.4f} and {result.dnl[code]:+.4f} LSB")
    assert result.lsb == pytest.approx(LSB, rel=1e-9)
    assert result.inl[code] == pytest.approx(0.2, abs=0.01)
    assert result.dnl[code - 1] == pytest.approx(0.2, abs=0.01)
    assert result.dnl[code] == pytest.approx(-0.2, abs=0.01)
    assert result.worst_inl == pytest.approx(0.2, abs=0.01)
    assert result.worst_dnl == pytest.approx(0.2, abs=0.01)
    assert result.worst_inl_code == code
    assert np.delete(result.inl, code) == pytest.approx(0, abs=1e-9)


def test_gain_and_offset_removed():
    result = linearity(levels_with({}, offset=0.37, lsb=1.03 * LSB))
    print(f"LSB {result.lsb * 1e3:.4f} mV, worst INL {result.worst_inl:.2e} LSB")
    assert result.lsb == pytest.approx(1.03 * LSB, rel=1e-9)
    assert result.worst_inl == pytest.approx(0, abs=1e-9)
    assert result.worst_dnl == pytest.approx(0, abs=1e-9)
    assert result.full_scale == pytest.approx(63 * 1.03 * LSB, rel=1e-9)


# worst of unequal errors
@pytest.mark.parametrize("errors, code", [
    ({10: 0.1, 40: -0.3}, 40),
    ({10: -0.3, 40: 0.1}, 10),
    ({10: 0.3, 40: -0.1}, 10),
    ({10: -0.1, 40: 0.3}, 40),
], ids=["negative_larger_high", "negative_larger_low", "positive_larger_low", "positive_larger_high"])
def test_worst_picked(errors, code):
    result = linearity(levels_with(errors))
    print(f"errors {errors}: worst INL {result.worst_inl:.4f} LSB at code {result.worst_inl_code}, "
          f"worst DNL {result.worst_dnl:.4f} LSB")
    assert result.worst_inl == pytest.approx(0.3, abs=0.01)
    assert result.worst_inl_code == code
    assert result.worst_dnl == pytest.approx(0.3, abs=0.01)


# codes that cannot be measured
def test_missing_code_fails():
    with pytest.raises(ValueError, match="64 codes"):
        linearity(levels_with({})[:63])
    with pytest.raises(ValueError, match="64 codes"):
        linearity(np.append(levels_with({}), 0.2))
    levels = levels_with({})
    levels[17] = np.nan
    with pytest.raises(ValueError, match="code 17"):
        linearity(levels)
    print("short, long and NaN level lists rejected")


def test_falling_levels_fail_linearity():
    with pytest.raises(ValueError, match="does not rise"):
        linearity(levels_with({})[::-1])
    with pytest.raises(ValueError, match="does not rise"):
        linearity(np.full(64, 0.5))
    print("falling and flat staircases rejected")


# ramp check
@pytest.mark.parametrize("code", [3, 60])
def test_ramp_error(code):
    error = ramp_error(levels_with({code: -0.2}), 3.175e-3)
    print(f"ramp error with -0.2 LSB at code {code}: {error:.4f} LSB")
    assert error == pytest.approx(0.2, abs=0.01)


def test_reversed_ramp_fails():
    with pytest.raises(ValueError, match="falls"):
        ramp_error(levels_with({})[::-1], 3.175e-3)
    print("reversed ramp rejected")


def test_span_checked():
    with pytest.raises(ValueError, match="span"):
        ramp_error(levels_with({}, lsb=LSB / 2), 3.175e-3)
    with pytest.raises(ValueError, match="span"):
        ramp_error(levels_with({}, lsb=LSB * 2), 3.175e-3)
    with pytest.raises(ValueError, match="span"):
        ramp_error(levels_with({}, lsb=LSB * 1.06), 3.175e-3)
    assert ramp_error(levels_with({}, lsb=LSB * 1.04), 3.175e-3) == pytest.approx(0, abs=1e-9)
    assert ramp_error(levels_with({}, lsb=LSB * 0.96), 3.175e-3) == pytest.approx(0, abs=1e-9)
    print("half, double and 6 % spans rejected, 4 % spans accepted")


# settled levels
def test_settled_levels_of_staircase():
    codes = CODES + np.where(CODES == 20, 0.3, 0.0)
    time, positive, negative = staircase(3e-9, 4e-9, codes, tau=80e-12, step=25e-12)
    levels = settled_levels(time, negative - positive, 3e-9, 4e-9)
    expected = np.subtract(*outputs(codes)[::-1])
    print(f"settled levels within {np.max(np.abs(levels - expected)) / LSB:.2e} LSB")
    assert levels == pytest.approx(expected, abs=1e-4 * LSB)
    assert linearity(levels).inl[20] == pytest.approx(0.3, abs=0.01)


def test_settled_levels_use_window_end():
    time = np.array([0.0, 0.9, 0.95, 1.0, 1.9, 2.0])
    signal = np.array([5.0, 5.0, 1.0, 1.0, 3.0, 3.0])
    levels = settled_levels(time, signal, 0.0, 1.0, codes=2)
    print("window means:", levels)
    assert levels == pytest.approx([2.0, 3.0])


def test_settled_levels_truncated():
    time, positive, negative = staircase(3e-9, 4e-9, CODES, tau=80e-12, step=25e-12, tail=0)
    keep = time < 3e-9 + 63.5 * 4e-9
    with pytest.raises(ValueError, match="truncated"):
        settled_levels(time[keep], positive[keep], 3e-9, 4e-9)
    print("truncated staircase rejected")
