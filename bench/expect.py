#!/usr/bin/env python3
"""Hold the figures of block benches that no locked row uses to their design bounds: every run
folder under FOLDER must have printed each named figure within its bound (name<=x, name>=x)."""

import argparse
import math
import os
import re
import sys

BOUND = re.compile(r"^(\w+)(<=|>=)(-?[0-9.eE+-]+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class ExpectError(Exception):
    pass


def parse_bounds(texts):
    bounds = []
    for text in texts:
        match = BOUND.match(text)
        if not match:
            raise ExpectError(f"bound '{text}' is not name<=number or name>=number")
        bounds.append((match.group(1), match.group(2), float(match.group(3))))
    return bounds


def figures(log_text):
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                found[match.group(1)] = value
    return found


def check(folder, bounds):
    """Messages for every run folder that misses a bound or lacks a figure; raises if none ran."""
    runs = sorted(name for name in os.listdir(folder) if os.path.isfile(os.path.join(folder, name, "run.log")))
    if not runs:
        raise ExpectError(f"no run under {folder}")
    misses = []
    for run in runs:
        with open(os.path.join(folder, run, "run.log")) as handle:
            found = figures(handle.read())
        for name, sense, limit in bounds:
            if name not in found:
                misses.append(f"{run}: {name} not measured")
            elif (sense == "<=" and found[name] > limit) or (sense == ">=" and found[name] < limit):
                misses.append(f"{run}: {name} = {found[name]:g}, bound {sense} {limit:g}")
    return runs, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("bounds", nargs="+")
    args = parser.parse_args(argv)
    try:
        runs, misses = check(args.folder, parse_bounds(args.bounds))
    except (ExpectError, OSError) as error:
        print(f"expect: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"expect: {miss}", file=sys.stderr)
    print(f"expect: {len(runs)} runs, {len(misses)} misses in {args.folder}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
