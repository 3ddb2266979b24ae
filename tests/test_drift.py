# Gain drift tests

import numpy as np
import pytest

from slicesteer.drift import gain_drift
from slicesteer.model_runner import FULL_SCALE_CODES, Tone, codes
from synthetic import LSB

TONE_CODES = codes(Tone(0, 128, (27,), (FULL_SCALE_CODES,)))
OFFSET = -0.1


def record(first_pct=0.0, last_pct=0.0, offset_shift=0.0, tone_codes=TONE_CODES):
    """Levels whose LSB steps from first_pct to last_pct off nominal, quarter by quarter."""
    size = tone_codes.size // 4
    steps = np.linspace(first_pct, last_pct, 4)
    lsb = LSB * (1 + np.repeat(steps, size) / 100)
    offset = OFFSET + np.repeat(np.linspace(0, offset_shift, 4), size)
    return offset + lsb * tone_codes


# drift of known size and sign
@pytest.mark.parametrize("drift", [0.3, -0.3], ids=["rising", "falling"])
def test_known_drift_read(drift):
    result = gain_drift(record(0.0, drift), TONE_CODES)
    print(f"drift {drift:+.2f} %: read {result.gain_pct:+.4f} %, LSB {result.first.lsb * 1e3:.4f} mV "
          f"to {result.last.lsb * 1e3:.4f} mV")
    assert result.gain_pct == pytest.approx(drift, abs=0.01)
    assert result.first.lsb == pytest.approx(LSB, rel=1e-9)
    assert result.offset_change == pytest.approx(0, abs=1e-9)


def test_drift_taken_against_first_quarter():
    result = gain_drift(record(1.0, -1.0), TONE_CODES)
    expected = 100 * (0.99 - 1.01) / 1.01
    print(f"+1 % to -1 %: read {result.gain_pct:+.4f} %, expected {expected:+.4f} %")
    assert result.gain_pct == pytest.approx(expected, abs=0.001)


def test_steady_record_reads_zero():
    result = gain_drift(record(), TONE_CODES)
    print(f"no drift: read {result.gain_pct:+.2e} %, residual {result.first.residual_lsb:.2e} LSB")
    assert result.gain_pct == pytest.approx(0, abs=1e-6)
    assert result.first.offset == pytest.approx(OFFSET, abs=1e-9)


def test_offset_change_read():
    result = gain_drift(record(offset_shift=0.4e-3), TONE_CODES)
    print(f"offset moved by {result.offset_change * 1e3:+.4f} mV, gain by {result.gain_pct:+.2e} %")
    assert result.offset_change == pytest.approx(0.4e-3, abs=1e-9)
    assert result.gain_pct == pytest.approx(0, abs=1e-6)


def test_quantisation_error_tolerated():
    # a half-scale sine that is not rounded lies up to half an LSB off the codes' line
    phase = 2 * np.pi * ((27 * np.arange(128)) % 128) / 128
    levels = OFFSET + 0.5 * LSB * (FULL_SCALE_CODES + FULL_SCALE_CODES * np.sin(phase))
    result = gain_drift(levels, TONE_CODES)
    print(f"unrounded half-scale sine: LSB {result.first.lsb / LSB:.4f} of nominal, "
          f"residual {result.first.residual_lsb:.3f} LSB")
    assert result.first.lsb == pytest.approx(0.5 * LSB, rel=0.01)
    assert result.first.residual_lsb < 0.35


# records that cannot be measured
def test_short_record_fails():
    with pytest.raises(ValueError, match="parts"):
        gain_drift(record()[:28], TONE_CODES[:28])


def test_uneven_record_fails():
    with pytest.raises(ValueError, match="parts"):
        gain_drift(record()[:126], TONE_CODES[:126])


def test_codes_of_other_length_fail():
    with pytest.raises(ValueError, match="one code for each level"):
        gain_drift(record(), TONE_CODES[:64])


def test_missing_level_fails():
    levels = record()
    levels[100] = np.nan
    with pytest.raises(ValueError, match="level 100"):
        gain_drift(levels, TONE_CODES)


def test_record_shifted_against_codes_fails():
    with pytest.raises(ValueError, match="do not follow the codes"):
        gain_drift(np.roll(record(), 1), TONE_CODES)


def test_falling_levels_fail():
    with pytest.raises(ValueError, match="do not rise"):
        gain_drift(-record(), TONE_CODES)


def test_constant_code_fails():
    steady = np.full(128, 40)
    with pytest.raises(ValueError, match="no LSB"):
        gain_drift(record(tone_codes=steady), steady)
