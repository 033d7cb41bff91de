#!/usr/bin/env python3
"""First-level tap error over one reference cycle from the taps bench waveform."""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from loop_metrics import read_waveform, rising_crossings  # noqa: E402

T_REF = 50e-9
TAP = T_REF / 256


def tap_errors(edges_by_tap, start):
    """Distance of every tap edge in one reference cycle from start plus its ideal multiple of T_REF/256.

    The n-th edge of tap k at or after start - T_REF/512 is taken as slot 16 n + k, so a line that is
    off by more than half a tap still gives its true error. A tap with fewer than 16 edges fails."""
    errors = []
    for tap in range(16):
        edges = sorted(edge for edge in edges_by_tap.get(tap, []) if edge >= start - TAP / 2)
        if len(edges) < 16:
            raise ValueError(f"ph{tap} has {len(edges)} edges in the cycle, expected 16")
        for lap, edge in enumerate(edges[:16]):
            errors.append(edge - (start + (16 * lap + tap) * TAP))
    return errors


def measure(columns, vdd):
    """Tap errors over the last reference cycle that the waveform holds whole, from its injection."""
    level = vdd / 2
    time = columns["time"]
    injections = rising_crossings(time, columns["v(ri)"], level)
    edges = {k: rising_crossings(time, columns[f"v(ph{k})"], level) for k in range(16)}
    whole = [t for t in injections if t + T_REF + 8 * TAP <= time[-1]]
    if not whole:
        raise ValueError(f"no whole reference cycle after any of {len(injections)} injections")
    following = [edge for edge in edges[0] if edge > whole[-1]]
    if not following:
        raise ValueError("no ph0 edge after the last whole injection")
    return tap_errors(edges, following[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    errors = measure(read_waveform(os.path.join(folder, "taps_wave.txt")), vdd)
    print(f"note: tap errors from {min(errors) * 1e12:.1f} to {max(errors) * 1e12:.1f} ps")
    print(f"tap_error_ps = {max(abs(e) for e in errors) * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f"taps_metrics: {error}", file=sys.stderr)
        sys.exit(1)
