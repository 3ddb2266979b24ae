# Spectrum tests

import numpy as np
import pytest

from slicesteer.spectrum import amplitude_spectrum, analyse_tone, resample
from synthetic import LSB, PERIOD, outputs, tone_pair, uneven_time

START = 4e-9
PERIODS = 128
CYCLES = 27
FULL_SCALE = 0.1


def fine_time(periods=PERIODS, step=2e-12, seed=1):
    return uneven_time(START - 1e-9, START + periods * PERIOD + 1e-9, step, seed)


def analyse(time, positive, negative=None, **options):
    return analyse_tone(time, positive, negative, start=START, period=PERIOD, periods=PERIODS, **options)


# spur level and place
@pytest.mark.parametrize("spur_cycles", [9, 47, 64], ids=["below", "above", "band_edge"])
def test_spur_level_recovered(spur_cycles):
    time = fine_time()
    positive, negative = tone_pair(time, 0.08, CYCLES, PERIODS, spurs=[(spur_cycles, -50.0, 1.1)])
    tone = analyse(time, positive, negative, carrier_bin=CYCLES)
    print(f"spur at bin {spur_cycles}: SFDR {tone.sfdr_dbc:.4f} dBc, top spur bin {tone.spurs[0].bin}")
    assert tone.carrier_bin == CYCLES
    assert tone.spurs[0].bin == spur_cycles
    assert tone.spurs[0].frequency == pytest.approx(spur_cycles * 500e6 / 128, rel=1e-12)
    assert tone.spurs[0].dbc == pytest.approx(-50.0, abs=0.1)
    assert tone.sfdr_dbc == pytest.approx(50.0, abs=0.1)


def test_spur_table_ordered():
    time = fine_time()
    spurs = [(81 - 64, -62.0, 0.2), (40, -55.0, 0.4), (3, -70.0, 0.9)]
    positive, negative = tone_pair(time, 0.08, CYCLES, PERIODS, spurs=spurs)
    tone = analyse(time, positive, negative, spurs=3)
    print("spur table:", [(spur.bin, round(spur.dbc, 2)) for spur in tone.spurs])
    assert [spur.bin for spur in tone.spurs] == [40, 17, 3]
    assert [spur.dbc for spur in tone.spurs] == pytest.approx([-55.0, -62.0, -70.0], abs=0.1)


# amplitude scale
def test_halved_amplitude_reported_half():
    time = fine_time()
    full = analyse(time, *tone_pair(time, 0.08, CYCLES, PERIODS, spurs=[(47, -50.0, 0.0)]))
    half = analyse(time, *tone_pair(time, 0.04, CYCLES, PERIODS, spurs=[(47, -50.0, 0.0)]))
    print(f"carrier {full.carrier_amplitude:.6f} V then {half.carrier_amplitude:.6f} V, "
          f"{full.carrier_dbfs(FULL_SCALE):.3f} then {half.carrier_dbfs(FULL_SCALE):.3f} dBFS")
    assert full.carrier_amplitude == pytest.approx(0.08, rel=1e-4)
    assert half.carrier_amplitude == pytest.approx(0.04, rel=1e-4)
    assert full.carrier_dbfs(FULL_SCALE) == pytest.approx(20 * np.log10(0.8), abs=0.01)
    assert full.carrier_dbfs(FULL_SCALE) - half.carrier_dbfs(FULL_SCALE) == pytest.approx(6.0206, abs=0.01)
    assert half.sfdr_dbc == pytest.approx(full.sfdr_dbc, abs=0.01)


def test_carrier_frequency():
    time = fine_time()
    tone = analyse(time, *tone_pair(time, 0.08, CYCLES, PERIODS))
    print(f"carrier at {tone.carrier_frequency / 1e6:.5f} MHz")
    assert tone.carrier_frequency == pytest.approx(105.46875e6, rel=1e-12)


def test_amplitude_spectrum_scale():
    count = 256
    samples = 0.3 + 0.5 * np.cos(2 * np.pi * 5 * np.arange(count) / count) + 0.2 * np.cos(np.pi * np.arange(count))
    amplitude = amplitude_spectrum(samples)
    print(f"DC {amplitude[0]:.4f}, bin 5 {amplitude[5]:.4f}, Nyquist {amplitude[-1]:.4f}")
    assert amplitude[[0, 5, -1]] == pytest.approx([0.3, 0.5, 0.2], abs=1e-12)


# differential pair
def test_swapped_outputs_agree():
    time = fine_time()
    positive, negative = tone_pair(time, 0.08, CYCLES, PERIODS, spurs=[(47, -48.0, 0.7), (13, -53.0, 0.1)])
    positive = positive + 2e-4 * np.sin(2 * np.pi * 5 * time / (PERIODS * PERIOD))
    straight = analyse(time, positive, negative)
    swapped = analyse(time, negative, positive)
    single = analyse(time, negative - positive)
    print(f"SFDR {straight.sfdr_dbc:.4f} and {swapped.sfdr_dbc:.4f} dBc, "
          f"carrier {straight.carrier_amplitude:.6f} and {swapped.carrier_amplitude:.6f} V")
    assert swapped.sfdr_dbc == pytest.approx(straight.sfdr_dbc, abs=1e-9)
    assert swapped.carrier_amplitude == pytest.approx(straight.carrier_amplitude, rel=1e-12)
    assert single.carrier_amplitude == pytest.approx(straight.carrier_amplitude, rel=1e-12)
    assert straight.carrier_amplitude == pytest.approx(0.08, rel=1e-4)


# held quantised sine
def test_held_six_bit_sine_matches_ideal():
    codes = np.round(31.5 + 31.5 * np.sin(2 * np.pi * CYCLES * np.arange(PERIODS) / PERIODS))
    points = 32

    # weight the DFT of the codes by the hold's kernel
    bins = np.arange(1, PERIODS // 2 + 1)
    sampled = np.abs(np.fft.fft(codes))[bins]
    kernel = np.abs(np.sin(np.pi * bins / PERIODS) / (points * np.sin(np.pi * bins / (PERIODS * points))))
    held = sampled * kernel
    others = bins != CYCLES
    ideal_sampled = 20 * np.log10(sampled[CYCLES - 1] / sampled[others].max())
    ideal_held = 20 * np.log10(held[CYCLES - 1] / held[others].max())
    ideal_carrier = 2 * held[CYCLES - 1] / PERIODS * LSB

    # hold each code for a period, with sharp edges between grid points
    step = PERIOD / points
    edges = START + (np.arange(-1, PERIODS + 2) - 0.5 / points) * PERIOD
    time = np.sort(np.concatenate((edges - 0.5e-12, edges + 0.5e-12, START + np.arange(-16, (PERIODS + 1) * points) * step)))
    index = np.floor((time - START) / PERIOD + 0.5 / points).astype(int) % PERIODS
    positive, negative = outputs(codes[index])

    tone = analyse(time, positive, negative, points=points, carrier_bin=CYCLES)
    print(f"held 6-bit sine: SFDR {tone.sfdr_dbc:.4f} dBc (ideal held {ideal_held:.4f}, sampled {ideal_sampled:.4f}), "
          f"carrier {tone.carrier_dbfs(FULL_SCALE):.3f} dBFS")
    assert tone.sfdr_dbc == pytest.approx(ideal_held, abs=0.01)
    assert abs(ideal_held - ideal_sampled) < 1.0
    assert 40 < tone.sfdr_dbc < 50
    assert tone.carrier_amplitude == pytest.approx(ideal_carrier, rel=1e-6)


# records that cannot be measured
def test_truncated_record_raises():
    time = fine_time()
    positive, negative = tone_pair(time, 0.08, CYCLES, PERIODS)
    short = time < START + PERIODS * PERIOD - 1e-9
    with pytest.raises(ValueError, match="truncated"):
        analyse(time[short], positive[short], negative[short])
    late = time > START + 0.1e-9
    with pytest.raises(ValueError, match="starts"):
        analyse(time[late], positive[late], negative[late])
    print("truncated and late records rejected")


def test_nan_raises():
    time = fine_time()
    positive, negative = tone_pair(time, 0.08, CYCLES, PERIODS)
    negative[5000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        analyse(time, positive, negative)
    print("NaN rejected")


def test_time_not_increasing_raises():
    time = fine_time()
    positive, negative = tone_pair(time, 0.08, CYCLES, PERIODS)
    time[7000] = time[6999]
    with pytest.raises(ValueError, match="does not increase"):
        analyse(time, positive, negative)
    time[7000] = time[6998]
    with pytest.raises(ValueError, match="does not increase"):
        analyse(time, positive, negative)
    print("repeated and backward time rejected")


def test_carrier_not_largest_raises():
    time = fine_time()
    positive, negative = tone_pair(time, 0.08, CYCLES, PERIODS, spurs=[(40, 3.0, 0.0)])
    with pytest.raises(ValueError, match="not the largest"):
        analyse(time, positive, negative, carrier_bin=CYCLES)
    assert analyse(time, positive, negative).carrier_bin == 40
    print("a spur above the carrier rejected")


def test_resample_grid():
    time = np.linspace(0, 10e-9, 11)
    samples = resample(time, time * 1e9, 1e-9, PERIOD, 4, 4)
    print("resampled:", samples)
    assert samples == pytest.approx(1 + np.arange(16) * 0.5)
