#!/usr/bin/env python3
"""Reference edges of the window bench: injected, flagged late or missed, with arming margins and tap spacing."""
import os
import sys

T_REF = 50e-9
TAP = T_REF / 256
CAPTURE = 3e-9
PULSE_SPAN = 8e-9
LOCK_BAND = 20e-12
MIN_EDGES = 6


def read_waveform(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise ValueError(f"{path}: no wrdata header")
        if len(set(header)) != len(header):
            raise ValueError(f"{path}: repeated column names")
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


def crossings(time, value, level, rising=True):
    """Times where value passes level upwards (or downwards), by linear interpolation."""
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value_at(time, value, instant):
    """Value at an instant inside the record, by linear interpolation."""
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"{instant:.4g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    fraction = (instant - time[low]) / span if span > 0 else 0.0
    return value[low] + fraction * (value[high] - value[low])


def pulses(time, value, level):
    """High intervals of a signal; one still high at the end of the record closes there."""
    rises = crossings(time, value, level)
    falls = crossings(time, value, level, rising=False)
    intervals = []
    if value[0] >= level:
        rises = [time[0]] + rises
    for start in rises:
        ends = [fall for fall in falls if fall > start]
        intervals.append((start, ends[0] if ends else time[-1]))
    return intervals


def overlap(first, second):
    """Total time that two lists of intervals are both high."""
    return sum(max(0.0, min(a_end, b_end) - max(a_start, b_start))
               for a_start, a_end in first for b_start, b_end in second)


def classify(columns, vdd):
    """One record for every reference edge after enable whose capture time lies inside the run.

    The pump's up current reaches vctrl while upb is low and its down current while dn is high, so those are the
    two pulses whose overlap is the detector's reset pulse."""
    level = vdd / 2
    time = columns["time"]
    enable = crossings(time, columns["v(enable)"], level)
    if not enable:
        raise ValueError("enable never rises")
    edges = [t for t in crossings(time, columns["v(ref)"], level)
             if t > enable[0] and t + CAPTURE <= time[-1]]
    rib_falls = crossings(time, columns["v(rib)"], level, rising=False)
    arm = columns["v(rirb)"]
    arm_rises = crossings(time, arm, level)
    arm_falls = crossings(time, arm, level, rising=False)
    up = pulses(time, [vdd - v for v in columns["v(upb)"]], level)
    dn = pulses(time, columns["v(dn)"], level)
    records = []
    for edge in edges:
        record = {"time": edge}
        record["injected"] = any(edge < fall <= edge + CAPTURE for fall in rib_falls)
        record["late"] = value_at(time, columns["v(xpfd.late)"], edge + CAPTURE) > level
        if value_at(time, arm, edge) > level:
            before = [rise for rise in arm_rises if rise <= edge]
            after = [fall for fall in arm_falls if fall > edge]
            record["open"] = edge - before[-1] if before else edge - time[0]
            record["close"] = after[0] - edge if after else None
        else:
            after = [rise for rise in arm_rises if rise > edge]
            record["open"] = -(after[0] - edge) if after else None
            record["close"] = None
        span = (edge - PULSE_SPAN, edge + PULSE_SPAN)
        near_up = [p for p in up if p[1] > span[0] and p[0] < span[1]]
        near_dn = [p for p in dn if p[1] > span[0] and p[0] < span[1]]
        record["up"] = sum(end - start for start, end in near_up)
        record["dn"] = sum(end - start for start, end in near_dn)
        record["overlap"] = overlap(near_up, near_dn) if near_up and near_dn else None
        records.append(record)
    return records


def phase_errors(fb_edges, ri_edges):
    """fb minus ri at each ri edge, pairing it with the latest fb edge before ri plus half a lap."""
    errors = []
    for ri_edge in ri_edges:
        candidates = [edge for edge in fb_edges if edge <= ri_edge + 8 * TAP]
        if candidates:
            errors.append((ri_edge, candidates[-1] - ri_edge))
    return errors


def spacing(edges_by_tap, start):
    """Residuals of the 256 tap edges of one cycle from a straight line fitted through them.

    The n-th edge of tap k at or after start - TAP/2 is slot 16 n + k. A tap with fewer than 16 edges fails."""
    points = []
    for tap in range(16):
        edges = sorted(edge for edge in edges_by_tap[tap] if edge >= start - TAP / 2)
        if len(edges) < 16:
            raise ValueError(f"ph{tap} has {len(edges)} edges in the cycle, expected 16")
        points.extend((16 * lap + tap, edge) for lap, edge in enumerate(edges[:16]))
    count = len(points)
    mean_slot = sum(slot for slot, _ in points) / count
    mean_time = sum(edge for _, edge in points) / count
    slope = (sum((slot - mean_slot) * (edge - mean_time) for slot, edge in points)
             / sum((slot - mean_slot) ** 2 for slot, _ in points))
    residuals = {slot: edge - (mean_time + slope * (slot - mean_slot)) for slot, edge in points}
    return residuals, slope * 256


def injection_errors(columns, vdd):
    """fb minus ri at every rising edge of ri."""
    level = vdd / 2
    time = columns["time"]
    return phase_errors(crossings(time, columns["v(fb)"], level), crossings(time, columns["v(ri)"], level))


def locked_cycles(columns, vdd):
    """Tap residuals of every cycle whose two injections both lie within the lock band of fb."""
    level = vdd / 2
    time = columns["time"]
    errors = injection_errors(columns, vdd)
    edges = {k: crossings(time, columns[f"v(ph{k})"], level) for k in range(16)}
    cycles = []
    for (start, first), (stop, second) in zip(errors, errors[1:]):
        if abs(first) > LOCK_BAND or abs(second) > LOCK_BAND or abs(stop - start - T_REF) > 1e-9:
            continue
        following = [edge for edge in edges[0] if edge > start]
        if not following:
            continue
        residuals, period = spacing(edges, following[0])
        cycles.append((start, first, second, residuals, period))
    return cycles


def report(records, cycles, errors=()):
    """Figure lines for the sign-off and note lines for the record."""
    if len(records) < MIN_EDGES:
        raise ValueError(f"{len(records)} reference edges after enable, expected at least {MIN_EDGES}")
    lines = []
    for record in records:
        state = "injected" if record["injected"] else ""
        state += (" and late" if state else "late") if record["late"] else ""
        state = state or "MISSED"
        opened = "never" if record["open"] is None else f"{record['open'] * 1e9:.3f} ns"
        closed = "after the run" if record["close"] is None else f"{record['close'] * 1e9:.3f} ns"
        both = "none" if record["overlap"] is None else f"{record['overlap'] * 1e12:.1f} ps"
        lines.append(f"note: edge at {record['time'] * 1e9:.3f} ns {state}; armed {opened} before it, "
                     f"closed {closed} after it; up {record['up'] * 1e12:.1f} ps, dn {record['dn'] * 1e12:.1f} ps, "
                     f"both {both}")
    injected = [r for r in records if r["injected"]]
    lines.append(f"window_edges = {len(records)}")
    lines.append(f"window_injected = {len(injected)}")
    lines.append(f"window_late = {sum(1 for r in records if r['late'])}")
    lines.append(f"window_missed = {sum(1 for r in records if not r['injected'] and not r['late'])}")
    margins = [r["open"] for r in injected if r["open"] is not None]
    if margins:
        lines.append(f"arm_margin_ns = {min(margins) * 1e9:.4g}")
    closes = [r["close"] for r in injected if r["close"] is not None]
    if closes:
        lines.append(f"close_margin_ns = {min(closes) * 1e9:.4g}")
    overlaps = [r["overlap"] for r in injected if r["overlap"] is not None]
    if overlaps:
        lines.append(f"reset_pulse_ps = {max(overlaps) * 1e12:.4g}")
    for start, first, second, residuals, period in cycles:
        worst = max(residuals, key=lambda slot: abs(residuals[slot]))
        lines.append(f"note: cycle from {start * 1e9:.3f} ns, fb - ri {first * 1e12:.1f} and {second * 1e12:.1f} ps, "
                     f"16 laps {period * 1e9:.4f} ns, worst tap lap {worst // 16} ph{worst % 16} "
                     f"{residuals[worst] * 1e12:+.2f} ps")
    for instant, error in errors:
        lines.append(f"note: injection at {instant * 1e9:.3f} ns, fb - ri {error * 1e12:.1f} ps")
    if cycles:
        lines.append(f"tap_spread_ps = {max(max(abs(v) for v in c[3].values()) for c in cycles) * 1e12:.4g}")
    else:
        lines.append("note: no cycle with both injections within 20 ps of fb, so no tap spacing")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = read_waveform(os.path.join(folder, "window_wave.txt"))
    for line in report(classify(columns, vdd), locked_cycles(columns, vdd), injection_errors(columns, vdd)):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, IndexError, ZeroDivisionError) as error:
        print(f"window_metrics: {error}", file=sys.stderr)
        sys.exit(1)
