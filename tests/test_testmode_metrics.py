import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import testmode_metrics  # noqa: E402
from synthetic_waves import T_REF, Signal, add_start, columns, write_wrdata  # noqa: E402

PS = 1e-12
MV = 1e-3
FIRST = 7e-9
LOCK, ON, OFF = 12, 22, 11


def build_columns(errors, pad_steps, lock=LOCK, on=ON, off=OFF):
    """One start with injections from FIRST; test mode on, off and on again half a cycle after injections
    lock, lock + on and lock + on + off. pad_steps holds (time, pad minus vctrl) changes."""
    cycles = lock + 2 * on + off
    errors = errors + [1 * PS] * (cycles - len(errors))
    injections = [FIRST + n * T_REF for n in range(cycles + 1)]
    fb, ri, enable, test_mode = Signal(), Signal(), Signal(), Signal()
    enable.edge(0.5e-9, True)
    add_start(fb, ri, injections, errors)
    edges = [FIRST + (n + 0.5) * T_REF for n in (lock, lock + on, lock + on + off)]
    test_mode.edge(edges[0], True)
    test_mode.edge(edges[1], False)
    test_mode.edge(edges[2], True)
    vctrl, pad = Signal(level=1.0), Signal(level=1.0)
    for when, difference in pad_steps:
        pad.step(when, 1.0 + difference)
    stop = injections[-1] + 4e-9
    data = columns({"v(fb)": fb, "v(ri)": ri, "v(enable)": enable, "v(test_mode)": test_mode,
                    "v(vctrl)": vctrl, "v(atest)": pad}, stop)
    return data, edges, stop


def before(edge_or_stop, cycles=0.5):
    return edge_or_stop - cycles * T_REF


def test_loop_that_stays_in_band_relocks_at_the_first_injection():
    data, edges, stop = build_columns([], [(before(edges_at(1)), 2 * MV), (edges_at(1) + 1e-9, 0.0)])
    figures, _ = testmode_metrics.measure(data, 1.8)
    assert figures["relock_us"] == pytest.approx(0.5 * T_REF * 1e6, abs=1e-6)
    assert figures["pad_error_mv"] == pytest.approx(2, abs=1e-6)


def edges_at(index, lock=LOCK, on=ON, off=OFF):
    return [FIRST + (n + 0.5) * T_REF for n in (lock, lock + on, lock + on + off)][index] if index < 3 else None


def errors_with(excursions):
    """1 ps everywhere but the listed (injection number, error) pairs; injection 1 is the first with an error."""
    cycles = LOCK + 2 * ON + OFF
    errors = [1 * PS] * cycles
    for number, error in excursions:
        errors[number - 1] = error
    return errors


def test_known_relock_times_take_the_worst():
    # three injections out after the first on, one after off, none after the second on
    excursions = [(LOCK + n, 300 * PS) for n in (1, 2, 3)] + [(LOCK + ON + 1, -50 * PS)]
    data, edges, stop = build_columns(errors_with(excursions), [])
    figures, notes = testmode_metrics.measure(data, 1.8)
    assert figures["relock_us"] == pytest.approx((0.5 + 3) * T_REF * 1e6, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_worse_pad_error_in_both_orders(swap):
    small, large = 1.5 * MV, -4.2 * MV
    first, second = (large, small) if swap else (small, large)
    steps = [(before(edges_at(1)), first), (edges_at(1) + 1e-9, 0.0), (before(edges_at(2) + ON * T_REF), second)]
    data, _, _ = build_columns([], steps)
    figures, _ = testmode_metrics.measure(data, 1.8)
    assert figures["pad_error_mv"] == pytest.approx(4.2, abs=1e-6)


def test_pad_is_read_after_the_relock_only():
    # 80 mV while the pad is still being precharged must not count, 3 mV in the last cycle does
    steps = [(edges_at(0) + 100e-9, 80 * MV), (edges_at(0) + 900e-9, 3 * MV), (edges_at(1) + 1e-9, 0.0)]
    data, _, _ = build_columns([], steps)
    figures, _ = testmode_metrics.measure(data, 1.8)
    assert figures["pad_error_mv"] == pytest.approx(3, abs=1e-6)


def test_no_lock_before_test_mode_gives_no_figure():
    data, _, _ = build_columns(errors_with([(LOCK - 3, 40 * PS)]), [])
    figures, notes = testmode_metrics.measure(data, 1.8)
    assert figures == {}
    assert any("before a shown lock" in note for note in notes)


def test_window_without_relock_gives_no_figure():
    data, _, _ = build_columns(errors_with([(LOCK + ON + OFF - 2, 40 * PS)]), [])
    figures, notes = testmode_metrics.measure(data, 1.8)
    assert figures == {}


def run_script(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}
    return subprocess.run([sys.executable, testmode_metrics.__file__], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    data, _, _ = build_columns([], [(before(edges_at(1)), 2.5 * MV), (edges_at(1) + 1e-9, 0.0)])
    write_wrdata(tmp_path / "testmode_wave.txt", data)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("note:")]
    assert lines == ["relock_us = 0.025", "pad_error_mv = 2.5"]


def test_missing_file_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "testmode_wave.txt").write_text("time v(fb) v(ri) v(enable) v(test_mode) v(vctrl) v(atest)\n0 0 0\n")
    assert run_script(tmp_path).returncode != 0


def test_test_mode_switched_once_fails():
    data, _, _ = build_columns([], [])
    level = [v if t < edges_at(1) else 1.8 for t, v in zip(data["time"], data["v(test_mode)"])]
    data["v(test_mode)"] = level
    with pytest.raises(ValueError):
        testmode_metrics.measure(data, 1.8)
