import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import window_metrics as wm  # noqa: E402

VDD = 1.8
STEP = 10e-12


def square(time, intervals):
    """A 0 to VDD signal that crosses VDD/2 at the ends of each interval, with 20 ps edges."""
    values = []
    for t in time:
        level = 0.0
        for start, end in intervals:
            level = max(level, min(1.0, 0.5 + (t - start) / 20e-12, 0.5 + (end - t) / 20e-12))
        values.append(VDD * level)
    return values


def bench(edges, captured, late, arm, up, dn, stop=None):
    """Columns of a window bench run: reference edges, which of them flip rib, the late flag and the pulses."""
    stop = stop or edges[-1] + 10e-9
    time = [k * STEP for k in range(int(stop / STEP) + 1)]
    columns = {"time": time}
    columns["v(enable)"] = square(time, [(5e-9, stop + 1)])
    columns["v(ref)"] = square(time, [(t, t + 24e-9) for t in edges])
    columns["v(rib)"] = square(time, [(0, edges[0] + 0.5e-9)]
                               + [(a + 1e-9, b + 0.5e-9) for a, b in zip(edges, edges[1:]) if b in captured]
                               + [(edges[-1] + 1e-9, stop + 1)])
    columns["v(xpfd.late)"] = square(time, late)
    columns["v(rirb)"] = square(time, arm)
    columns["v(upb)"] = [VDD - v for v in square(time, up)]
    columns["v(dn)"] = square(time, dn)
    return columns


EDGES = [20e-9 + 50e-9 * k for k in range(7)]
ARM = [(5.2e-9, 21e-9)] + [(t - 3e-9, t + 1e-9) for t in EDGES[1:]]


def test_every_edge_injected_with_its_margins():
    columns = bench(EDGES, EDGES, [], ARM, [], [])
    records = wm.classify(columns, VDD)
    assert len(records) == 7
    assert all(r["injected"] and not r["late"] for r in records)
    assert records[3]["open"] == pytest.approx(3e-9, abs=20e-12)
    assert records[3]["close"] == pytest.approx(1e-9, abs=20e-12)
    lines = wm.report(records, [])
    assert "window_missed = 0" in lines
    assert "window_injected = 7" in lines
    assert any(line.startswith("arm_margin_ns = 3") for line in lines)


def test_an_edge_before_the_arm_is_missed_unless_flagged_late():
    arm = [(5.2e-9, 21e-9)] + [(t - 3e-9, t + 1e-9) for t in EDGES[1:] if t != EDGES[4]]
    arm.append((EDGES[4] + 2e-9, EDGES[4] + 3e-9))
    captured = [t for t in EDGES if t != EDGES[4]]
    records = wm.classify(bench(EDGES, captured, [], arm, [], []), VDD)
    assert not records[4]["injected"]
    assert records[4]["open"] == pytest.approx(-2e-9, abs=20e-12)
    assert "window_missed = 1" in wm.report(records, [])
    records = wm.classify(bench(EDGES, captured, [(EDGES[4] + 0.5e-9, EDGES[5] + 0.5e-9)], arm, [], []), VDD)
    assert records[4]["late"] and not records[5]["late"]
    assert "window_missed = 0" in wm.report(records, [])


def test_reset_pulse_is_the_larger_overlap_in_both_orders():
    for first, second in ((60e-12, 140e-12), (140e-12, 60e-12)):
        up = [(EDGES[2] + 1e-9, EDGES[2] + 1e-9 + 300e-12), (EDGES[5] + 1e-9, EDGES[5] + 1e-9 + 300e-12)]
        dn = [(EDGES[2] + 1e-9 + 300e-12 - first, EDGES[2] + 1e-9 + 300e-12),
              (EDGES[5] + 1e-9 + 300e-12 - second, EDGES[5] + 1e-9 + 300e-12)]
        records = wm.classify(bench(EDGES, EDGES, [], ARM, up, dn), VDD)
        assert records[2]["up"] == pytest.approx(300e-12, abs=5e-12)
        lines = wm.report(records, [])
        value = float(next(line for line in lines if line.startswith("reset_pulse_ps")).split("=")[1])
        assert value == pytest.approx(140, abs=5)


def test_too_few_edges_fail():
    records = wm.classify(bench(EDGES[:4], EDGES[:4], [], ARM[:4], [], []), VDD)
    with pytest.raises(ValueError):
        wm.report(records, [])


def test_even_taps_have_no_residual_and_a_skew_is_found_with_its_sign():
    start = 100e-9
    edges = {k: [start + (16 * lap + k) * wm.TAP for lap in range(17)] for k in range(16)}
    residuals, period = wm.spacing(edges, start)
    assert period == pytest.approx(50e-9, rel=1e-9)
    assert max(abs(v) for v in residuals.values()) < 1e-15
    edges[9][15] += 3e-12
    residuals, _ = wm.spacing(edges, start)
    worst = max(residuals, key=lambda slot: abs(residuals[slot]))
    assert worst == 16 * 15 + 9
    assert residuals[worst] == pytest.approx(3e-12, abs=0.1e-12)
    edges[9][15] -= 6e-12
    residuals, _ = wm.spacing(edges, start)
    assert residuals[16 * 15 + 9] == pytest.approx(-3e-12, abs=0.1e-12)


def test_a_tap_short_of_edges_fails():
    start = 100e-9
    edges = {k: [start + (16 * lap + k) * wm.TAP for lap in range(16)] for k in range(16)}
    edges[4] = edges[4][:10]
    with pytest.raises(ValueError):
        wm.spacing(edges, start)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "window_wave.txt"
    path.write_text("time v(ref)\n0 0\n1e-9\n")
    with pytest.raises(ValueError):
        wm.read_waveform(str(path))
    path.write_text("time v(ref) v(ref)\n0 0 0\n1e-9 1 1\n")
    with pytest.raises(ValueError):
        wm.read_waveform(str(path))
    path.write_text("")
    with pytest.raises(ValueError):
        wm.read_waveform(str(path))


def test_phase_error_sign_and_pairing():
    ri = [100e-9, 150e-9]
    fb = [96.9e-9, 99.99e-9, 103.1e-9, 150.03e-9]
    errors = wm.phase_errors(fb, ri)
    assert errors[0][1] == pytest.approx(-10e-12)
    assert errors[1][1] == pytest.approx(30e-12)
