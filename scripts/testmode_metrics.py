#!/usr/bin/env python3
"""Pad error and relock times of the testmode bench, read only from windows that show lock."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from injection import LAP, T_REF, crossings, injection_errors, lock_index, read_waveform, windows  # noqa: E402

NAMES = ("v(fb)", "v(ri)", "v(enable)", "v(test_mode)", "v(tm_con)", "v(vctrl)", "v(atest)")
PAD_LIMIT = 5e-6
WINDOW_NAMES = {"lock": "before test mode", "on": "test mode on", "off": "test mode off"}


def stretches(time, test_mode, start, level):
    """Windows from the enable edge to test mode on, on to off, and off to the end: (kind, start, stop).

    The bench ends its run where a window shows no lock, so test mode may switch on alone or not at all."""
    edges = sorted([(edge, "on") for edge in crossings(time, test_mode, level)] +
                   [(edge, "off") for edge in crossings(time, test_mode, level, rising=False)])
    kinds = [kind for _, kind in edges]
    if kinds not in ([], ["on"], ["on", "off"]):
        raise ValueError(f"test mode switches {', '.join(kinds)}, expected on and then off")
    marks = [(start, "lock")] + edges + [(time[-1], "end")]
    return [(kind, begin, stop) for (begin, kind), (stop, _) in zip(marks, marks[1:])]


def pad_error(time, pad, control, start, stop):
    """Largest |pad - vctrl| between start and stop."""
    samples = [abs(p - c) for t, p, c in zip(time, pad, control) if start <= t <= stop]
    if not samples:
        raise ValueError("no samples in the pad window")
    return max(samples)


def connection(time, tm_con, level, begin, stop):
    """Time at which the logic connects vctrl to the pad inside the test-mode window."""
    rises = [edge for edge in crossings(time, tm_con, level) if begin <= edge < stop]
    falls = [edge for edge in crossings(time, tm_con, level, rising=False) if begin <= edge < stop]
    if len(rises) != 1 or falls:
        raise ValueError(f"tm_con rises {len(rises)} and falls {len(falls)} times in test mode, expected one rise")
    return rises[0]


def measure(columns, vdd):
    level = vdd / 2
    time = columns["time"]
    starts = [(start, stop) for start, stop in windows(time, columns["v(enable)"], level) if stop - start > LAP]
    if len(starts) != 1:
        raise ValueError(f"the bench enables the loop {len(starts)} times for longer than a lap, expected once")
    errors = injection_errors(crossings(time, columns["v(fb)"], level), crossings(time, columns["v(ri)"], level),
                              starts[0][0], starts[0][1])
    notes, relocks, figures = [], {}, {}
    pad = None
    windows_run = stretches(time, columns["v(test_mode)"], starts[0][0], level)
    for kind, begin, stop in windows_run:
        inside = [(when, error) for when, error in errors if begin <= when < stop]
        first = lock_index(inside)
        name = WINDOW_NAMES[kind]
        if first is None:
            notes.append(f"{name} at {begin * 1e9:.1f} ns: no lock within its {len(inside)} injections")
            if kind == "lock":
                if len(windows_run) == 1:
                    notes.append("no figure: the run ended before a shown lock, with test mode never entered")
                else:
                    notes.append("no figure: test mode was entered before a shown lock")
                return figures, notes
            relocks[kind] = None
            continue
        locked = inside[first][0] - begin
        notes.append(f"{name} at {begin * 1e9:.1f} ns: in lock {locked * 1e9:.1f} ns after the edge, "
                     f"{len(inside) - first} injections in the band to the window end")
        if kind == "lock":
            continue
        relocks[kind] = locked
        if kind == "on":
            connected = connection(time, columns["v(tm_con)"], level, begin, stop)
            notes.append(f"vctrl connected to the pad {(connected - begin) * 1e9:.1f} ns after test mode on")
            read = (stop - T_REF, stop)
            if read[0] < max(inside[first][0], connected) or read[1] - begin > PAD_LIMIT:
                raise ValueError(f"the pad read at {read[0] * 1e9:.1f} ns is not inside the locked and connected "
                                 f"part of the window")
            pad = pad_error(time, columns["v(atest)"], columns["v(vctrl)"], *read)
            notes.append(f"pad within {pad * 1e3:.2f} mV of vctrl over the last reference cycle before "
                         f"{stop * 1e9:.1f} ns")
    if len(relocks) == 2 and all(relock is not None for relock in relocks.values()):
        figures["relock_us"] = max(relocks.values()) * 1e6
        figures["pad_error_mv"] = pad * 1e3
    else:
        notes.append("relock_us and pad_error_mv not printed: a window shows no relock")
    return figures, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures, notes = measure(read_waveform(os.path.join(folder, "testmode_wave.txt"), NAMES), vdd)
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"testmode_metrics: {error}", file=sys.stderr)
        sys.exit(1)
