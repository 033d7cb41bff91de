#!/usr/bin/env python3
"""Second-level steps of the fine bench, from the code transitions of its hit sweep."""
import os
import sys

from window_metrics import crossings, read_waveform, value_at

T_REF = 50e-9
LAP = T_REF / 16
TAP = LAP / 16
LSB = TAP / 8
LOCK_TOLERANCE = 1e-3
SAMPLE_DELAY = 2.3e-9
MIN_STEPS = 7
ARBITERS = 10
LEAD_IN = 1


def lap_period(columns, vdd, start):
    """Mean lap of the line from the rises of ph0 after start."""
    rises = [t for t in crossings(columns["time"], columns["v(ph0)"], vdd / 2) if t >= start]
    if len(rises) < 3:
        raise ValueError("fewer than three rises of ph0 in the sweep")
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def first_after(edges, start, stop):
    """First edge time inside (start, stop], or None."""
    for edge in edges:
        if start < edge <= stop:
            return edge
    return None


def decode(columns, vdd, instant):
    """Phase (or None for a broken thermometer) and fine count read at instant."""
    time = columns["time"]
    q = [value_at(time, columns[f"v(q{k})"], instant) > vdd / 2 for k in range(8)]
    f = [value_at(time, columns[f"v(f{k})"], instant) > vdd / 2 for k in range(ARBITERS)]
    flips = sum(a != b for a, b in zip(q, q[1:]))
    ones = sum(q)
    phase = ones - 1 if q[0] else 15 - ones
    return (phase if flips <= 1 else None), f


def sweep(columns, vdd):
    """One record for each hit: position against ph0, phase, arbiter bits and arbiter input margins."""
    time = columns["time"]
    level = vdd / 2
    hits = crossings(time, columns["v(hit)"], level)
    if not hits:
        raise ValueError("the channel gave no hit")
    ring = crossings(time, columns["v(ph0)"], level)
    async_edges = [crossings(time, columns[f"v(xch.a{k})"], level) for k in range(ARBITERS)]
    sync_edges = [crossings(time, columns[f"v(xch.s{k})"], level) for k in range(ARBITERS)]
    records = []
    for index, hit in enumerate(hits):
        if index < LEAD_IN:
            continue
        sample = hit + SAMPLE_DELAY
        later = hits[index + 1] if index + 1 < len(hits) else time[-1]
        before = [t for t in ring if t <= hit]
        if sample > later or not before:
            continue
        phase, bits = decode(columns, vdd, sample)
        margins = []
        for k in range(ARBITERS):
            arrival = first_after(async_edges[k], hit, sample)
            reference = first_after(sync_edges[k], hit, sample)
            margins.append(None if arrival is None or reference is None else reference - arrival)
        records.append({"hit": hit, "position": hit - before[-1], "phase": phase, "bits": bits,
                        "margins": margins})
    for previous, record in zip(records, records[1:]):
        while record["position"] < previous["position"] - LAP / 2:
            record["position"] += LAP
    return records


def sync_edges(records):
    """Index of the sync edge that each hit is compared with, counted from the first hit.

    Within one sync edge every arbiter's margin falls by about the hit spacing from hit to hit, and it jumps up
    by about a tap less that when the sync select moves on to the next tap.
    """
    groups = [0]
    for previous, record in zip(records, records[1:]):
        changes = sorted(late - early for early, late in zip(previous["margins"], record["margins"])
                         if early is not None and late is not None)
        if not changes:
            raise ValueError(f"no arbiter input margin at {record['hit'] * 1e9:.3f} ns")
        groups.append(groups[-1] + (changes[len(changes) // 2] > 0))
    return groups


def transitions(records):
    """Hit position of every arbiter flip seen between two hits on one sync edge, grouped by sync edge.

    A flip is placed where its arbiter's input margin, linear in the hit position, crosses zero between
    the two hits. A flip the wrong way, or one more than half a hit spacing outside its two hits, is an error.
    """
    groups = sync_edges(records)
    taps = [{} for _ in range(groups[-1] + 1)]
    for index, (previous, record) in enumerate(zip(records, records[1:])):
        if groups[index + 1] != groups[index]:
            continue
        spacing = record["position"] - previous["position"]
        for k in range(ARBITERS):
            if previous["bits"][k] == record["bits"][k]:
                continue
            if record["bits"][k]:
                raise ValueError(f"arbiter {k} flips back at {record['hit'] * 1e9:.3f} ns")
            early, late = previous["margins"][k], record["margins"][k]
            if early is None or late is None or early <= late:
                raise ValueError(f"arbiter {k} has no usable input margin at {record['hit'] * 1e9:.3f} ns")
            fraction = early / (early - late)
            if not -0.5 <= fraction <= 1.5:
                raise ValueError(f"arbiter {k} decided {fraction:.2f} hit spacings from its margin's zero")
            taps[groups[index]][k] = previous["position"] + fraction * spacing
    return taps


def steps(taps):
    """Distance between the flips of neighbouring arbiters seen on the same sync edge."""
    found = []
    for flips in taps:
        for k in range(ARBITERS - 1):
            if k in flips and k + 1 in flips:
                found.append(flips[k] - flips[k + 1])
    return found


def code(record):
    """Phase and fine count as one code, or None for a broken first-level thermometer."""
    if record["phase"] is None:
        return None
    return 8 * record["phase"] + ARBITERS - 1 - sum(record["bits"])


def monotonic(records):
    """True when every code is at most two above the one before, modulo the 128 codes of a lap."""
    codes = [code(record) for record in records]
    if None in codes:
        return False
    return all((later - earlier) % 128 <= 2 for earlier, later in zip(codes, codes[1:]))


def report(columns, vdd):
    """Figure lines, and the reason when the step figures are withheld."""
    records = sweep(columns, vdd)
    if len(records) < 2:
        return [], "fewer than two hits were read"
    lines = []
    lap = lap_period(columns, vdd, records[0]["hit"])
    lines.append(f"lap_period_ns = {lap * 1e9:.6f}")
    for number, record in enumerate(records, start=1):
        if code(record) is not None:
            lines.append(f"sweep_{number}_code = {code(record)}")
        lines.append(f"sweep_{number}_position_ps = {record['position'] * 1e12:.2f}")
    lines.append(f"sweep_monotonic = {int(monotonic(records))}")
    if abs(lap / LAP - 1) > LOCK_TOLERANCE:
        return lines, f"the lap of {lap * 1e9:.4f} ns is more than 0.1 % from lock"
    if sync_edges(records)[-1] < 2:
        return lines, "the sweep did not cross a whole tap"
    try:
        found = steps(transitions(records))
    except ValueError as error:
        return lines, str(error)
    lines.append(f"step_count = {len(found)}")
    if len(found) < MIN_STEPS:
        return lines, f"only {len(found)} steps seen"
    lines.append(f"step_min_ps = {min(found) * 1e12:.3f}")
    lines.append(f"step_max_ps = {max(found) * 1e12:.3f}")
    return lines, None


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    lines, problem = report(read_waveform(os.path.join(folder, "fine_wave.txt")), vdd)
    for line in lines:
        print(line)
    if problem:
        print(f"fine_metrics: no step figures, {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, IndexError, ZeroDivisionError) as error:
        print(f"fine_metrics: {error}", file=sys.stderr)
        sys.exit(1)
