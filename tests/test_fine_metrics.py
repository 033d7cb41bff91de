import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import fine_metrics as fm  # noqa: E402

VDD = 1.8
STEP = 2e-12
EDGE = 20e-12
LAP = fm.LAP
TAP = fm.TAP
LSB = fm.LSB
RING_START = 0.1e-9
BOUNDARY = 40e-12
HIT_START = 2e-9
ASYNC_BASE = 700e-12
SYNC_DELAY = 400e-12


def add_edge(points, when, high):
    """Breakpoints of a 20 ps ramp centred on when."""
    level = VDD if high else 0.0
    points += [(when - EDGE / 2, points[-1][1]), (when + EDGE / 2, level)]


def sample(points, time):
    """A piecewise-linear waveform from its breakpoints, on the time grid."""
    values, index = [], 0
    for t in time:
        while index + 1 < len(points) and points[index + 1][0] <= t:
            index += 1
        if index + 1 == len(points):
            values.append(points[-1][1])
            continue
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1)
    return values


def bench(steps, lap=LAP, hits=18, spacing_lsb=1.0, flip_back=None, phase_lead=0.0):
    """A sweep on an ideal line: hits move by spacing_lsb a hit, arbiter k decides on its input margin.

    Arbiter k's async input comes ASYNC_BASE plus the first k steps after its hit, and its sync input comes
    SYNC_DELAY after the tap edge that follows the hit's tap. With the sync path set half a step after arbiter 0,
    arbiters 1 to 8 flip inside every tap. The first hit leads in, with its async inputs 30 ps early. The first
    level moves on to the next phase phase_lead before the sync select does.
    """
    delays = [ASYNC_BASE]
    for step in steps:
        delays.append(delays[-1] + step)
    sync_offset = ASYNC_BASE + 0.5 * steps[0] - TAP - SYNC_DELAY
    spacing = 2 * lap + spacing_lsb * LSB
    hit_times = [HIT_START + index * spacing for index in range(hits)]
    stop = hit_times[-1] + 3e-9
    points = {name: [(0.0, 0.0)] for name in
              ["v(ph0)", "v(ph8)", "v(hit)"] + [f"v(q{k})" for k in range(8)] + [f"v(f{k})" for k in range(10)]
              + [f"v(xch.a{k})" for k in range(10)] + [f"v(xch.s{k})" for k in range(10)]}
    start = RING_START
    while start + lap < stop:
        add_edge(points["v(ph0)"], start, True)
        add_edge(points["v(ph0)"], start + lap / 2, False)
        add_edge(points["v(ph8)"], start + lap / 2, True)
        add_edge(points["v(ph8)"], start + lap, False)
        start += lap
    for number, hit in enumerate(hit_times):
        offset = (hit - RING_START - BOUNDARY) % lap
        tap = int(offset // TAP)
        tap_edge = hit - offset + (tap + 1) * TAP
        add_edge(points["v(hit)"], hit, True)
        add_edge(points["v(hit)"], hit + 4e-9 if number + 1 == len(hit_times) else hit + 3e-9, False)
        phase = int(((hit - RING_START - BOUNDARY + phase_lead) % lap) // TAP) % 16
        q = [k <= phase for k in range(8)] if phase < 8 else [k > phase - 8 for k in range(8)]
        for k in range(8):
            if q[k] != (points[f"v(q{k})"][-1][1] > VDD / 2):
                add_edge(points[f"v(q{k})"], hit + 100e-12, q[k])
        for k in range(10):
            arrival = hit + delays[k] - (30e-12 if number == 0 else 0.0)
            reference = tap_edge + SYNC_DELAY + sync_offset + TAP
            decided = arrival < reference
            if flip_back is not None and number == flip_back[0] and k == flip_back[1]:
                decided = not decided
            add_edge(points[f"v(xch.a{k})"], arrival, True)
            add_edge(points[f"v(xch.a{k})"], hit + 2.6e-9, False)
            add_edge(points[f"v(xch.s{k})"], reference, True)
            add_edge(points[f"v(xch.s{k})"], hit + 2.6e-9, False)
            if decided != (points[f"v(f{k})"][-1][1] > VDD / 2):
                add_edge(points[f"v(f{k})"], max(arrival, reference) + 50e-12, decided)
    time = [k * STEP for k in range(int(stop / STEP) + 1)]
    columns = {"time": time}
    for name, breakpoints in points.items():
        columns[name] = sample(breakpoints, time)
    return columns


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


UNEVEN = [24.4e-12, 23e-12, 21e-12, 26e-12, 24e-12, 27.5e-12, 22e-12, 25e-12, 24.4e-12]


@pytest.fixture(scope="module")
def uneven():
    return bench(UNEVEN)


def test_known_steps(uneven):
    lines, problem = fm.report(uneven, VDD)
    values = figures(lines)
    assert problem is None
    assert values["step_min_ps"] == pytest.approx(21.0, abs=0.05)
    assert values["step_max_ps"] == pytest.approx(27.5, abs=0.05)
    assert values["lap_period_ns"] == pytest.approx(3.125, abs=1e-4)
    assert values["sweep_monotonic"] == 1


def test_steps_in_reverse_order():
    order = list(reversed(UNEVEN[1:8]))
    lines, problem = fm.report(bench([UNEVEN[0]] + order + [UNEVEN[8]]), VDD)
    values = figures(lines)
    assert problem is None
    assert values["step_min_ps"] == pytest.approx(21.0, abs=0.05)
    assert values["step_max_ps"] == pytest.approx(27.5, abs=0.05)


def test_codes_rise_one_a_step(uneven):
    lines, _ = fm.report(uneven, VDD)
    values = figures(lines)
    codes = [values[f"sweep_{number}_code"] for number in range(1, 18)]
    assert all(0 <= later - earlier <= 2 for earlier, later in zip(codes, codes[1:]))
    assert codes[-1] - codes[0] >= 15


def test_lap_off_lock_gives_no_steps():
    lines, problem = fm.report(bench(UNEVEN, lap=LAP * 1.002), VDD)
    assert "step_min_ps" not in figures(lines)
    assert "0.1 %" in problem


def test_short_sweep_gives_no_steps():
    lines, problem = fm.report(bench(UNEVEN, hits=7), VDD)
    assert "step_max_ps" not in figures(lines)
    assert problem


def test_arbiter_flipping_back_gives_no_steps():
    lines, problem = fm.report(bench(UNEVEN, flip_back=(9, 5)), VDD)
    assert "step_min_ps" not in figures(lines)
    assert "flips back" in problem


def test_steps_on_sync_edges_when_the_phase_leads():
    lines, problem = fm.report(bench(UNEVEN, phase_lead=30e-12), VDD)
    values = figures(lines)
    assert problem is None
    assert values["sweep_monotonic"] == 0
    assert values["step_min_ps"] == pytest.approx(21.0, abs=0.05)
    assert values["step_max_ps"] == pytest.approx(27.5, abs=0.05)


def test_missing_column_fails(uneven):
    broken = dict(uneven)
    del broken["v(xch.s3)"]
    with pytest.raises(KeyError):
        fm.report(broken, VDD)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "fine_wave.txt").write_text("time v(ph0)\n0 0\n1e-9\n")
    result = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "scripts", "fine_metrics.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "step_min_ps" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "scripts", "fine_metrics.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"},
                            capture_output=True, text=True)
    assert result.returncode != 0
