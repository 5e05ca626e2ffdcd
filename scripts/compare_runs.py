#!/usr/bin/env python3
"""Figures of two bench runs compared one by one against a tolerance."""

import argparse
import fnmatch
import math
import re
import sys
from pathlib import Path


class CompareError(Exception):
    pass


def figures(folder, pattern):
    """The figures that a run's post printed, by name, for the names that match the pattern."""
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise CompareError(f"{path}:{number}: expected 'name = value', got '{line[:60]}'")
        if fnmatch.fnmatchcase(match.group(1), pattern):
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CompareError(f"{path}:{number}: {match.group(1)} is not a finite number")
            found[match.group(1)] = value
    if not found:
        raise CompareError(f"{path} prints no figure matching {pattern}")
    return found


def compare(first, second, tolerance):
    """Differences second less first, the worst by magnitude, and whether all lie within the tolerance."""
    if sorted(first) != sorted(second):
        raise CompareError(f"the runs print different figures: {sorted(set(first) ^ set(second))}")
    differences = {name: second[name] - first[name] for name in sorted(first)}
    worst = max(differences, key=lambda name: abs(differences[name]))
    return differences, worst, all(abs(value) <= tolerance for value in differences.values())


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("first", help="run folder holding post.log")
    parser.add_argument("second", help="run folder holding post.log")
    parser.add_argument("--figure", required=True, help="names to compare, with * and ? as wildcards")
    parser.add_argument("--tolerance", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        first, second = figures(args.first, args.figure), figures(args.second, args.figure)
        differences, worst, within = compare(first, second, args.tolerance)
    except CompareError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in differences.items():
        print(f"{name}: {first[name]:.6g} {second[name]:.6g} difference {value:+.6g}")
    print(f"worst_difference = {differences[worst]:+.6g} ({worst}, tolerance {args.tolerance:g})")
    print("within tolerance" if within else "outside tolerance")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
