import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import supply_metrics as sm  # noqa: E402
from synthetic_waves import T_REF, Signal, add_start, columns, write_wrdata  # noqa: E402

PS = 1e-12
LSB = 50e-9 / 2048
INTERVAL = 96.8e-9
STARTS = [218e-9, 368e-9, 618e-9]
FIRST = 15e-9


def supply_folder(folder, codes, errors=None):
    cycles = 16
    errors = errors if errors is not None else [2 * PS] * cycles
    injections = [FIRST + n * T_REF for n in range(cycles + 1)]
    fb, ri, start = Signal(), Signal(), Signal()
    add_start(fb, ri, injections, errors)
    for when in STARTS:
        start.pulse(when, 4e-9)
    data = columns({"v(start)": start, "v(xdut.fb)": fb, "v(xdut.ri)": ri}, injections[-1] + 2e-9)
    write_wrdata(folder / "supply_wave.txt", data)
    (folder / "intervals.txt").write_text("96.8e-9 96.8e-9 96.8e-9\n")
    lines = [f"{when + INTERVAL + 20e-9:.6e} {code}" for when, code in zip(STARTS, codes)]
    (folder / "codes.txt").write_text("\n" + "\n".join(lines) + "\n")


def run_script(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}
    return subprocess.run([sys.executable, sm.__file__], env=environment, capture_output=True, text=True)


def shift(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("shift_ps")]
    return float(lines[0].split(" = ")[1]) if lines else None


def test_known_shift_and_sign():
    values = sm.shifts([(INTERVAL, 4000), (INTERVAL, 4002), (INTERVAL, 3999)])
    assert values[0] == pytest.approx(2 * LSB, rel=1e-6)
    assert values[1] == pytest.approx(-LSB, rel=1e-6)


@pytest.mark.parametrize("codes", [(4000, 4003, 3999), (4000, 4001, 3996)])
def test_worst_shift_in_both_orders(tmp_path, codes):
    supply_folder(tmp_path, codes)
    expected = max(abs(code - codes[0]) for code in codes[1:]) * LSB * 1e12
    assert shift(run_script(tmp_path)) == pytest.approx(expected, abs=0.01)


def test_stepped_start_out_of_lock_prints_nothing(tmp_path):
    errors = [2 * PS] * 16
    errors[11] = -30 * PS  # the injection at 615 ns, right before the start after the +20 mV step
    supply_folder(tmp_path, (4000, 4001, 4000), errors)
    result = run_script(tmp_path)
    assert shift(result) is None
    assert "out of lock" in result.stdout


def test_step_acting_on_the_injections_of_its_own_conversion_is_not_counted(tmp_path):
    errors = [2 * PS] * 16
    errors[7:10] = [80 * PS, 60 * PS, 30 * PS]  # 415 to 515 ns, after the +20 mV step at 388 ns
    supply_folder(tmp_path, (4000, 4004, 3999), errors)
    assert shift(run_script(tmp_path)) == pytest.approx(4 * LSB * 1e12, abs=0.01)


def test_missing_conversion_prints_nothing(tmp_path):
    supply_folder(tmp_path, (4000, 4001))
    assert shift(run_script(tmp_path)) is None


def test_garbled_codes_fail(tmp_path):
    supply_folder(tmp_path, (4000, 4001, 4000))
    (tmp_path / "codes.txt").write_text("3e-7 4000 1\n")
    assert run_script(tmp_path).returncode != 0


def test_missing_files_fail(tmp_path):
    assert run_script(tmp_path).returncode != 0
