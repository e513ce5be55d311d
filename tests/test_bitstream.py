import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import bitstream  # noqa: E402

VDD = 1.2
VTH = 0.3
PERIOD = 1.0e-6


def waveforms(bits, clear_cycles=3, bit_lag=0.25, overdrive=0.05):
    """sclk falls at each cycle start, where the comparator decides, and rises mid-cycle, where
    the bit is read; bit changes a quarter cycle after each decision. o2 sits on the side of vth
    that a decision needs from the middle of the cycle before it to a tenth of a cycle after it,
    and on the other side in between, so that a read at the wrong edge contradicts every bit."""
    cycles = clear_cycles + len(bits)
    time = np.arange(0, cycles * PERIOD, PERIOD / 40)
    phase = (time / PERIOD) % 1.0
    cycle = np.clip((time / PERIOD).astype(int), 0, cycles - 1)
    sclk = np.where(phase >= 0.5, VDD, 0.0)
    clear = np.where(cycle < clear_cycles, VDD, 0.0)
    stream = np.concatenate([np.zeros(clear_cycles), bits])
    shifted = np.clip(((time / PERIOD) - bit_lag).astype(int), 0, cycles - 1)
    bit = np.where(time / PERIOD >= bit_lag, stream[shifted] * VDD, 0.0)
    upcoming = stream[np.clip(cycle + 1, 0, cycles - 1)]
    current = stream[cycle]
    sign = np.where(phase >= 0.5, 2 * upcoming - 1, np.where(phase < 0.1, 2 * current - 1, 1 - 2 * current))
    o2 = VTH + overdrive * sign
    vth = np.full_like(time, VTH)
    return time, sclk, bit, clear, o2, vth


def write(path, columns):
    time = columns[0]
    table = np.column_stack([c for wave in columns[1:] for c in (time, wave)])
    np.savetxt(path, table)


def run_file(path, xin=0.0):
    return subprocess.run(
        [sys.executable, str(Path(bitstream.__file__)), "--file", str(path),
         "--xin", str(xin), "--vdd", str(VDD)], capture_output=True, text=True)


def run_main(tmp_path, bits, xin, **kwargs):
    write(tmp_path / "bits.txt", waveforms(bits, **kwargs))
    return run_file(tmp_path / "bits.txt", xin)


def pattern(ones, period, count=160):
    return np.array([1 if (k % period) < ones else 0 for k in range(count)])


def flip_o2_before(time, o2, cycle, value):
    """Set o2 around decision `cycle` (counted from time 0), as waveforms() holds it."""
    window = (time >= (cycle - 0.5) * PERIOD) & (time < (cycle + 0.1) * PERIOD)
    o2 = o2.copy()
    o2[window] = value
    return o2


def test_quarter_density_reads_minus_half():
    bits = pattern(1, 4)
    time, sclk, bit, clear, _, _ = waveforms(bits)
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
    time, sclk, bit, clear, _, _ = waveforms(bits, bit_lag=0.25)
    phase = (time / PERIOD) % 1.0
    bit = np.where((phase >= 0.3) & (phase < 0.7), bit, 0.0)
    decoded = bitstream.bits_after_clear(time, sclk, bit, clear, VDD)
    assert bitstream.transfer(decoded) == pytest.approx(0.5, abs=1e-9)
    falling = bitstream.bits_after_clear(time, VDD - sclk, bit, clear, VDD)
    assert bitstream.transfer(falling) == pytest.approx(-1.0)


def test_agreeing_decisions_pass():
    bits = pattern(3, 4)
    checked, wrong = bitstream.contradictions(*waveforms(bits), VDD)
    # the first decision comes as the clear falls, and is skipped
    assert checked == len(bits) - 1
    assert wrong == []


def test_decisions_read_before_the_edge_not_at_the_read():
    # o2 crosses vth after every decision, so reading it at the rising edge of sclk fails them all
    time, sclk, bit, clear, o2, vth = waveforms(pattern(1, 2))
    checked, wrong = bitstream.contradictions(time, VDD - sclk, bit, clear, o2, vth, VDD)
    assert len(wrong) >= checked - 1


@pytest.mark.parametrize("bit_value, o2_level", [(0, VTH + 0.03), (1, VTH - 0.03)])
def test_contradicting_bit_fails_on_either_side(bit_value, o2_level):
    bits = np.full(160, 1 - bit_value)
    bits[50] = bit_value
    time, sclk, bit, clear, o2, vth = waveforms(bits)
    o2 = flip_o2_before(time, o2, 3 + 50, o2_level)
    checked, wrong = bitstream.contradictions(time, sclk, bit, clear, o2, vth, VDD)
    assert len(wrong) == 1
    instant, difference, value = wrong[0]
    assert value == bit_value
    # at the falling edge of sclk that starts cycle 53, not at the rising edge half a cycle before
    assert abs(instant - (3 + 50) * PERIOD) < PERIOD / 40
    assert difference == pytest.approx(o2_level - VTH, abs=1e-9)


def test_decision_inside_margin_is_accepted():
    bits = pattern(1, 2)
    time, sclk, bit, clear, o2, vth = waveforms(bits)
    assert bits[40] == 1
    o2 = flip_o2_before(time, o2, 3 + 40, VTH - 0.015)
    checked, wrong = bitstream.contradictions(time, sclk, bit, clear, o2, vth, VDD)
    assert wrong == []
    o2 = flip_o2_before(time, o2, 3 + 40, VTH - 0.025)
    checked, wrong = bitstream.contradictions(time, sclk, bit, clear, o2, vth, VDD)
    assert len(wrong) == 1


def test_decision_during_clear_is_skipped():
    bits = pattern(1, 2)
    time, sclk, bit, clear, o2, vth = waveforms(bits)
    o2 = flip_o2_before(time, o2, 2, VTH + 0.2)
    checked, wrong = bitstream.contradictions(time, sclk, bit, clear, o2, vth, VDD)
    assert wrong == []
    assert checked == len(bits) - 1


def test_main_prints_error_against_xin(tmp_path):
    result = run_main(tmp_path, pattern(3, 4), 0.49)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["x_measured"]) == pytest.approx(0.5, abs=1e-6)
    assert float(figures["error_pct"]) == pytest.approx(1.0, abs=1e-3)
    result = run_main(tmp_path, pattern(3, 4), 0.51)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["error_pct"]) == pytest.approx(-1.0, abs=1e-3)


def test_main_fails_on_a_contradicting_decision(tmp_path):
    bits = pattern(3, 4)
    time, sclk, bit, clear, o2, vth = waveforms(bits)
    assert bits[70] == 1
    write(tmp_path / "bits.txt", (time, sclk, bit, clear, flip_o2_before(time, o2, 3 + 70, VTH - 0.1), vth))
    result = run_file(tmp_path / "bits.txt", 0.5)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout
    assert "1 of 159" in result.stderr


def test_short_record_fails(tmp_path):
    result = run_main(tmp_path, pattern(1, 2, count=100), 0.0)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_file(tmp_path / "none.txt")
    assert result.returncode != 0
    assert "error_pct" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "bits.txt").write_text("0 0 0 0 0 0 0 0 0 0\n1e-9 0.1 oops 0 1e-9 0 1e-9 0.3 1e-9 0.3\n")
    result = run_file(tmp_path / "bits.txt")
    assert result.returncode != 0


def test_record_without_o2_fails(tmp_path):
    time, sclk, bit, clear, _, _ = waveforms(pattern(1, 2))
    write(tmp_path / "bits.txt", (time, sclk, bit, clear))
    result = run_file(tmp_path / "bits.txt")
    assert result.returncode != 0
    assert "error_pct" not in result.stdout


def test_clear_that_never_falls_fails():
    bits = pattern(1, 2)
    time, sclk, bit, clear, o2, vth = waveforms(bits)
    with pytest.raises(bitstream.DecodeError):
        bitstream.bits_after_clear(time, sclk, bit, np.full_like(clear, VDD), VDD)
    with pytest.raises(bitstream.DecodeError):
        bitstream.contradictions(time, sclk, bit, np.full_like(clear, VDD), o2, vth, VDD)
