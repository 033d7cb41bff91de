#!/usr/bin/env python3
"""Lock time, static phase error and cycle gain of the loop bench, the worst of its starts."""
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from injection import (LOCK_BAND, LOCK_COUNT, crossings, cycle_ratios, injection_errors,  # noqa: E402
                       lock_index, mean_error, print_figures, read_waveform, windows)


def read_starts(path):
    """The number of starts that the deck wrote into loop_setup.txt."""
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 1 or float(fields[0]) not in (1.0, 2.0):
        raise ValueError(f"{path}: expected the number of starts, 1 or 2")
    return int(float(fields[0]))


def measure(columns, vdd, expected=2):
    """Figures and notes from the waveform. A figure that a start cannot show is left out, with a note."""
    level = vdd / 2
    time = columns["time"]
    starts = windows(time, columns["v(enable)"], level)
    if len(starts) != expected:
        raise ValueError(f"the bench enables the loop {len(starts)} times, expected {expected}")
    fb_edges = crossings(time, columns["v(fb)"], level)
    ri_edges = crossings(time, columns["v(ri)"], level)

    notes, locks, means, gains = [], [], [], []
    for number, (start, stop) in enumerate(starts, start=1):
        errors = injection_errors(fb_edges, ri_edges, start, stop)
        name = f"start {number} (enable at {start * 1e9:.1f} ns, window {(stop - start) * 1e9:.1f} ns)"
        for when, error in errors:
            shown = "none" if error is None else f"{error * 1e12:.1f} ps"
            notes.append(f"{name}: injection at {when * 1e9:.3f} ns, fb - ri {shown}")
        first = lock_index(errors)
        if first is None:
            notes.append(f"{name}: no lock, fewer than {LOCK_COUNT} injections within "
                         f"{LOCK_BAND * 1e12:.0f} ps at the end of its {len(errors)} measured injections")
            locks.append(None)
        else:
            locks.append(errors[first][0] - start)
            means.append(abs(mean_error(errors, first)))
            notes.append(f"{name}: locked {locks[-1] * 1e9:.1f} ns after enable, mean fb - ri "
                         f"{mean_error(errors, first) * 1e12:.2f} ps over {len(errors) - first} injections")
        ratios = cycle_ratios(errors)
        if len(ratios) < 2:
            notes.append(f"{name}: {len(ratios)} pairs of successive errors between 100 ps and 2 ns, "
                         "too few for a cycle gain")
            gains.append(None)
        else:
            gains.append(1.0 - statistics.median(ratios))
            notes.append(f"{name}: cycle gain {gains[-1]:.3f} from {len(ratios)} pairs")

    figures = {}
    if all(lock is not None for lock in locks):
        figures["lock_time_us"] = max(locks) * 1e6
        figures["phase_error_ps"] = max(means) * 1e12
    else:
        notes.append("lock_time_us and phase_error_ps not printed: a start did not show a lock in its window")
    if all(gain is not None for gain in gains):
        figures["cycle_gain"] = max(gains)
    else:
        notes.append("cycle_gain not printed: a start had too few pairs of errors between 100 ps and 2 ns")
    return figures, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    expected = read_starts(os.path.join(folder, "loop_setup.txt"))
    columns = read_waveform(os.path.join(folder, "loop_wave.txt"), ("v(fb)", "v(ri)", "v(enable)"))
    figures, notes = measure(columns, vdd, expected)
    for note in notes:
        print(f"note: {note}")
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"loop_metrics: {error}", file=sys.stderr)
        sys.exit(1)
