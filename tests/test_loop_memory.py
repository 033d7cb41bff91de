import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loop_memory  # noqa: E402
from synthetic_waves import T_REF, VDD, Signal, columns, write_wrdata  # noqa: E402

PS = 1e-12
LAP = T_REF / 16
ENABLE = 80e-9
FIRST = 88.9e-9


def loop_run(errors, memory, excess, balance, step_per_ps=3e-6):
    """A loop whose first lap after injection k is LAP + excess + memory * errors[k], whose other 15 laps
    share the rest of the cycle, and whose vctrl steps by step_per_ps (errors[k] - balance) at injection k."""
    enable, fb, ri, vctrl = Signal(), Signal(), Signal(), Signal(level=0.8)
    enable.edge(ENABLE, True)
    injections = [FIRST + n * T_REF for n in range(len(errors) + 1)]
    events = [(time, "ri") for time in injections]
    for number, (start, stop) in enumerate(zip(injections, injections[1:])):
        error = errors[number - 1] if number else 0.0
        first = start + LAP + excess + memory * error
        end = stop + errors[number]
        events += [(first + (end - first) * n / 15, "fb") for n in range(16)]
    level = 0.8
    for number, injection in enumerate(injections[1:]):
        level += step_per_ps * (errors[number] - balance) / PS
        vctrl.step(injection + 0.3e-9, level)
    for time, name in sorted(events):
        (ri if name == "ri" else fb).pulse(time, 0.6e-9)
    return columns({"v(fb)": fb, "v(ri)": ri, "v(enable)": enable, "v(vctrl)": vctrl},
                   injections[-1] + T_REF + 2 * LAP)


ERRORS = [e * PS for e in (120, 60, -40, -80, 10, 90, 30, -20, 150, -60)]


def test_known_memory_excess_and_balance():
    points = loop_memory.cycles(loop_run(ERRORS, 0.5, 100 * PS, 30 * PS), VDD)
    figures = loop_memory.fit(points)
    assert figures["lap_memory"] == pytest.approx(0.5, abs=0.02)
    assert figures["first_lap_excess_ps"] == pytest.approx(100, abs=2)
    assert figures["loop_balance_ps"] == pytest.approx(30, abs=2)
    assert figures["pump_step_uv_per_ps"] == pytest.approx(3, rel=0.05)
    # mean of the last six errors that have a cycle after them: -80, 10, 90, 30, -20, 150
    assert figures["settled_error_ps"] == pytest.approx(30, abs=0.5)


def test_negative_memory_and_early_balance():
    figures = loop_memory.fit(loop_memory.cycles(loop_run(ERRORS, -0.2, 20 * PS, -25 * PS), VDD))
    assert figures["lap_memory"] == pytest.approx(-0.2, abs=0.02)
    assert figures["first_lap_excess_ps"] == pytest.approx(20, abs=2)
    assert figures["loop_balance_ps"] == pytest.approx(-25, abs=2)


def test_errors_beyond_the_near_band_are_left_out():
    errors = [e * PS for e in (2000, 900, 120, 60, -40, -80, 10, 90, 30)]
    points = loop_memory.cycles(loop_run(errors, 0.3, 50 * PS, 0.0), VDD)
    # the last injection has no cycle after it
    assert len(points) == 6
    assert all(abs(error) <= 300 * PS for error, _, _ in points)


def test_falling_vctrl_with_later_fb_fails():
    with pytest.raises(ValueError):
        loop_memory.fit(loop_memory.cycles(loop_run(ERRORS, 0.5, 100 * PS, 0.0, step_per_ps=-3e-6), VDD))


def test_too_few_injections_fail():
    with pytest.raises(ValueError):
        loop_memory.fit(loop_memory.cycles(loop_run(ERRORS[:3], 0.5, 100 * PS, 0.0), VDD))


def test_missing_and_garbled_waveforms_fail(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "loop_memory.py")
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)}
    missing = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert missing.returncode == 1
    (tmp_path / "loop_wave.txt").write_text("time v(fb) v(ri)\n0 0 0\n1e-9 0 zero\n")
    garbled = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert garbled.returncode == 1


def test_whole_script_prints_its_figures(tmp_path):
    write_wrdata(tmp_path / "loop_wave.txt", loop_run(ERRORS, 0.5, 100 * PS, 30 * PS))
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "loop_memory.py")
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)}
    result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "lap_memory = 0.5" in result.stdout
