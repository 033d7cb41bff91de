#!/usr/bin/env python3
"""Table of the ring bench's figures over its corner and temperature runs, judged against the line's budget."""
import glob
import os
import re
import sys

TARGET_LAP_NS = 3.125
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
SWEEP = re.compile(r"^sweep: vctrl (\S+) V lap (\S+) ns$")
HEADER = re.compile(r"^\* run at (\w+), (\S+) V, (\S+) C", re.IGNORECASE)

# budget of the line: lock and 30 % fast inside the pump's compliance (0.25 V to VDD - 0.30 V)
LOCK_LOW, LOCK_HEADROOM = 0.40, 0.45
FAST_LOW, FAST_HEADROOM = 0.25, 0.30
S_MAX = 0.2
TAP_MAX_PS = 2.0
KT_RATIO_MAX = 2.0
UNSTARVED_MAX_NS = 2.2
LINE_MW_MAX, BIAS_MW_MAX = 0.8, 0.3

COLUMNS = [
    ("lap_vdd_ns", "lap at VDD (ns)"),
    ("lock_vctrl", "lock vctrl (V)"),
    ("lock_lap_ns", "lap at lock (ns)"),
    ("fast30_vctrl", "30 % fast vctrl (V)"),
    ("kt_ns_per_v", "K_T (ns/V)"),
    ("supply_sens", "S"),
    ("tap_error_ps", "taps (ps)"),
    ("sat_margin_p_mv", "p sat margin (mV)"),
    ("sat_band_p_mv", "p sat 30-70 % (mV)"),
    ("sat_margin_n_mv", "n sat margin (mV)"),
    ("sat_band_n_mv", "n sat 30-70 % (mV)"),
    ("line_mw", "line (mW)"),
    ("bias_mw", "bias (mW)"),
]


def read_run(folder):
    """Corner, supply, temperature, figures and sweep of one run folder (run.sp and run.log)."""
    with open(os.path.join(folder, "run.sp")) as deck:
        match = HEADER.match(deck.readline())
    if not match:
        raise ValueError(f"{folder}: run.sp does not start with the run's corner line")
    corner, vdd, temp = match.group(1).lower(), float(match.group(2)), float(match.group(3))
    figures, sweep = {}, []
    with open(os.path.join(folder, "run.log")) as log:
        for line in log:
            line = line.strip()
            if line.startswith("sweep:"):
                point = SWEEP.match(line)
                if not point:
                    if "did not run" in line:
                        continue
                    raise ValueError(f"{folder}: garbled sweep line {line!r}")
                sweep.append((float(point.group(1)), float(point.group(2))))
                continue
            figure = FIGURE.match(line)
            if figure and figure.group(1) in dict(COLUMNS):
                try:
                    figures[figure.group(1)] = float(figure.group(2))
                except ValueError:
                    raise ValueError(f"{folder}: garbled figure {line!r}") from None
    if "lap_vdd_ns" not in figures or not sweep:
        raise ValueError(f"{folder}: no sweep in run.log, the run did not finish")
    return {"corner": corner, "vdd": vdd, "temp": temp, "figures": figures, "sweep": sweep}


def judge(run):
    """Misses of one run against the per-pair targets, as short strings; a missing figure is a miss."""
    figures, vdd = run["figures"], run["vdd"]
    misses = []

    def need(name):
        if name not in figures:
            misses.append(f"no {name}")
            return None
        return figures[name]

    lock = need("lock_vctrl")
    if lock is not None and not LOCK_LOW <= lock <= vdd - LOCK_HEADROOM:
        misses.append(f"lock {lock:.3f} V outside {LOCK_LOW:.2f} to {vdd - LOCK_HEADROOM:.2f} V")
    fast = need("fast30_vctrl")
    if fast is not None and not FAST_LOW <= fast <= vdd - FAST_HEADROOM:
        misses.append(f"30 % fast at {fast:.3f} V outside {FAST_LOW:.2f} to {vdd - FAST_HEADROOM:.2f} V")
    sens = need("supply_sens")
    if sens is not None and abs(sens) > S_MAX:
        misses.append(f"|S| {abs(sens):.3f}")
    taps = need("tap_error_ps")
    if taps is not None and taps > TAP_MAX_PS:
        misses.append(f"taps {taps:.2f} ps")
    for side in ("p", "n"):
        margin = need(f"sat_margin_{side}_mv")
        if margin is not None and margin < 0:
            misses.append(f"{side} starving device in triode by {-margin:.0f} mV")
    if run["corner"] == "ss" and run["temp"] == -40 and figures["lap_vdd_ns"] > UNSTARVED_MAX_NS:
        misses.append(f"unstarved lap {figures['lap_vdd_ns']:.3f} ns")
    if run["corner"] == "tt" and run["temp"] == 27:
        for name, limit in (("line_mw", LINE_MW_MAX), ("bias_mw", BIAS_MW_MAX)):
            power = need(name)
            if power is not None and power > limit:
                misses.append(f"{name} {power:.3f}")
    return misses


def kt_ratio(runs):
    """Largest over smallest K_T of the runs; None when a run has no K_T."""
    slopes = [run["figures"].get("kt_ns_per_v") for run in runs]
    if not slopes or any(slope is None or slope <= 0 for slope in slopes):
        return None
    return max(slopes) / min(slopes)


def collect(root):
    folders = sorted(glob.glob(os.path.join(root, "*", "spec", "ring", "*")))
    folders = [folder for folder in folders if os.path.isfile(os.path.join(folder, "run.sp"))]
    if not folders:
        raise ValueError(f"no ring runs under {root}")
    order = {"tt": 0, "ss": 1, "ff": 2}
    runs = [read_run(folder) for folder in folders]
    return sorted(runs, key=lambda run: (order.get(run["corner"], 9), run["temp"]))


def number(value):
    return "none" if value is None else f"{value:.4g}"


def table(runs):
    lines = ["| pair | " + " | ".join(title for _, title in COLUMNS) + " | misses |",
             "|" + "---|" * (len(COLUMNS) + 2)]
    for run in runs:
        cells = [number(run["figures"].get(name)) for name, _ in COLUMNS]
        misses = judge(run)
        pair = f"{run['corner']} {run['vdd']:g} V {run['temp']:g} C"
        lines.append(f"| {pair} | " + " | ".join(cells) + f" | {'; '.join(misses) or 'none'} |")
    corners = [run for run in runs if run["temp"] in (-40, 125)]
    ratio = kt_ratio(corners)
    lines.append("")
    lines.append(f"K_T largest over smallest at the {len(corners)} corner and temperature pairs: {number(ratio)}"
                 + ("" if ratio is not None and ratio <= KT_RATIO_MAX else " (missed)"))
    lines.append("")
    lines.append("| pair | vctrl (V) | lap (ns) | fast (%) |")
    lines.append("|---|---|---|---|")
    for run in runs:
        pair = f"{run['corner']} {run['temp']:g} C"
        for vctrl, lap in run["sweep"]:
            lines.append(f"| {pair} | {vctrl:.3f} | {lap:.4f} | {100 * (TARGET_LAP_NS / lap - 1):.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        raise ValueError("usage: ring_table.py RING_FOLDER")
    print(table(collect(argv[1])))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        print(f"ring_table: {error}", file=sys.stderr)
        sys.exit(1)
