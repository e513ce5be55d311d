#!/usr/bin/env python3
"""Decode a modulator run: the bits at the rising edges of sclk after the clear, and their
triangular-weighted mean, printed as the DC transfer error in % of full scale. A run fails when a
bit contradicts the sign of o2 - vth at its decision by more than the comparator's offset budget."""

import argparse
import os
import sys

import numpy as np

DISCARD = 32
LENGTH = 128

# comparator offset budget; a decision closer to vth than this may go either way
MARGIN = 0.020
# o2 is read this long before the falling edge of sclk, ahead of the strongarm's kickback
GUARD = 1e-9


class DecodeError(Exception):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors (time and value pairs)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DecodeError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise DecodeError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise DecodeError(f"{path}: non-numeric samples")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise DecodeError(f"{path}: time runs backwards")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def rising_edges(time, wave, threshold):
    """Times at which wave crosses threshold upwards, linearly interpolated."""
    above = wave >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, wave, threshold):
    return rising_edges(time, -wave, -threshold)


def level_at(time, wave, instants, threshold):
    return (np.interp(instants, time, wave) >= threshold).astype(int)


def triangular_weights(length=LENGTH):
    half = np.arange(1, length // 2 + 1, dtype=float)
    weights = np.concatenate([half, half[::-1]])
    return weights / weights.sum()


def bits_after_clear(time, sclk, bit, clear, vdd):
    threshold = vdd / 2
    edges = rising_edges(time, sclk, threshold)
    cleared = level_at(time, clear, edges, threshold)
    if not np.any(cleared == 0):
        raise DecodeError("clear never fell")
    running = edges[np.argmax(cleared == 0):]
    if np.any(level_at(time, clear, running, threshold)):
        raise DecodeError("clear rose again during the record")
    return level_at(time, bit, running, threshold)


def contradictions(time, sclk, bit, clear, o2, vth, vdd, margin=MARGIN, guard=GUARD):
    """Decisions whose bit disagrees with the sign of o2 - vth by more than margin.

    sclk falls as clk rises and the comparator decides; the bit is read at the next rising edge
    of sclk. Decisions taken while clear was high are skipped, since the clear holds the bit.
    Returns the number of decisions checked and a list of (time, o2 - vth, bit)."""
    threshold = vdd / 2
    reads = rising_edges(time, sclk, threshold)
    decisions = falling_edges(time, sclk, threshold)
    checked, wrong = 0, []
    for read in reads:
        earlier = decisions[decisions < read]
        if len(earlier) == 0:
            continue
        instant = earlier[-1] - guard
        if instant < time[0] or level_at(time, clear, [instant, read], threshold).any():
            continue
        difference = float(np.interp(instant, time, o2) - np.interp(instant, time, vth))
        value = int(level_at(time, bit, [read], threshold)[0])
        checked += 1
        if (value == 1 and difference < -margin) or (value == 0 and difference > margin):
            wrong.append((instant, difference, value))
    if checked == 0:
        raise DecodeError("no comparator decision after the clear")
    return checked, wrong


def transfer(bits):
    """Input as a fraction of full scale from 128 bits after 32 discarded cycles."""
    if len(bits) < DISCARD + LENGTH:
        raise DecodeError(f"only {len(bits)} cycles after the clear, {DISCARD + LENGTH} needed")
    window = np.asarray(bits[DISCARD:DISCARD + LENGTH], dtype=float)
    return 2.0 * float(np.dot(triangular_weights(), window)) - 1.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="bits.txt", help="wrdata file: sclk, bit, clear, o2, vth")
    parser.add_argument("--xin", type=float, default=None)
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    xin = args.xin if args.xin is not None else os.environ.get("SIGNOFF_XIN")
    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    try:
        if xin is None or vdd is None:
            raise DecodeError("xin and vdd must be given")
        time, (sclk, bit, clear, o2, vth) = read_wrdata(os.path.join(folder, args.file), 5)
        x_measured = transfer(bits_after_clear(time, sclk, bit, clear, float(vdd)))
        checked, wrong = contradictions(time, sclk, bit, clear, o2, vth, float(vdd))
    except DecodeError as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    for instant, difference, value in wrong:
        print(f"bitstream: bit {value} at {1e6 * instant:.3f} us against o2 - vth of "
              f"{1e3 * difference:+.1f} mV", file=sys.stderr)
    if wrong:
        print(f"bitstream: {len(wrong)} of {checked} decisions contradict their input", file=sys.stderr)
        return 1
    print(f"bitstream: {checked} decisions, none against o2 - vth by more than {1e3 * MARGIN:.0f} mV")
    print(f"x_measured = {x_measured:.6f}")
    print(f"error_pct = {100.0 * (x_measured - float(xin)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
