#!/usr/bin/env python3
"""Conversion error and codes from the convert bench's code file."""
import os
import sys

LSB = 50e-9 / 2048


def read_codes(path):
    """Codes written by the deck, one line per conversion, with the intervals from intervals.txt beside it.

    A line holds the code alone or an interval and the code."""
    with open(os.path.join(os.path.dirname(path), "intervals.txt")) as handle:
        intervals = [float(field) for field in handle.read().split()]
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) not in (1, 2) or len(rows) >= len(intervals):
                raise ValueError(f"{path}:{number}: expected a code for one of {len(intervals)} intervals")
            interval, code = intervals[len(rows)], float(fields[-1])
            if code != int(code) or not 0 <= code < 65536:
                raise ValueError(f"{path}:{number}: {fields[-1]} is no 16-bit code")
            rows.append((interval, int(code)))
    if not rows:
        raise ValueError(f"{path}: no conversions")
    return rows


def errors(rows, offset):
    """Code times LSB minus interval minus the offset measured at typical, in seconds."""
    return [code * LSB - interval - offset for interval, code in rows]


def worst(values):
    return max(values, key=abs)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    expected = int(os.environ.get("CONVERSIONS", "6"))
    with open(os.path.join(folder, "convert_setup.txt")) as handle:
        offset = float(handle.read().split()[0])
    rows = read_codes(os.path.join(folder, "codes.txt"))
    if len(rows) != expected:
        raise ValueError(f"{len(rows)} conversions, expected {expected}")
    for (interval, code), error in zip(rows, errors(rows, offset)):
        print(f"note: interval {interval * 1e9:.3f} ns, code {code}, error {error * 1e12:.1f} ps")
    raw = errors(rows, 0.0)
    print(f"mean_raw_error_ps = {sum(raw) / len(raw) * 1e12:.4g}")
    print(f"error_ps = {abs(worst(errors(rows, offset))) * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, IndexError) as error:
        print(f"convert_metrics: {error}", file=sys.stderr)
        sys.exit(1)
