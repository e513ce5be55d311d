import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import noise  # noqa: E402

FS = 1.024e6
BW = FS / 512
DELAY = 0.65 / FS
FREQUENCY = np.logspace(0, np.log10(2e9), 1500)


def white(level, corner=200e6):
    return level / (1 + (FREQUENCY / corner) ** 2)


def test_white_samples_add_and_fold_by_the_oversampling_ratio():
    level = 1e-16
    sampled = level * 200e6 * np.arctan(FREQUENCY[-1] / 200e6)
    result = noise.cds_in_band(FREQUENCY, white(level), white(level), FS, BW, DELAY)
    assert result == pytest.approx(2 * sampled / 256, rel=0.05)


def test_one_sample_alone_is_half_the_pair():
    level = 1e-16
    pair = noise.cds_in_band(FREQUENCY, white(level), white(level), FS, BW, DELAY)
    alone = noise.cds_in_band(FREQUENCY, white(level), np.zeros_like(FREQUENCY), FS, BW, DELAY)
    assert alone == pytest.approx(pair / 2, rel=0.05)
    swapped = noise.cds_in_band(FREQUENCY, np.zeros_like(FREQUENCY), white(level), FS, BW, DELAY)
    assert swapped == pytest.approx(alone, rel=1e-9)


def test_flicker_is_cancelled_by_the_double_sampling():
    flicker = 1e-12 / FREQUENCY
    shaped = noise.cds_in_band(FREQUENCY, flicker, flicker, FS, BW, DELAY)
    plain = 1e-12 * np.log(1000)
    assert 0 < shaped < plain / 100


def test_low_frequencies_take_the_reset_spectrum_for_both():
    flicker = 1e-12 / FREQUENCY
    lower = np.where(FREQUENCY < FS / 8, flicker / 4, flicker)
    same = noise.cds_in_band(FREQUENCY, flicker, flicker, FS, BW, DELAY)
    assert noise.cds_in_band(FREQUENCY, flicker, lower, FS, BW, DELAY) == pytest.approx(same, rel=1e-9)
    higher = np.where(FREQUENCY >= FS / 8, 4 * flicker, flicker)
    assert noise.cds_in_band(FREQUENCY, flicker, higher, FS, BW, DELAY) > 1.5 * same


def test_kt_over_c_known_value():
    value = noise.kt_over_c(26.85, 5e-12, 2e-12)
    assert value == pytest.approx(1.380649e-23 * 300 * 5e-12 / 4e-24, rel=1e-9)
    assert noise.kt_over_c(26.85, 5e-12, 4e-12) == pytest.approx(value / 4, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.kt_over_c(27, 0, 2e-12)


def test_sweep_too_short_fails():
    short = FREQUENCY[FREQUENCY < 3e6]
    with pytest.raises(noise.NoiseError):
        noise.cds_in_band(short, np.ones_like(short), np.ones_like(short), FS, BW, DELAY)


def test_missing_and_garbled_spectra_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("1 2\n10 nan\n" * 10)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "bad.txt")
    rows = "\n".join(f"{10.0 ** (k / 4)} {1e-8}" for k in range(20))
    (tmp_path / "good.txt").write_text(rows)
    frequency, density = noise.read_spectrum(tmp_path / "good.txt")
    assert density[0] == pytest.approx(1e-16)


def test_printed_figure_is_read_and_missing_one_fails():
    assert noise.figure("c_node = 5.1e-12\nc_sample = 2e-12\n", "c_sample") == 2e-12
    with pytest.raises(noise.NoiseError):
        noise.figure("c_node = 5.1e-12\n", "c_sample")
