#!/usr/bin/env python3
"""First lap after each injection against the error of that injection, and the detector's balance in the loop."""
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from injection import LAP, T_REF, crossings, injection_errors, read_waveform, windows  # noqa: E402

# errors beyond this are acquisition, where the late pulse and lost edges take over
NEAR = 300e-12
MIN_POINTS = 4

# the settled error is the mean of this many last injections
SETTLED = 6

# vctrl is read this long before and after the injection, so the step holds the whole pump pulse
BEFORE = 2e-9
AFTER = 5e-9

# the first fb edge of a lap after the injection; an fb edge of a late line comes within this of ri
LATE_EDGE = LAP / 6


def cycles(columns, vdd):
    """[(error, first lap, vctrl step)] for each injection of the first start whose error lies within NEAR
    and whose next cycle is complete."""
    level = vdd / 2
    time = columns["time"]
    start, stop = windows(time, columns["v(enable)"], level)[0]
    fb_edges = crossings(time, columns["v(fb)"], level)
    ri_edges = [edge for edge in crossings(time, columns["v(ri)"], level) if start <= edge < stop]
    result = []
    for injection, error in injection_errors(fb_edges, ri_edges, start, stop):
        if error is None or abs(error) > NEAR:
            continue
        if not any(abs(edge - injection - T_REF) < LAP for edge in ri_edges):
            continue
        first = [edge for edge in fb_edges if injection + LATE_EDGE < edge < injection + 2 * LAP]
        if not first:
            raise ValueError(f"no fb edge within two laps of the injection at {injection * 1e9:.3f} ns")
        step = (numpy.interp(injection + AFTER, time, columns["v(vctrl)"])
                - numpy.interp(injection - BEFORE, time, columns["v(vctrl)"]))
        result.append((error, first[0] - injection, step))
    return result


def fit(points):
    """Figures from straight lines through the points: the first lap is LAP + excess + memory * error, and the
    vctrl step crosses zero at the balance error. The settled error is the mean of the last SETTLED errors.
    The balance leans on the larger errors of acquisition, so where the step is not straight in the error the
    two differ."""
    if len(points) < MIN_POINTS:
        raise ValueError(f"{len(points)} injections within {NEAR * 1e12:.0f} ps, {MIN_POINTS} needed")
    errors = numpy.array([point[0] for point in points])
    if numpy.ptp(errors) < 20e-12:
        raise ValueError("the errors span less than 20 ps, too little for a slope")
    memory, intercept = numpy.polyfit(errors, [point[1] for point in points], 1)
    slope, offset = numpy.polyfit(errors, [point[2] for point in points], 1)
    if slope <= 0:
        raise ValueError("vctrl does not rise with a later fb; the pump's sign is wrong or the fit failed")
    return {"lap_memory": memory, "first_lap_excess_ps": (intercept - LAP) * 1e12,
            "loop_balance_ps": -offset / slope * 1e12, "pump_step_uv_per_ps": slope * 1e-6,
            "settled_error_ps": numpy.mean(errors[-SETTLED:]) * 1e12}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(fb)", "v(ri)", "v(enable)", "v(vctrl)"]
    points = cycles(read_waveform(os.path.join(folder, "loop_wave.txt"), names), vdd)
    for error, first, step in points:
        print(f"note: fb - ri {error * 1e12:.1f} ps, next first lap {first * 1e12:.1f} ps, "
              f"vctrl step {step * 1e6:.1f} uV")
    for name, value in fit(points).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f"loop_memory: {error}", file=sys.stderr)
        sys.exit(1)
