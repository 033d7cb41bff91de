import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import balance_metrics  # noqa: E402
from synthetic_waves import write_wrdata  # noqa: E402

PS = 1e-12
VDD = 1.8
STEP = 1 * PS


def ramp(time, edge, width=100 * PS):
    """A rising edge of vdd crossing mid-rail at edge, high for 4 ns."""
    if time < edge - width / 2 or time > edge + 4e-9 + width / 2:
        return 0.0
    if time < edge + width / 2:
        return VDD * (time - edge + width / 2) / width
    if time > edge + 4e-9 - width / 2:
        return VDD * (edge + 4e-9 + width / 2 - time) / width
    return VDD


def bench_columns(delays, balance, current, sign=1.0):
    """ri every 10 ns from 23 ns, fb delays[k] after it, and a pulse of the given current into vctrl that
    lasts the delay's distance from balance, positive for fb later than that."""
    time, ri, fb, pump = [], [], [], []
    count = round((23e-9 + len(delays) * 10e-9) / STEP)
    for index in range(count):
        t = index * STEP
        window = int((t - 18e-9) // 10e-9)
        edge = 23e-9 + window * 10e-9
        delay = delays[window] if 0 <= window < len(delays) else 0.0
        time.append(t)
        inside = 0 <= window < len(delays)
        ri.append(ramp(t, edge) if inside else 0.0)
        fb.append(ramp(t, edge + delay) if inside else 0.0)
        length = delay - balance
        start = edge + 1e-9
        on = inside and start <= t < start + abs(length)
        pump.append(sign * current * (1 if length > 0 else -1) if on else 0.0)
    return {"time": time, "i(vctrl)": pump, "v(ri)": ri, "v(fb)": fb}


DELAYS = [(-120 + 20 * k) * PS for k in range(12)]


def test_known_balance_and_pump_current():
    columns = bench_columns(DELAYS, 15 * PS, 40e-6)
    zero, slope = balance_metrics.balance(balance_metrics.window_charges(columns, VDD))
    assert zero == pytest.approx(15 * PS, abs=1.5 * PS)
    assert slope == pytest.approx(40e-6, rel=0.05)


def test_early_balance_reads_negative():
    columns = bench_columns(DELAYS, -45 * PS, 25e-6)
    zero, slope = balance_metrics.balance(balance_metrics.window_charges(columns, VDD))
    assert zero == pytest.approx(-45 * PS, abs=1.5 * PS)
    assert slope == pytest.approx(25e-6, rel=0.05)


def test_delays_are_fb_after_ri_and_skip_the_first_window():
    columns = bench_columns(DELAYS, 0.0, 40e-6)
    points = balance_metrics.window_charges(columns, VDD)
    assert [delay for delay, _ in points] == pytest.approx(DELAYS[1:], abs=0.5 * PS)


def test_swapped_up_and_dn_fail():
    columns = bench_columns(DELAYS, 15 * PS, 40e-6, sign=-1.0)
    with pytest.raises(ValueError, match="swapped"):
        balance_metrics.balance(balance_metrics.window_charges(columns, VDD))


def test_balance_outside_the_sweep_fails():
    columns = bench_columns(DELAYS, 300 * PS, 40e-6)
    with pytest.raises(ValueError, match="outside"):
        balance_metrics.balance(balance_metrics.window_charges(columns, VDD))


def test_too_few_windows_fail():
    columns = bench_columns(DELAYS[:4], 0.0, 40e-6)
    with pytest.raises(ValueError, match="windows"):
        balance_metrics.balance(balance_metrics.window_charges(columns, VDD))


def test_missing_fb_edge_fails():
    columns = bench_columns(DELAYS, 0.0, 40e-6)
    columns["v(fb)"] = [0.0] * len(columns["time"])
    with pytest.raises(ValueError, match="fb edges"):
        balance_metrics.window_charges(columns, VDD)


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "balance_metrics.py")
    return subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)


def test_script_prints_both_figures(tmp_path):
    columns = bench_columns(DELAYS, 15 * PS, 40e-6)
    write_wrdata(tmp_path / "balance_wave.txt", columns)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["balance_ps"]) == pytest.approx(15, abs=1.5)
    assert float(figures["pump_slope_ua"]) == pytest.approx(40, rel=0.05)


def test_script_fails_without_a_column_and_prints_nothing(tmp_path):
    columns = bench_columns(DELAYS, 15 * PS, 40e-6)
    del columns["i(vctrl)"]
    write_wrdata(tmp_path / "balance_wave.txt", columns)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_script_fails_without_a_wave(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
