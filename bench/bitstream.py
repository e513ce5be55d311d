#!/usr/bin/env python3
"""Decode a modulator run: the bits at the rising edges of sclk after the clear, and their
triangular-weighted mean, printed as the DC transfer error in % of full scale."""

import argparse
import os
import sys

import numpy as np

DISCARD = 32
LENGTH = 128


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


def transfer(bits):
    """Input as a fraction of full scale from 128 bits after 32 discarded cycles."""
    if len(bits) < DISCARD + LENGTH:
        raise DecodeError(f"only {len(bits)} cycles after the clear, {DISCARD + LENGTH} needed")
    window = np.asarray(bits[DISCARD:DISCARD + LENGTH], dtype=float)
    return 2.0 * float(np.dot(triangular_weights(), window)) - 1.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="bits.txt", help="wrdata file: sclk, bit, clear")
    parser.add_argument("--xin", type=float, default=None)
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    xin = args.xin if args.xin is not None else os.environ.get("SIGNOFF_XIN")
    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    try:
        if xin is None or vdd is None:
            raise DecodeError("xin and vdd must be given")
        time, (sclk, bit, clear) = read_wrdata(os.path.join(folder, args.file), 3)
        x_measured = transfer(bits_after_clear(time, sclk, bit, clear, float(vdd)))
    except DecodeError as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    print(f"x_measured = {x_measured:.6f}")
    print(f"error_pct = {100.0 * (x_measured - float(xin)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
