import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import convert_metrics as cm  # noqa: E402
from synthetic_waves import T_REF, Signal, add_start, columns, write_wrdata  # noqa: E402

PS = 1e-12
LSB = 50e-9 / 2048
INTERVALS = [5.0e-9, 7.9e-9, 13.7e-9, 27.3e-9, 66.1e-9, 160.0e-9]
FIRST = 39e-9


def convert_folder(folder, codes, errors=None, offset=10e-12, starts=None, control=None,
                   names=("v(start)", "v(xdut.fb)", "v(xdut.ri)", "v(xdut.vctrl)")):
    """A run folder with six conversions from 400 ns, a start every 200 ns, and their ready times.

    control: (time, volts) steps of vctrl from 0.7 V."""
    starts = starts or [400e-9 + 200e-9 * n for n in range(len(INTERVALS))]
    cycles = 32
    errors = errors if errors is not None else [2 * PS] * cycles
    injections = [FIRST + n * T_REF for n in range(cycles + 1)]
    fb, ri, start, vctrl = Signal(), Signal(), Signal(), Signal(level=0.7)
    add_start(fb, ri, injections, errors)
    for when in starts:
        start.pulse(when, 4e-9)
    for when, volts in control or []:
        vctrl.step(when, volts)
    data = columns({names[0]: start, names[1]: fb, names[2]: ri, names[3]: vctrl}, injections[-1] + 2e-9)
    write_wrdata(folder / "convert_wave.txt", data)
    (folder / "intervals.txt").write_text(" ".join(f"{value:.4e}" for value in INTERVALS) + "\n")
    (folder / "convert_setup.txt").write_text(f"{offset:.6e}\n")
    lines = [f"{when + interval + 30e-9:.6e} {code}" for when, interval, code in zip(starts, INTERVALS, codes)]
    (folder / "codes.txt").write_text("\n" + "\n".join(lines) + "\n")


def exact(interval, offset=10e-12, extra=0):
    return round((interval + offset) / LSB) + extra


def run_script(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}
    return subprocess.run([sys.executable, cm.__file__], env=environment, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("note:"))


def test_lsb_is_reference_over_2048():
    assert cm.LSB == pytest.approx(24.414e-12, rel=1e-4)


def test_known_code_has_known_error():
    assert cm.errors([(100e-9, 4096)], 0.0)[0] == pytest.approx(0.0, abs=1e-15)
    assert cm.errors([(100e-9, 4097)], 0.0)[0] == pytest.approx(24.414e-12, rel=1e-3)
    assert cm.errors([(100e-9, 4097)], 10e-12)[0] == pytest.approx(14.414e-12, rel=1e-3)


@pytest.mark.parametrize("extras", [(2, -1), (-1, 2)])
def test_worst_error_in_both_orders(tmp_path, extras):
    codes = [exact(interval) for interval in INTERVALS]
    codes[1] += extras[0]
    codes[4] += extras[1]
    convert_folder(tmp_path, codes)
    value = float(figures(run_script(tmp_path))["error_ps"])
    worst = max(abs(cm.errors([(INTERVALS[n], codes[n])], 10e-12)[0]) for n in range(6))
    assert value == pytest.approx(worst * 1e12, abs=0.01)
    assert value > 1.5 * 24.4 - 13


def test_start_out_of_lock_gives_no_error(tmp_path):
    errors = [2 * PS] * 32
    errors[14] = 45 * PS  # the injection at 789 ns, right before the start at 800 ns
    convert_folder(tmp_path, [exact(interval) for interval in INTERVALS], errors=errors)
    result = run_script(tmp_path)
    assert "error_ps" not in figures(result)
    assert "out of lock" in result.stdout


def test_disturbance_after_the_start_is_not_counted(tmp_path):
    errors = [2 * PS] * 32
    errors[15] = 300 * PS  # the injection at 839 ns, after the start at 800 ns
    convert_folder(tmp_path, [exact(interval) for interval in INTERVALS], errors=errors)
    assert "error_ps" in figures(run_script(tmp_path))


def test_settled_vctrl_from_the_last_injection_in_band(tmp_path):
    errors = [2 * PS] * 32
    errors[29:] = [45 * PS, -45 * PS, 45 * PS]  # out of band from the injection at 1539 ns
    convert_folder(tmp_path, [exact(interval) for interval in INTERVALS], errors=errors,
                   control=[(1000e-9, 0.72), (1500e-9, 0.80)])
    result = run_script(tmp_path)
    assert "vctrl 0.72000 V at the last injection in band, 1489.0 ns" in result.stdout
    assert "error_ps" in figures(result)


def test_missing_vctrl_fails(tmp_path):
    convert_folder(tmp_path, [exact(interval) for interval in INTERVALS],
                   names=("v(start)", "v(xdut.fb)", "v(xdut.ri)", "v(vctrl)"))
    assert run_script(tmp_path).returncode != 0


def test_missing_result_gives_no_error(tmp_path):
    codes = [exact(interval) for interval in INTERVALS][:5]
    convert_folder(tmp_path, codes)
    assert "error_ps" not in figures(run_script(tmp_path))


def test_fractional_code_fails(tmp_path):
    convert_folder(tmp_path, [exact(interval) for interval in INTERVALS])
    (tmp_path / "codes.txt").write_text("6e-7 12.5\n")
    assert run_script(tmp_path).returncode != 0


def test_code_alone_fails(tmp_path):
    convert_folder(tmp_path, [exact(interval) for interval in INTERVALS])
    (tmp_path / "codes.txt").write_text("4096\n")
    assert run_script(tmp_path).returncode != 0


def test_result_before_its_stop_fails(tmp_path):
    convert_folder(tmp_path, [exact(interval) for interval in INTERVALS])
    lines = (tmp_path / "codes.txt").read_text().split("\n")
    lines[1] = f"401e-9 {exact(INTERVALS[0])}"
    (tmp_path / "codes.txt").write_text("\n".join(lines))
    assert run_script(tmp_path).returncode != 0


def test_missing_waveform_fails(tmp_path):
    convert_folder(tmp_path, [exact(interval) for interval in INTERVALS])
    os.remove(tmp_path / "convert_wave.txt")
    assert run_script(tmp_path).returncode != 0


def test_missing_codes_fail(tmp_path):
    assert run_script(tmp_path).returncode != 0
