import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import taps_metrics  # noqa: E402
from synthetic_waves import T_REF, Signal, add_start, columns, write_wrdata  # noqa: E402

PS = 1e-12
TAP = T_REF / 256
FIRST = 7e-9


def register_clock(first, period, stop):
    clock = Signal()
    when = first
    while when + 10e-9 < stop:
        clock.pulse(when, 10e-9)
        when += period
    return clock


def taps_columns(errors, offsets, clocks_from=11e-9):
    """Injections 50 ns apart with the given fb - ri errors; offsets[cycle] maps (lap, tap) to a shift.
    The register clocks run as in the bench, from clocks_from on."""
    injections = [FIRST + n * T_REF for n in range(len(errors) + 1)]
    fb, ri = Signal(), Signal()
    add_start(fb, ri, injections, errors)
    phases = {f"v(ph{tap})": Signal() for tap in range(16)}
    for cycle, injection in enumerate(injections[:-1]):
        start = injection + 0.3e-9
        shifts = offsets.get(cycle, {})
        for tap in range(16):
            for lap in range(16):
                phases[f"v(ph{tap})"].pulse(start + (16 * lap + tap) * TAP + shifts.get((lap, tap), 0.0), 1.0e-9)
    stop = injections[-1] + 2e-9
    clocks = {"v(clk_start)": register_clock(clocks_from, 37e-9, stop),
              "v(clk_stop)": register_clock(clocks_from + 12e-9, 43e-9, stop)}
    return columns({"v(fb)": fb, "v(ri)": ri, **clocks, **phases}, stop)


def test_known_tap_error_is_read_from_the_locked_cycle():
    # the cycle injected by the late second injection carries a 300 ps tap error that must not be scored
    data = taps_columns([-400 * PS, 5 * PS, -3 * PS], {1: {(3, 4): 300 * PS}, 2: {(5, 9): 30 * PS}})
    values, notes = taps_metrics.measure(data, 1.8)
    assert max(abs(value) for value in values) == pytest.approx(30 * PS, abs=0.05 * PS)
    assert any("scored the cycle injected at 107.000 ns" in note for note in notes)


def test_early_tap_reads_its_magnitude():
    data = taps_columns([2 * PS, 4 * PS], {1: {(15, 15): -25 * PS}, 0: {(1, 1): 90 * PS}})
    values, _ = taps_metrics.measure(data, 1.8)
    assert min(values) == pytest.approx(-25 * PS, abs=0.05 * PS)
    assert max(abs(value) for value in values) == pytest.approx(25 * PS, abs=0.05 * PS)


def test_no_locked_cycle_gives_no_figure():
    data = taps_columns([-400 * PS, 50 * PS, 10 * PS, -30 * PS], {})
    values, notes = taps_metrics.measure(data, 1.8)
    assert values is None
    assert any("not printed" in note for note in notes)


def test_cycle_without_register_clocks_is_not_scored():
    # both cycles are in lock, but the clocks start only in the second
    data = taps_columns([2 * PS, 4 * PS, -1 * PS], {1: {(4, 4): 15 * PS}, 2: {(4, 4): 35 * PS}}, clocks_from=110e-9)
    values, notes = taps_metrics.measure(data, 1.8)
    assert max(abs(value) for value in values) == pytest.approx(35 * PS, abs=0.05 * PS)
    data = taps_columns([2 * PS, 4 * PS], {1: {(4, 4): 15 * PS}}, clocks_from=110e-9)
    values, notes = taps_metrics.measure(data, 1.8)
    assert values is None
    assert any("register clocks" in note for note in notes)


def test_tap_error_counts_edges_past_half_a_tap():
    edges = {tap: [1e-9 + (16 * lap + tap) * TAP for lap in range(16)] for tap in range(16)}
    edges[3] = [edge + 0.8 * TAP for edge in edges[3]]
    errors = taps_metrics.tap_errors(edges, 1e-9)
    assert max(errors) == pytest.approx(0.8 * TAP, rel=1e-6)


def test_missing_tap_edges_fail():
    edges = {tap: [1e-9 + (16 * lap + tap) * TAP for lap in range(16)] for tap in range(16)}
    edges[7] = edges[7][:15]
    with pytest.raises(ValueError):
        taps_metrics.tap_errors(edges, 1e-9)


def run_script(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}
    return subprocess.run([sys.executable, taps_metrics.__file__], env=environment, capture_output=True, text=True)


def test_script_prints_the_figure(tmp_path):
    write_wrdata(tmp_path / "taps_wave.txt", taps_columns([3 * PS, -2 * PS], {1: {(2, 2): 12 * PS}, 0: {(2, 2): 50 * PS}}))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "tap_error_ps = 12"


def test_missing_file_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "taps_wave.txt").write_text("time v(fb) v(ri)\n0 0\n")
    assert run_script(tmp_path).returncode != 0


def test_missing_clock_column_fails(tmp_path):
    data = taps_columns([3 * PS, -2 * PS], {})
    del data["v(clk_stop)"]
    write_wrdata(tmp_path / "taps_wave.txt", data)
    assert run_script(tmp_path).returncode != 0


def test_missing_tap_column_fails(tmp_path):
    data = taps_columns([3 * PS, -2 * PS], {})
    del data["v(ph11)"]
    write_wrdata(tmp_path / "taps_wave.txt", data)
    assert run_script(tmp_path).returncode != 0
