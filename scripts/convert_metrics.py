#!/usr/bin/env python3
"""Conversion error of the convert bench, from the conversions whose start falls in a locked cycle."""
import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from injection import LAP, T_REF, crossings, in_band, injection_errors, read_waveform  # noqa: E402

LSB = 50e-9 / 2048
CODES = 65536


def read_codes(path):
    """(interval, code, ready time) of each conversion: codes.txt holds a ready time and a code a line, in
    the order of the interval list that intervals.txt beside it holds."""
    with open(os.path.join(os.path.dirname(path), "intervals.txt")) as handle:
        intervals = [float(field) for field in handle.read().split()]
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or len(rows) >= len(intervals):
                raise ValueError(f"{path}:{number}: expected a ready time and a code for one of {len(intervals)} intervals")
            ready, code = float(fields[0]), float(fields[1])
            if code != int(code) or not 0 <= code < CODES:
                raise ValueError(f"{path}:{number}: {fields[1]} is no 16-bit code")
            if rows and ready <= rows[-1][2]:
                raise ValueError(f"{path}:{number}: ready times out of order")
            rows.append((intervals[len(rows)], int(code), ready))
    return rows, intervals


def locked_starts(columns, vdd, start_name, fb_name, ri_name):
    """{start time: True where the two injections before it, one reference cycle apart, are both in band}.

    The injections before the start show the state in which the start is taken. The one after it is left
    out, because the hits and the supply step of the same conversion act on it."""
    level = vdd / 2
    time = columns["time"]
    starts = crossings(time, columns[start_name], level)
    errors = injection_errors(crossings(time, columns[fb_name], level), crossings(time, columns[ri_name], level),
                              time[0], time[-1])
    result = {}
    for start in starts:
        before = [(when, error) for when, error in errors if when <= start][-2:]
        result[start] = (len(before) == 2 and all(in_band(error) for _, error in before)
                         and abs(before[1][0] - before[0][0] - T_REF) <= LAP / 2)
    return result


def settled_control(columns, vdd, fb_name, ri_name, control_name):
    """(time, vctrl) at the last injection of the record that lies within the band, or None.

    The start voltages of the benches that begin at lock are taken from this value."""
    level = vdd / 2
    time = columns["time"]
    injections = injection_errors(crossings(time, columns[fb_name], level), crossings(time, columns[ri_name], level),
                                  time[0], time[-1])
    locked = [when for when, error in injections if in_band(error)]
    if not locked:
        return None
    index = bisect.bisect_left(time, locked[-1])
    return locked[-1], columns[control_name][min(index, len(time) - 1)]


def errors(rows, offset):
    """Code times LSB minus interval minus the offset measured at typical, in seconds."""
    return [code * LSB - interval - offset for interval, code, *_ in rows]


def measure(rows, intervals, starts, offset):
    """The conversions in lock and notes. Each conversion pairs with the start before its ready time."""
    times = sorted(starts)
    if len(times) != len(intervals):
        raise ValueError(f"{len(times)} starts in the waveform, expected {len(intervals)}")
    kept, notes = [], []
    for interval, code, ready in rows:
        index = max((n for n, start in enumerate(times) if start + interval < ready), default=None)
        if index is None or intervals[index] != interval:
            raise ValueError(f"the result at {ready * 1e9:.1f} ns follows no start of a {interval * 1e9:.1f} ns interval")
        error = code * LSB - interval - offset
        if starts[times[index]]:
            kept.append((interval, code))
            notes.append(f"interval {interval * 1e9:.3f} ns, code {code}, error {error * 1e12:.1f} ps")
        else:
            notes.append(f"interval {interval * 1e9:.3f} ns, code {code}, error {error * 1e12:.1f} ps: not used, "
                         f"its start at {times[index] * 1e9:.1f} ns falls in a cycle out of lock")
    return kept, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.path.join(folder, "convert_setup.txt")) as handle:
        offset = float(handle.read().split()[0])
    rows, intervals = read_codes(os.path.join(folder, "codes.txt"))
    names = ("v(start)", "v(xdut.fb)", "v(xdut.ri)", "v(xdut.vctrl)")
    columns = read_waveform(os.path.join(folder, "convert_wave.txt"), names)
    starts = locked_starts(columns, vdd, *names[:3])
    kept, notes = measure(rows, intervals, starts, offset)
    for note in notes:
        print(f"note: {note}")
    settled = settled_control(columns, vdd, *names[1:])
    if settled:
        print(f"note: vctrl {settled[1]:.5f} V at the last injection in band, {settled[0] * 1e9:.1f} ns")
    if len(kept) != len(intervals):
        print(f"note: error_ps not printed: {len(kept)} of {len(intervals)} conversions gave a code from a locked start")
        return
    raw = errors(kept, 0.0)
    print(f"mean_raw_error_ps = {sum(raw) / len(raw) * 1e12:.4g}")
    print(f"error_ps = {max(abs(value) for value in errors(kept, offset)) * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, IndexError, KeyError) as error:
        print(f"convert_metrics: {error}", file=sys.stderr)
        sys.exit(1)
