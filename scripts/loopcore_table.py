#!/usr/bin/env python3
"""Tables of the gain and window benches over the six corner and temperature pairs, from their signoff logs."""
import math
import os
import re
import sys

PAIRS = [("tt", -40), ("tt", 125), ("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125)]
GAIN_FIGURES = ["vctrl_lock", "kt_ns_per_v", "icp_up_ua", "icp_dn_ua", "mismatch_pct", "buffer_offset_mv",
                "pump_power_uw", "cfilter_pf", "gain"]
WINDOW_FIGURES = ["window_edges", "window_injected", "window_late", "window_missed", "arm_margin_ns",
                  "close_margin_ns", "reset_pulse_ps", "tap_spread_ps"]
SPEEDS = [("lock", 0.0), ("slow", 1.0), ("fast", -1.0)]
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=([^,\s]+)")


def figures(text):
    """The name=value pairs of a signoff sim summary, a value that is no finite number as None.

    A figure printed twice with two values is ambiguous and fails."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            number = None
        if number is not None and not math.isfinite(number):
            number = None
        if name in found and found[name] != number:
            raise ValueError(f"{name} printed as {found[name]} and {number}")
        found[name] = number
    return found


def read(path, wanted):
    """Figures of one run's summary; every wanted figure must be there."""
    with open(path) as handle:
        found = figures(handle.read())
    missing = [name for name in wanted if found.get(name) is None]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def gain_path(folder, corner, temp):
    return os.path.join(folder, f"{corner}_{temp}.log")


def window_path(folder, corner, temp, speed):
    return os.path.join(folder, f"{corner}_{temp}_{speed}.log")


def window_settings(gain_folder, corner, temp, slow_ns):
    """Parameters of a window run: the gain run's lock voltage and K_T, and the speed."""
    found = read(gain_path(gain_folder, corner, temp), ["vctrl_lock", "kt_ns_per_v"])
    if found["kt_ns_per_v"] <= 0:
        raise ValueError(f"{corner} {temp}: K_T {found['kt_ns_per_v']} is not positive")
    return f"--at vlock={found['vctrl_lock']:.5f} --at kt={found['kt_ns_per_v']:.4f} --at slow_ns={slow_ns:g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def number(value):
    return "none" if value is None else f"{value:.4g}"


def gain_table(folder):
    rows = []
    for corner, temp in PAIRS:
        found = read(gain_path(folder, corner, temp), GAIN_FIGURES)
        rows.append([corner, str(temp)] + [number(found[name]) for name in GAIN_FIGURES])
    return table(["corner", "temp"] + GAIN_FIGURES, rows)


def window_table(folder):
    rows = []
    for corner, temp in PAIRS:
        for speed, _ in SPEEDS:
            found = read(window_path(folder, corner, temp, speed), ["window_edges", "window_missed"])
            rows.append([corner, str(temp), speed] + [number(found.get(name)) for name in WINDOW_FIGURES])
    return table(["corner", "temp", "line"] + WINDOW_FIGURES, rows)


def main(arguments):
    if len(arguments) == 5 and arguments[0] == "settings":
        print(window_settings(arguments[1], arguments[2], arguments[3], float(arguments[4])))
    elif len(arguments) == 2 and arguments[0] == "gain":
        print(gain_table(arguments[1]))
    elif len(arguments) == 2 and arguments[0] == "window":
        print(window_table(arguments[1]))
    else:
        raise ValueError("usage: loopcore_table.py gain FOLDER | window FOLDER | settings GAIN_FOLDER CORNER TEMP SLOW_NS")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"loopcore_table: {error}", file=sys.stderr)
        sys.exit(1)
