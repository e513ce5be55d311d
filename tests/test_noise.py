import math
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


def write_spectrum(path, density):
    rows = "\n".join(f"{f:.9e} {math.sqrt(d):.9e}" for f, d in zip(FREQUENCY, density))
    path.write_text(rows + "\n")


def integrate_log(reference, n1_gain):
    return f"op_o = 0.54\nref_gain = {reference}\nn1_gain = {n1_gain}\ngain_db = 63\n"


# CDS fold

def test_white_samples_add_and_fold_by_the_oversampling_ratio():
    level = 1e-16
    variance = level * 200e6 * np.arctan(FREQUENCY[-1] / 200e6)
    result = noise.cds_in_band(FREQUENCY, white(level), white(level), FS, BW, DELAY)
    assert result == pytest.approx(2 * variance / 256, rel=0.05)


def test_doubled_density_doubles_the_result():
    single = noise.cds_in_band(FREQUENCY, white(1e-16), white(1e-16), FS, BW, DELAY)
    double = noise.cds_in_band(FREQUENCY, white(2e-16), white(2e-16), FS, BW, DELAY)
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_one_sample_alone_is_half_the_pair_in_either_order():
    level = 1e-16
    pair = noise.cds_in_band(FREQUENCY, white(level), white(level), FS, BW, DELAY)
    above = FREQUENCY >= FS / 8
    reset_only = np.where(above, white(level), white(level))
    integrate_only = np.where(above, 0.0, white(level))
    alone = noise.cds_in_band(FREQUENCY, reset_only, integrate_only, FS, BW, DELAY)
    assert alone == pytest.approx(pair / 2, rel=0.05)


def test_flicker_is_cancelled_by_the_double_sampling():
    flicker = 1e-12 / FREQUENCY
    shaped = noise.cds_in_band(FREQUENCY, flicker, flicker, FS, BW, DELAY)
    plain = 1e-12 * np.log(1000)
    assert 0 < shaped < plain / 100


def test_slow_sources_take_the_reset_spectrum_for_both():
    flicker = 1e-12 / FREQUENCY
    same = noise.cds_in_band(FREQUENCY, flicker, flicker, FS, BW, DELAY)
    leaky = np.where(FREQUENCY < FS / 8, 100 * flicker, flicker)
    assert noise.cds_in_band(FREQUENCY, flicker, leaky, FS, BW, DELAY) == pytest.approx(same, rel=1e-9)
    higher = np.where(FREQUENCY >= FS / 8, 4 * flicker, flicker)
    assert noise.cds_in_band(FREQUENCY, flicker, higher, FS, BW, DELAY) > 1.5 * same


def test_sweep_too_short_fails():
    short = FREQUENCY[FREQUENCY < 3e6]
    with pytest.raises(noise.NoiseError):
        noise.cds_in_band(short, np.ones_like(short), np.ones_like(short), FS, BW, DELAY)


# sampled kT/C

def test_kt_over_c_of_one_picofarad_in_band():
    variance = noise.kt_over_c(26.85, 1e-12)
    assert variance == pytest.approx(1.380649e-23 * 300 / 1e-12, rel=1e-9)
    assert math.sqrt(noise.sampled_in_band(variance)) == pytest.approx(4.021e-6, rel=1e-3)
    assert noise.kt_over_c(26.85, 2e-12) == pytest.approx(variance / 2, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.kt_over_c(27, 0)
    with pytest.raises(noise.NoiseError):
        noise.sampled_in_band(float("nan"))


# referral and combination

def test_integrate_sample_is_referred_through_the_reference_transfer(tmp_path):
    level = 1e-16
    write_spectrum(tmp_path / "reset.txt", white(level) * noise.PROBE_SCALE ** 2)
    write_spectrum(tmp_path / "integrate.txt", white(level) * 0.2 ** 2)
    terms = noise.estimate("fast", FS, integrate_log(0.2, 0.2 * 1.03), tmp_path / "reset.txt",
                           tmp_path / "integrate.txt")
    assert terms["integrate"] == pytest.approx(terms["reset"], rel=1e-6)
    pair = noise.cds_in_band(FREQUENCY, white(level), white(level), FS, BW, DELAY)
    assert terms["total"] == pytest.approx(pair, rel=1e-3)

    # a reference transfer off by 2 parts the samples, and the estimate refuses them
    with pytest.raises(noise.NoiseError):
        noise.estimate("fast", FS, integrate_log(0.1, 0.1 * 1.03), tmp_path / "reset.txt",
                       tmp_path / "integrate.txt")


def test_samples_that_part_at_fs_over_8_fail(tmp_path):
    write_spectrum(tmp_path / "reset.txt", white(1e-16) * noise.PROBE_SCALE ** 2)
    write_spectrum(tmp_path / "integrate.txt", 2 * white(1e-16) * 0.2 ** 2)
    with pytest.raises(noise.NoiseError):
        noise.estimate("fast", FS, integrate_log(0.2, 0.21), tmp_path / "reset.txt",
                       tmp_path / "integrate.txt")


def test_referral_out_of_range_fails():
    assert noise.referral(integrate_log(0.2, 0.21), "fast")[1] == pytest.approx(1.05)
    with pytest.raises(noise.NoiseError):
        noise.referral(integrate_log(0.2, 0.9), "fast")
    with pytest.raises(noise.NoiseError):
        noise.referral(integrate_log(0, 0.2), "fast")


# operating point

def op_log(output, n1, gain):
    return f"op_o = {output}\nop_n = {n1}\ngain_db = {gain}\n"


def test_railed_or_low_gain_operating_point_fails():
    assert noise.check_operating_point(op_log(0.54, 0.30, 63), "integrate", 0.24) == (0.54, 63)
    assert noise.check_operating_point(op_log(0.30, 0.30, 61), "reset") == (0.30, 61)
    with pytest.raises(noise.NoiseError):
        noise.check_operating_point(op_log(0.032, -0.208, 63), "integrate", 0.24)
    with pytest.raises(noise.NoiseError):
        noise.check_operating_point(op_log(1.05, 0.81, 63), "integrate", 0.24)
    with pytest.raises(noise.NoiseError):
        noise.check_operating_point(op_log(0.54, 0.30, 23.5), "integrate", 0.24)


def test_operating_point_that_missed_its_dc_hold_fails():
    # a transient operating point left O1 only 90 mV above N1 at ss_cold
    with pytest.raises(noise.NoiseError):
        noise.check_operating_point(op_log(0.397, 0.307, 66), "integrate", 0.24)
    with pytest.raises(noise.NoiseError):
        noise.check_operating_point(op_log(0.30, 0.25, 61), "reset")


# garbled or missing output

def test_missing_and_garbled_spectra_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("1 2\n10 nan\n" * 10)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "bad.txt")
    (tmp_path / "one.txt").write_text("1\n2\n3\n" * 10)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "one.txt")
    (tmp_path / "text.txt").write_text("Error: no such vector onoise_spectrum\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "text.txt")
    rows = "\n".join(f"{10.0 ** (k / 4)} {1e-8}" for k in range(20))
    (tmp_path / "good.txt").write_text(rows)
    frequency, density = noise.read_spectrum(tmp_path / "good.txt")
    assert density[0] == pytest.approx(1e-16)


def test_printed_figure_must_appear_once_as_a_number():
    assert noise.figure("c_node = 5.1e-12\nc_sample = 2e-12\n", "c_sample") == 2e-12
    with pytest.raises(noise.NoiseError):
        noise.figure("c_node = 5.1e-12\n", "c_sample")
    with pytest.raises(noise.NoiseError):
        noise.figure("top_v2 = 1e-9\ntop_v2 = 2e-9\n", "top_v2")
    with pytest.raises(noise.NoiseError):
        noise.figure("top_v2 = nan\n", "top_v2")
    with pytest.raises(noise.NoiseError):
        noise.figure("top_v2 = \n", "top_v2")


# the sink ratio of integrator 1's lift driver, read from its subcircuit
INTEGRATOR1 = """.subckt integrator2 vdd vss o
xugr vdd vss o n s x p vlo z2 u2 u2b r2 r2b ib_drv ugr sink=64
.ends integrator2
.subckt integrator1 vdd vss o
xota vdd vss vcm n o ib_ota ota1
xugr vdd vss o n s x p vlo z1 u1 u1b r1 r1b ib_drv ugr sink=80
.ends integrator1
"""


def test_sink_read_from_integrator1_only():
    assert noise.integrator1_sink(INTEGRATOR1) == 80
    assert noise.integrator1_sink(INTEGRATOR1.replace("sink=80", "sink=40")) == 40


def test_sink_missing_or_garbled_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrator1_sink(INTEGRATOR1.replace(" sink=80", ""))
    with pytest.raises(noise.NoiseError):
        noise.integrator1_sink(INTEGRATOR1.replace("sink=80", "sink=eighty"))
    with pytest.raises(noise.NoiseError):
        noise.integrator1_sink(INTEGRATOR1.replace(".subckt integrator1", ".subckt integratorX"))
