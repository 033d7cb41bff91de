#!/usr/bin/env python3
"""First-level tap error of the taps bench over a reference cycle in lock with the register clocks running."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from injection import LAP, LAPS, LOCK_BAND, T_REF, crossings, in_band, injection_errors, read_waveform  # noqa: E402

TAPS = 16
CLOCKS = ("clk_start", "clk_stop")
TAP = T_REF / (LAPS * TAPS)


def tap_errors(edges_by_tap, start):
    """Distance of every tap edge of one reference cycle from start plus its ideal multiple of T_REF/256.

    The n-th edge of tap k at or after start - T_REF/512 is taken as slot 16 n + k, so a line that is
    off by more than half a tap still gives its true error. A tap with fewer than 16 edges fails."""
    errors = []
    for tap in range(TAPS):
        edges = sorted(edge for edge in edges_by_tap.get(tap, []) if edge >= start - TAP / 2)
        if len(edges) < LAPS:
            raise ValueError(f"ph{tap} has {len(edges)} edges in the cycle, expected {LAPS}")
        for lap, edge in enumerate(edges[:LAPS]):
            errors.append(edge - (start + (TAPS * lap + tap) * TAP))
    return errors


def scored_cycle(errors, clocks):
    """The first pair of successive injections one reference cycle apart whose errors are both in band and
    between which every register clock rises."""
    for (time, error), (next_time, next_error) in zip(errors, errors[1:]):
        if not (in_band(error) and in_band(next_error) and abs(next_time - time - T_REF) <= LAP / 2):
            continue
        if all(any(time < edge < next_time for edge in edges) for edges in clocks.values()):
            return time, next_time
    return None


def measure(columns, vdd):
    """Tap errors of the scored cycle, or None where no cycle is in lock, and notes."""
    level = vdd / 2
    time = columns["time"]
    ri_edges = crossings(time, columns["v(ri)"], level)
    fb_edges = crossings(time, columns["v(fb)"], level)
    errors = injection_errors(fb_edges, ri_edges, time[0], time[-1])
    notes = [f"injection at {when * 1e9:.3f} ns, fb - ri " + ("none" if error is None else f"{error * 1e12:.1f} ps")
             for when, error in errors]
    clocks = {name: crossings(time, columns[f"v({name})"], level) for name in CLOCKS}
    cycle = scored_cycle(errors, clocks)
    if cycle is None:
        notes.append(f"tap_error_ps not printed: no reference cycle whose two injections lie within "
                     f"{LOCK_BAND * 1e12:.0f} ps with the register clocks running, in {len(errors)} measured "
                     f"injections")
        return None, notes
    edges = {tap: crossings(time, columns[f"v(ph{tap})"], level) for tap in range(TAPS)}
    following = [edge for edge in edges[0] if edge > cycle[0]]
    if not following:
        raise ValueError("no ph0 edge after the injection of the scored cycle")
    start = following[0]
    if start > cycle[0] + LAP / 2:
        raise ValueError(f"the first ph0 edge comes {(start - cycle[0]) * 1e9:.2f} ns after the injection")
    values = tap_errors(edges, start)
    notes.append(f"scored the cycle injected at {cycle[0] * 1e9:.3f} ns, tap errors from "
                 f"{min(values) * 1e12:.1f} to {max(values) * 1e12:.1f} ps")
    return values, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(fb)", "v(ri)"] + [f"v({name})" for name in CLOCKS] + [f"v(ph{tap})" for tap in range(TAPS)]
    values, notes = measure(read_waveform(os.path.join(folder, "taps_wave.txt"), names), vdd)
    for note in notes:
        print(f"note: {note}")
    if values is not None:
        print(f"tap_error_ps = {max(abs(value) for value in values) * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f"taps_metrics: {error}", file=sys.stderr)
        sys.exit(1)
