import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loop_metrics as lm  # noqa: E402


def ramp_wave(edges, time_step=10e-12, stop=None, rise=50e-12, vdd=1.8):
    """A square-ish waveform with a rising edge of given duration at each listed time."""
    stop = stop or max(edges) + 2e-9
    time, value = [], []
    t = 0.0
    while t <= stop:
        level = 0.0
        for edge in edges:
            if edge <= t < edge + rise:
                level = vdd * (t - edge) / rise
            elif edge + rise <= t < edge + 1e-9:
                level = vdd
        time.append(t)
        value.append(level)
        t += time_step
    return time, value


def test_rising_crossing_at_midpoint():
    time, value = ramp_wave([1e-9])
    crossings = lm.rising_crossings(time, value, 0.9)
    assert len(crossings) == 1
    assert crossings[0] == pytest.approx(1e-9 + 25e-12, abs=1e-13)


def test_falling_edges_are_not_rising():
    time = [0, 1e-9, 2e-9]
    assert lm.rising_crossings(time, [1.8, 0.0, 0.0], 0.9) == []


def test_phase_error_sign_late_feedback_is_positive():
    errors = lm.phase_errors([10.030e-9], [10.0e-9], 3.125e-9)
    assert errors[0][1] == pytest.approx(30e-12)
    errors = lm.phase_errors([9.970e-9], [10.0e-9], 3.125e-9)
    assert errors[0][1] == pytest.approx(-30e-12)


def test_lock_time_after_last_excursion():
    errors = [(1e-6 + n * 50e-9, e) for n, e in enumerate([-5e-9, -2e-9, 400e-12, 30e-12, 10e-12, -8e-12, 5e-12])]
    assert lm.lock_time(errors, 1e-6, 2e-6) == pytest.approx(4 * 50e-9)


def test_lock_time_none_when_last_error_is_outside():
    errors = [(1e-6, 5e-12), (1.05e-6, 25e-12)]
    assert lm.lock_time(errors, 1e-6, 2e-6) is None


def test_cycle_gain_of_halving_error():
    errors = [(n, 1.6e-9 / 2 ** n) for n in range(6)]
    assert lm.cycle_gain(errors) == pytest.approx(0.5)


def test_cycle_gain_of_ringing_error_is_above_one():
    errors = [(n, 1e-9 * (-0.5) ** n) for n in range(4)]
    assert lm.cycle_gain(errors) == pytest.approx(1.5)


def test_worst_lock_is_taken_in_both_orders(tmp_path):
    for first, second in ((3, 6), (6, 3)):
        enables = [100e-9, 2000e-9]
        errors = []
        for start, slow_cycles in zip(enables, (first, second)):
            for n in range(12):
                errors.append((start + 40e-9 + n * 50e-9, 1e-9 if n < slow_cycles else 1e-12))
        fb = [t + e for t, e in errors]
        ri = [t for t, _ in errors]
        columns = build_columns(fb, ri, enables, stop=3000e-9)
        figures, _, _ = lm.measure(columns, 1.8)
        assert figures["lock_time_us"] == pytest.approx((40e-9 + 6 * 50e-9) * 1e6, rel=1e-3)


def build_columns(fb, ri, enables, stop):
    time = [n * 10e-12 for n in range(int(stop / 10e-12))]
    def square(edges):
        values = []
        index = 0
        for t in time:
            while index < len(edges) and edges[index] <= t:
                index += 1
            values.append(1.8 if index and t - edges[index - 1] < 1e-9 else 0.0)
        return values
    return {"time": time, "v(fb)": square(fb), "v(ri)": square(ri), "v(enable)": square(enables)}


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, lm.__file__], env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"},
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "loop_wave.txt").write_text("time v(fb) v(ri) v(enable)\n0 0 0\n")
    with pytest.raises(ValueError):
        lm.read_waveform(str(tmp_path / "loop_wave.txt"))
