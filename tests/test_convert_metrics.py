import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import convert_metrics as cm  # noqa: E402


def test_lsb_is_reference_over_2048():
    assert cm.LSB == pytest.approx(24.414e-12, rel=1e-4)


def test_known_code_has_known_error(tmp_path):
    (tmp_path / "intervals.txt").write_text("100e-9\n")
    path = tmp_path / "codes.txt"
    path.write_text("100e-9 4096\n")
    rows = cm.read_codes(str(path))
    assert cm.errors(rows, 0.0)[0] == pytest.approx(0.0, abs=1e-15)
    path.write_text("100e-9 4097\n")
    rows = cm.read_codes(str(path))
    assert cm.errors(rows, 0.0)[0] == pytest.approx(24.414e-12, rel=1e-3)
    assert cm.errors(rows, 10e-12)[0] == pytest.approx(14.414e-12, rel=1e-3)


def test_worst_picks_largest_magnitude_in_both_orders():
    assert cm.worst([10e-12, -40e-12]) == -40e-12
    assert cm.worst([-40e-12, 10e-12]) == -40e-12
    assert cm.worst([50e-12, -20e-12]) == 50e-12


def test_lone_fractional_code_fails_with_value_error(tmp_path):
    (tmp_path / "intervals.txt").write_text("100e-9\n")
    path = tmp_path / "codes.txt"
    path.write_text("12.5\n")
    with pytest.raises(ValueError):
        cm.read_codes(str(path))


def test_garbled_code_fails(tmp_path):
    (tmp_path / "intervals.txt").write_text("100e-9\n")
    path = tmp_path / "codes.txt"
    path.write_text("100e-9 12.5\n")
    with pytest.raises(ValueError):
        cm.read_codes(str(path))
    path.write_text("100e-9 4096 7\n")
    with pytest.raises(ValueError):
        cm.read_codes(str(path))


def run_script(folder, conversions="6"):
    return subprocess.run([sys.executable, cm.__file__], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder), "CONVERSIONS": conversions})


def test_missing_conversion_fails(tmp_path):
    (tmp_path / "convert_setup.txt").write_text("0\n")
    (tmp_path / "intervals.txt").write_text(" ".join(["5e-9"] * 6) + "\n")
    (tmp_path / "codes.txt").write_text("5e-9 205\n")
    assert run_script(tmp_path).returncode != 0


def test_missing_file_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0


def test_six_conversions_print_error(tmp_path):
    (tmp_path / "convert_setup.txt").write_text("-24.414e-12\n")
    (tmp_path / "intervals.txt").write_text(" ".join(f"{n * 10e-9}" for n in range(1, 7)) + "\n")
    lines = [f"{round(n * 10e-9 / cm.LSB) - 1}" for n in range(1, 7)]
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode == 0
    figure = [line for line in result.stdout.splitlines() if line.startswith("error_ps")][0]
    assert float(figure.split("=")[1]) < 13
