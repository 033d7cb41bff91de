import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import injection  # noqa: E402
import loop_metrics  # noqa: E402
from synthetic_waves import T_REF, loop_columns, write_wrdata  # noqa: E402

PS = 1e-12
SETTLED = [3, -2, 1, 0, -1, 2, 1, -3, 2, 0, 1, -1]


def settle_after(count):
    """A loop halving its error for count injections, then settled within 3 ps."""
    return [-1500 * PS / 2 ** n for n in range(count)] + [e * PS for e in SETTLED]


def two_starts(first, second, stop_gap=4e-9):
    """Two starts, each 5 ns before its first injection, with the window ending after the last one."""
    starts = []
    on = 100e-9
    for errors in (first, second):
        injection_first = on + 5e-9
        off = injection_first + len(errors) * T_REF + stop_gap
        starts.append((on, off, injection_first, errors))
        on = off + 200e-9
    last_on, last_off, last_first, last_errors = starts[-1]
    starts[-1] = (last_on, None, last_first, last_errors)
    return loop_columns(starts, last_off)


def test_crossing_of_a_linear_edge_is_at_its_middle():
    time = [0.0, 1e-9, 1.05e-9, 2e-9]
    value = [0.0, 0.0, 1.8, 1.8]
    assert injection.crossings(time, value, 0.9) == [pytest.approx(1.025e-9, abs=1e-15)]
    assert injection.crossings(time, value, 0.9, rising=False) == []


def test_wobble_about_the_level_gives_one_edge():
    time = [0, 1, 2, 3, 4, 5]
    value = [0.0, 0.95, 0.88, 0.95, 1.8, 1.8]
    assert len(injection.crossings(time, value, 0.9)) == 1


def test_late_feedback_reads_positive_and_early_negative():
    for error in (30 * PS, -30 * PS, 2e-9, -7e-9):
        data = loop_columns([(10e-9, None, 20e-9, [0.0, error, 0.0])], 200e-9)
        fb = injection.crossings(data["time"], data["v(fb)"], 0.9)
        ri = injection.crossings(data["time"], data["v(ri)"], 0.9)
        errors = injection.injection_errors(fb, ri, 10e-9, 200e-9)
        assert [e for _, e in errors] == pytest.approx([0.0, error, 0.0], abs=0.05 * PS)


def test_ringing_loop_is_not_locked():
    ringing = [e * PS for e in [800, -600, 400, -300, 10, 300, -200, 10, 120, -90, 10, 60, -40, 10, 30, -25,
                                10, 22, -21, 10, 25, -22]]
    data = two_starts(ringing, settle_after(4))
    figures, notes = loop_metrics.measure(data, 1.8)
    assert "lock_time_us" not in figures
    assert "phase_error_ps" not in figures
    assert any("start 1" in note and "no lock" in note for note in notes)


def test_single_in_band_injection_at_the_end_is_not_a_lock():
    errors = [e * PS for e in [800, -600, 400, -300, 10]]
    assert injection.lock_index(list(enumerate(errors))) is None


def test_known_lock_time_and_mean():
    # Errors out of band for six injections after the first, so lock is at the 8th injection:
    # 5 ns after enable to the first injection, then seven reference cycles.
    data = two_starts(settle_after(6), settle_after(6))
    figures, _ = loop_metrics.measure(data, 1.8)
    assert figures["lock_time_us"] == pytest.approx((5e-9 + 7 * T_REF) * 1e6, abs=1e-6)
    assert figures["phase_error_ps"] == pytest.approx(abs(sum(SETTLED) / len(SETTLED)), abs=0.01)


def test_nine_in_band_injections_are_not_a_lock():
    errors = settle_after(6)[:6 + 9]
    data = two_starts(errors, settle_after(6))
    figures, notes = loop_metrics.measure(data, 1.8)
    assert "lock_time_us" not in figures


def test_run_left_again_is_not_a_lock():
    errors = settle_after(4) + [40 * PS] + [1 * PS] * 5
    data = two_starts(errors, settle_after(4))
    figures, _ = loop_metrics.measure(data, 1.8)
    assert "lock_time_us" not in figures


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_worse_lock_time_in_both_orders(order):
    data = two_starts(settle_after(order[0]), settle_after(order[1]))
    figures, _ = loop_metrics.measure(data, 1.8)
    assert figures["lock_time_us"] == pytest.approx((5e-9 + 8 * T_REF) * 1e6, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_worse_phase_error_in_both_orders(swap):
    small = settle_after(3)[:3] + [2 * PS] * 12
    large = settle_after(3)[:3] + [-15 * PS] * 12
    first, second = (large, small) if swap else (small, large)
    figures, _ = loop_metrics.measure(two_starts(first, second), 1.8)
    assert figures["phase_error_ps"] == pytest.approx(15, abs=0.01)


def test_cycle_gain_of_a_halving_error():
    figures, _ = loop_metrics.measure(two_starts(settle_after(6), settle_after(6)), 1.8)
    assert figures["cycle_gain"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_worse_cycle_gain_in_both_orders(swap):
    ringing = [e * PS for e in [1600, -800, 400, -200, 100]] + [e * PS for e in SETTLED]
    first, second = (ringing, settle_after(6)) if swap else (settle_after(6), ringing)
    figures, _ = loop_metrics.measure(two_starts(first, second), 1.8)
    assert figures["cycle_gain"] == pytest.approx(1.5, abs=1e-3)


def test_no_cycle_gain_from_fewer_than_two_pairs():
    quick = [e * PS for e in [300, 150]] + [e * PS for e in SETTLED]
    figures, notes = loop_metrics.measure(two_starts(quick, settle_after(6)), 1.8)
    assert "cycle_gain" not in figures
    assert any("too few" in note for note in notes)


def test_pairs_across_a_skipped_cycle_are_not_ratios():
    errors = [(0.0, 1e-9), (T_REF, 0.5e-9), (3 * T_REF, 0.25e-9), (4 * T_REF, 0.125e-9)]
    assert injection.cycle_ratios(errors) == pytest.approx([0.5, 0.5])


def test_one_start_where_two_are_expected_fails():
    with pytest.raises(ValueError):
        loop_metrics.measure(loop_columns([(10e-9, None, 20e-9, settle_after(3))], 1e-6), 1.8)


def test_two_starts_where_one_is_expected_fail():
    with pytest.raises(ValueError):
        loop_metrics.measure(two_starts(settle_after(3), settle_after(3)), 1.8, expected=1)


def test_one_start_gives_its_own_figures():
    data = loop_columns([(100e-9, None, 105e-9, settle_after(4))], 105e-9 + 17 * T_REF)
    figures, _ = loop_metrics.measure(data, 1.8, expected=1)
    assert figures["lock_time_us"] == pytest.approx((5e-9 + 5 * T_REF) * 1e6, abs=1e-6)
    assert figures["cycle_gain"] == pytest.approx(0.5, abs=1e-3)


def run_script(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}
    return subprocess.run([sys.executable, loop_metrics.__file__], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_wrdata(tmp_path / "loop_wave.txt", two_starts(settle_after(6), settle_after(3)))
    (tmp_path / "loop_setup.txt").write_text("2\n")
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("note:")]
    assert lines == ["lock_time_us = 0.355", "phase_error_ps = 0.25", "cycle_gain = 0.5"]


def test_script_reads_one_start(tmp_path):
    write_wrdata(tmp_path / "loop_wave.txt", loop_columns([(100e-9, None, 105e-9, settle_after(6))],
                                                          105e-9 + 19 * T_REF))
    (tmp_path / "loop_setup.txt").write_text("1\n")
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "lock_time_us = 0.355" in result.stdout.splitlines()


def test_missing_file_fails(tmp_path):
    (tmp_path / "loop_setup.txt").write_text("2\n")
    assert run_script(tmp_path).returncode != 0


@pytest.mark.parametrize("text", ["", "3\n", "two\n", "1 2\n"])
def test_missing_or_garbled_start_count_fails(tmp_path, text):
    write_wrdata(tmp_path / "loop_wave.txt", two_starts(settle_after(6), settle_after(3)))
    if text:
        (tmp_path / "loop_setup.txt").write_text(text)
    assert run_script(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "loop_setup.txt").write_text("2\n")
    (tmp_path / "loop_wave.txt").write_text("time v(fb) v(ri) v(enable)\n0 0 0\n")
    assert run_script(tmp_path).returncode != 0


def test_missing_column_fails(tmp_path):
    (tmp_path / "loop_setup.txt").write_text("2\n")
    (tmp_path / "loop_wave.txt").write_text("time v(fb) v(ri)\n0 0 0\n1e-9 0 0\n")
    assert run_script(tmp_path).returncode != 0


def test_not_a_number_fails(tmp_path):
    (tmp_path / "loop_setup.txt").write_text("2\n")
    (tmp_path / "loop_wave.txt").write_text("time v(fb) v(ri) v(enable)\n0 0 0 0\n1e-9 nan 0 0\n")
    assert run_script(tmp_path).returncode != 0
