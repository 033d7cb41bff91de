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
LOCK, ON, OFF = 10, 30, 12
CONNECT = 16.1 * T_REF


def mode_edges():
    return FIRST + (LOCK + 0.5) * T_REF, FIRST + (LOCK + ON + 0.5) * T_REF


def build_columns(errors, pad_steps, connect=CONNECT):
    """One start with injections from FIRST, test mode on half a cycle after injection LOCK and off half a
    cycle after injection LOCK + ON. errors holds fb - ri for injections 1 on, 1 ps where not given;
    pad_steps holds (time, pad minus vctrl) changes; tm_con rises connect after test mode on, if at all,
    and falls two laps after test mode off."""
    cycles = LOCK + ON + OFF
    errors = errors + [1 * PS] * (cycles - len(errors))
    injections = [FIRST + n * T_REF for n in range(cycles + 1)]
    fb, ri, enable, test_mode, tm_con = Signal(), Signal(), Signal(), Signal(), Signal()
    enable.pulse(0.25e-9, 0.1e-9)
    enable.edge(0.55e-9, True)
    add_start(fb, ri, injections, errors)
    on, off = mode_edges()
    test_mode.edge(on, True)
    test_mode.edge(off, False)
    if connect is not None:
        tm_con.edge(on + connect, True)
        tm_con.edge(off + T_REF / 8, False)
    vctrl, pad = Signal(level=1.0), Signal(level=1.0)
    for when, difference in pad_steps:
        pad.step(when, 1.0 + difference)
    stop = injections[-1] + 4e-9
    data = columns({"v(fb)": fb, "v(ri)": ri, "v(enable)": enable, "v(test_mode)": test_mode, "v(tm_con)": tm_con,
                    "v(vctrl)": vctrl, "v(atest)": pad}, stop)
    return data


def errors_with(excursions):
    """1 ps everywhere but the listed (injection number, error) pairs; injection 1 is the first with an error."""
    errors = [1 * PS] * (LOCK + ON + OFF)
    for number, error in excursions:
        errors[number - 1] = error
    return errors


def last_cycle_of_on():
    return mode_edges()[1] - 0.5 * T_REF


def test_loop_that_stays_in_band_relocks_at_the_first_injection():
    data = build_columns([], [(last_cycle_of_on(), 2 * MV), (mode_edges()[1] + 1e-9, 0.0)])
    figures, _ = testmode_metrics.measure(data, 1.8)
    assert figures["relock_us"] == pytest.approx(0.5 * T_REF * 1e6, abs=1e-6)
    assert figures["pad_error_mv"] == pytest.approx(2, abs=1e-6)


@pytest.mark.parametrize("on_late", [True, False])
def test_worse_relock_in_both_orders(on_late):
    # one injection out after test mode on and none after off, or two out after off and none after on
    if on_late:
        excursions, expected = [(LOCK + 1, 300 * PS)], 1.5
    else:
        excursions, expected = [(LOCK + ON + 1, -50 * PS), (LOCK + ON + 2, 30 * PS)], 2.5
    figures, _ = testmode_metrics.measure(build_columns(errors_with(excursions), []), 1.8)
    assert figures["relock_us"] == pytest.approx(expected * T_REF * 1e6, abs=1e-6)


def test_relock_after_the_connection_counts_from_test_mode_on():
    excursions = [(LOCK + 17 + n, 300 * PS) for n in (1, 2, 3)]
    figures, _ = testmode_metrics.measure(build_columns(errors_with(excursions), []), 1.8)
    assert figures["relock_us"] == pytest.approx(20.5 * T_REF * 1e6, abs=1e-6)


def test_known_pad_error_keeps_its_magnitude():
    data = build_columns([], [(last_cycle_of_on(), -4.2 * MV), (mode_edges()[1] + 1e-9, 0.0)])
    figures, _ = testmode_metrics.measure(data, 1.8)
    assert figures["pad_error_mv"] == pytest.approx(4.2, abs=1e-6)


def test_pad_is_read_after_the_relock_only():
    # 80 mV while the pad is still being precharged must not count, 3 mV in the last cycle does
    on = mode_edges()[0]
    steps = [(on + 100e-9, 80 * MV), (on + 900e-9, 3 * MV), (mode_edges()[1] + 1e-9, 0.0)]
    figures, _ = testmode_metrics.measure(build_columns([], steps), 1.8)
    assert figures["pad_error_mv"] == pytest.approx(3, abs=1e-6)


def test_no_lock_before_test_mode_gives_no_figure():
    figures, notes = testmode_metrics.measure(build_columns(errors_with([(LOCK - 3, 40 * PS)]), []), 1.8)
    assert figures == {}
    assert any("before a shown lock" in note for note in notes)


@pytest.mark.parametrize("number", [LOCK + ON - 2, LOCK + ON + OFF - 2])
def test_window_without_relock_gives_no_figure(number):
    figures, notes = testmode_metrics.measure(build_columns(errors_with([(number, 40 * PS)]), []), 1.8)
    assert figures == {}
    assert any("not printed" in note for note in notes)


def test_pad_read_before_the_connection_fails():
    with pytest.raises(ValueError):
        testmode_metrics.measure(build_columns([], [], connect=(ON - 0.2) * T_REF), 1.8)


def test_missing_connection_fails():
    with pytest.raises(ValueError):
        testmode_metrics.measure(build_columns([], [], connect=None), 1.8)


def run_script(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}
    return subprocess.run([sys.executable, testmode_metrics.__file__], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    data = build_columns([], [(last_cycle_of_on(), 2.5 * MV), (mode_edges()[1] + 1e-9, 0.0)])
    write_wrdata(tmp_path / "testmode_wave.txt", data)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("note:")]
    assert lines == ["relock_us = 0.025", "pad_error_mv = 2.5"]


def test_missing_file_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "testmode_wave.txt").write_text(" ".join(("time",) + testmode_metrics.NAMES) + "\n0 0 0\n")
    assert run_script(tmp_path).returncode != 0


def test_missing_connection_column_fails(tmp_path):
    data = build_columns([], [])
    del data["v(tm_con)"]
    write_wrdata(tmp_path / "testmode_wave.txt", data)
    assert run_script(tmp_path).returncode != 0


def test_second_long_enable_fails():
    data = build_columns([], [])
    data["v(enable)"] = [0.0 if 0.2e-9 < t < 0.5e-9 or 100e-9 < t < 110e-9 else v
                         for t, v in zip(data["time"], data["v(enable)"])]
    with pytest.raises(ValueError):
        testmode_metrics.measure(data, 1.8)


def test_test_mode_switched_twice_on_fails():
    data = build_columns([], [])
    on, off = mode_edges()
    data["v(test_mode)"] = [1.8 if on < t < off or t > off + 5 * T_REF else v
                            for t, v in zip(data["time"], data["v(test_mode)"])]
    with pytest.raises(ValueError):
        testmode_metrics.measure(data, 1.8)


def cut_at(data, stop):
    return {name: [value for t, value in zip(data["time"], values) if t <= stop] for name, values in data.items()}


def test_run_ended_in_test_mode_gives_no_figure():
    # the bench ends its run when the window after test mode on shows no relock, so test mode never falls
    data = cut_at(build_columns(errors_with([(LOCK + ON - 2, 40 * PS)]), []), mode_edges()[1] - 1e-9)
    figures, notes = testmode_metrics.measure(data, 1.8)
    assert figures == {}
    assert any("test mode on" in note and "no lock" in note for note in notes)
    assert any("not printed" in note for note in notes)


def test_run_ended_before_test_mode_gives_no_figure():
    data = cut_at(build_columns(errors_with([(LOCK - 3, 40 * PS)]), []), mode_edges()[0] - 1e-9)
    figures, notes = testmode_metrics.measure(data, 1.8)
    assert figures == {}
    assert any("test mode never entered" in note for note in notes)


def test_test_mode_switched_off_first_fails():
    data = build_columns([], [])
    data["v(test_mode)"] = [1.8 - value for value in data["v(test_mode)"]]
    with pytest.raises(ValueError):
        testmode_metrics.measure(data, 1.8)
