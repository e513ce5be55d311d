import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import bitstream  # noqa: E402

VDD = 1.2
PERIOD = 1.0e-6


def waveforms(bits, clear_cycles=3, bit_lag=0.25):
    """sclk rises mid-cycle; bit changes a quarter cycle after each rising clk edge."""
    cycles = clear_cycles + len(bits)
    time = np.arange(0, cycles * PERIOD, PERIOD / 40)
    phase = (time / PERIOD) % 1.0
    cycle = (time / PERIOD).astype(int)
    sclk = np.where(phase >= 0.5, VDD, 0.0)
    clear = np.where(cycle < clear_cycles, VDD, 0.0)
    stream = np.concatenate([np.zeros(clear_cycles), bits])
    shifted = np.clip(((time / PERIOD) - bit_lag).astype(int), 0, cycles - 1)
    bit = np.where(time / PERIOD >= bit_lag, stream[shifted] * VDD, 0.0)
    return time, sclk, bit, clear


def write(path, columns):
    time = columns[0]
    table = np.column_stack([c for wave in columns[1:] for c in (time, wave)])
    np.savetxt(path, table)


def run_main(tmp_path, bits, xin, **kwargs):
    write(tmp_path / "bits.txt", waveforms(bits, **kwargs))
    return subprocess.run(
        [sys.executable, str(Path(bitstream.__file__)), "--file", str(tmp_path / "bits.txt"),
         "--xin", str(xin), "--vdd", str(VDD)], capture_output=True, text=True)


def pattern(ones, period, count=160):
    return np.array([1 if (k % period) < ones else 0 for k in range(count)])


def test_quarter_density_reads_minus_half():
    bits = pattern(1, 4)
    time, sclk, bit, clear = waveforms(bits)
    decoded = bitstream.bits_after_clear(time, sclk, bit, clear, VDD)
    assert list(decoded[:8]) == list(bits[:8])
    assert bitstream.transfer(decoded) == pytest.approx(-0.5, abs=1e-9)


def test_three_quarter_density_reads_plus_half():
    bits = pattern(3, 4)
    assert bitstream.transfer(bits) == pytest.approx(0.5, abs=1e-9)


def test_first_32_cycles_are_discarded():
    bits = np.concatenate([np.ones(32, dtype=int), np.zeros(128, dtype=int)])
    assert bitstream.transfer(bits) == pytest.approx(-1.0)
    bits[31] = 0
    bits[32] = 1
    assert bitstream.transfer(bits) > -1.0


def test_weights_are_triangular():
    weights = bitstream.triangular_weights()
    assert len(weights) == 128
    assert weights.sum() == pytest.approx(1.0)
    assert weights[63] == pytest.approx(64 * weights[0])
    assert weights[64] == pytest.approx(weights[63])
    assert weights[127] == pytest.approx(weights[0])


def test_falling_edge_would_read_other_bit():
    # bit is held only around the rising edge of sclk and returns to 0 around the falling edge
    bits = pattern(3, 4)
    time, sclk, bit, clear = waveforms(bits, bit_lag=0.25)
    phase = (time / PERIOD) % 1.0
    bit = np.where((phase >= 0.3) & (phase < 0.7), bit, 0.0)
    decoded = bitstream.bits_after_clear(time, sclk, bit, clear, VDD)
    assert bitstream.transfer(decoded) == pytest.approx(0.5, abs=1e-9)
    falling = bitstream.bits_after_clear(time, VDD - sclk, bit, clear, VDD)
    assert bitstream.transfer(falling) == pytest.approx(-1.0)


def test_main_prints_error_against_xin(tmp_path):
    result = run_main(tmp_path, pattern(3, 4), 0.49)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["x_measured"]) == pytest.approx(0.5, abs=1e-6)
    assert float(figures["error_pct"]) == pytest.approx(1.0, abs=1e-3)
    result = run_main(tmp_path, pattern(3, 4), 0.51)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["error_pct"]) == pytest.approx(-1.0, abs=1e-3)


def test_short_record_fails(tmp_path):
    result = run_main(tmp_path, pattern(1, 2, count=100), 0.0)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(Path(bitstream.__file__)), "--file", str(tmp_path / "none.txt"),
         "--xin", "0", "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "bits.txt").write_text("0 0 0 0 0 0\n1e-9 0.1 oops 0 1e-9 0\n")
    result = subprocess.run(
        [sys.executable, str(Path(bitstream.__file__)), "--file", str(tmp_path / "bits.txt"),
         "--xin", "0", "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode != 0


def test_clear_that_never_falls_fails():
    bits = pattern(1, 2)
    time, sclk, bit, clear = waveforms(bits)
    with pytest.raises(bitstream.DecodeError):
        bitstream.bits_after_clear(time, sclk, bit, np.full_like(clear, VDD), VDD)
