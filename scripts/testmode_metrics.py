#!/usr/bin/env python3
"""Pad error and relock times from the testmode bench waveform."""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from loop_metrics import lock_time, phase_errors, read_waveform, rising_crossings  # noqa: E402

# Read 1.0 to 1.5 us after test mode on, well inside the 5 us allowed, to keep the run short.
# An earlier read can only give a larger error.
PAD_WINDOW = (1.0e-6, 1.5e-6)


def falling_crossings(time, value, level):
    return rising_crossings(time, [-v for v in value], -level)


def pad_error(time, pad, control, start, stop):
    """Largest |pad - control| between start and stop."""
    samples = [abs(p - c) for t, p, c in zip(time, pad, control) if start <= t <= stop]
    if not samples:
        raise ValueError("no samples in the pad window")
    return max(samples)


def measure(columns, vdd):
    level = vdd / 2
    time = columns["time"]
    on = rising_crossings(time, columns["v(test_mode)"], level)
    off = falling_crossings(time, columns["v(test_mode)"], level)
    if len(on) != 1 or len(off) != 1 or off[0] < on[0] + PAD_WINDOW[1]:
        raise ValueError(f"the bench must switch test mode on once and off once, {PAD_WINDOW[1] * 1e6:g} us apart at least")
    figures = {}
    figures["pad_error_mv"] = pad_error(time, columns["v(atest)"], columns["v(vctrl)"],
                                        on[0] + PAD_WINDOW[0], on[0] + PAD_WINDOW[1]) * 1e3
    errors = phase_errors(rising_crossings(time, columns["v(fb)"], level),
                          rising_crossings(time, columns["v(ri)"], level), 3.125e-9)
    relocks = [lock_time(errors, on[0], off[0]), lock_time(errors, off[0], time[-1])]
    if all(relock is not None for relock in relocks):
        figures["relock_us"] = max(relocks) * 1e6
    return figures, relocks


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures, relocks = measure(read_waveform(os.path.join(folder, "testmode_wave.txt")), vdd)
    print(f"note: relock after on {relocks[0]}, after off {relocks[1]} (s, None if not relocked)")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"testmode_metrics: {error}", file=sys.stderr)
        sys.exit(1)
