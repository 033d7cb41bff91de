#!/usr/bin/env python3
"""Balance point of the detector and pump: the delay of fb after ri at which a window pumps no net charge."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from injection import crossings, print_figures, read_waveform  # noqa: E402

PERIOD = 10e-9
BEFORE = 2e-9
MIN_WINDOWS = 6
PAIRING = 500e-12


def window_charges(columns, vdd):
    """[(fb minus ri, charge into vctrl)] for every ri edge after the first, which settles the pump."""
    time = columns["time"]
    current = columns["i(vctrl)"]
    ri_edges = crossings(time, columns["v(ri)"], vdd / 2)
    fb_edges = crossings(time, columns["v(fb)"], vdd / 2)
    result = []
    for edge in ri_edges[1:]:
        start, stop = edge - BEFORE, edge - BEFORE + PERIOD
        if stop > time[-1]:
            break
        near = [fb for fb in fb_edges if abs(fb - edge) < PAIRING]
        if len(near) != 1:
            raise ValueError(f"{len(near)} fb edges within {PAIRING * 1e12:.0f} ps of ri at {edge * 1e9:.3f} ns")
        charge = 0.0
        for index in range(1, len(time)):
            left, right = max(time[index - 1], start), min(time[index], stop)
            if right > left:
                charge += 0.5 * (current[index - 1] + current[index]) * (right - left)
        result.append((near[0] - edge, charge))
    return result


def balance(points):
    """Least-squares line through (delay, charge): the delay of zero charge and the slope (the pump current)."""
    if len(points) < MIN_WINDOWS:
        raise ValueError(f"{len(points)} windows, expected at least {MIN_WINDOWS}")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise ValueError("every window has the same delay")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    if slope <= 0:
        raise ValueError(f"charge falls as fb comes later (slope {slope:.3g} A): up and dn are swapped")
    zero = mean_x - mean_y / slope
    delays = [x for x, _ in points]
    if not min(delays) <= zero <= max(delays):
        raise ValueError(f"balance at {zero * 1e12:.1f} ps lies outside the swept delays")
    return zero, slope


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = read_waveform(os.path.join(folder, "balance_wave.txt"), ("i(vctrl)", "v(ri)", "v(fb)"))
    points = window_charges(columns, vdd)
    for delay, charge in points:
        print(f"note: fb - ri {delay * 1e12:.1f} ps, charge {charge * 1e15:.3f} fC")
    zero, slope = balance(points)
    figures = {"balance_ps": zero * 1e12, "pump_slope_ua": slope * 1e6}
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"balance_metrics: {error}", file=sys.stderr)
        sys.exit(1)
