#!/usr/bin/env python3
"""Lock time, static phase error and cycle gain from a loop bench waveform."""
import math
import os
import statistics
import sys

LOCK_BAND = 20e-12
GAIN_BAND = (100e-12, 2e-9)
SETTLED_CYCLES = 20


def read_waveform(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise ValueError(f"{path}: no wrdata header")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: expected {len(header)} fields")
            for name, field in zip(header, fields):
                columns[name].append(float(field))
    if len(columns["time"]) < 2:
        raise ValueError(f"{path}: no samples")
    return columns


def rising_crossings(time, value, level):
    """Times where value rises through level, by linear interpolation."""
    crossings = []
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return crossings


def phase_errors(fb_edges, ri_edges, lap):
    """fb minus ri at each injection, pairing each ri edge with the latest fb edge before ri + lap/2."""
    errors = []
    for ri_edge in ri_edges:
        candidates = [edge for edge in fb_edges if edge <= ri_edge + lap / 2]
        if candidates:
            errors.append((ri_edge, candidates[-1] - ri_edge))
    return errors


def lock_time(errors, start, stop):
    """Time from start to the first injection after which every error stays within the band, or None."""
    window = [(t, e) for t, e in errors if start <= t < stop]
    locked_from = None
    for t, e in reversed(window):
        if abs(e) > LOCK_BAND:
            break
        locked_from = t
    if locked_from is None:
        return None
    return locked_from - start


def cycle_gain(errors):
    """1 minus the median ratio of successive errors between 100 ps and 2 ns."""
    ratios = []
    for (_, previous), (_, current) in zip(errors, errors[1:]):
        if GAIN_BAND[0] <= abs(previous) <= GAIN_BAND[1] and GAIN_BAND[0] <= abs(current) <= GAIN_BAND[1]:
            ratios.append(current / previous)
    if not ratios:
        return None
    return 1.0 - statistics.median(ratios)


def measure(columns, vdd):
    level = vdd / 2
    time = columns["time"]
    fb_edges = rising_crossings(time, columns["v(fb)"], level)
    ri_edges = rising_crossings(time, columns["v(ri)"], level)
    enables = rising_crossings(time, columns["v(enable)"], level)
    if len(enables) < 2:
        raise ValueError("the bench must enable the loop twice")
    errors = phase_errors(fb_edges, ri_edges, 3.125e-9)
    figures = {}
    bounds = [(enables[0], enables[1]), (enables[1], time[-1])]
    locks = [lock_time(errors, start, stop) for start, stop in bounds]
    if all(lock is not None for lock in locks):
        figures["lock_time_us"] = max(locks) * 1e6
    settled = [e for t, e in errors if t >= enables[1]][-SETTLED_CYCLES:]
    if len(settled) == SETTLED_CYCLES:
        figures["phase_error_ps"] = abs(statistics.fmean(settled)) * 1e12
    gain = cycle_gain([(t, e) for t, e in errors if t >= enables[0]])
    if gain is not None:
        figures["cycle_gain"] = gain
    return figures, errors, enables


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = read_waveform(os.path.join(folder, "loop_wave.txt"))
    figures, errors, enables = measure(columns, vdd)
    for t, e in errors:
        print(f"note: injection at {t * 1e9:.3f} ns, fb - ri = {e * 1e12:.1f} ps")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")
    missing = {"lock_time_us", "phase_error_ps", "cycle_gain"} - set(figures)
    for name in sorted(missing):
        print(f"note: {name} not measured (no lock or too few cycles)")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"loop_metrics: {error}", file=sys.stderr)
        sys.exit(1)
