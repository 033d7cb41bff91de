import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import supply_metrics as sm  # noqa: E402


def rows(reference, plus, minus):
    intervals = [143e-9] * len(reference)
    return [(i, c) for block in (reference, plus, minus) for i, c in zip(intervals, block)]


def test_known_shift_and_sign():
    values = sm.shifts(rows([1000, 3000, 5000], [1002, 3000, 5000], [999, 3000, 5000]))
    assert values[0] == pytest.approx(2 * 24.414e-12, rel=1e-3)
    assert values[3] == pytest.approx(-24.414e-12, rel=1e-3)


def test_worst_in_both_orders(tmp_path):
    for plus, minus in (([1003], [999]), ([1001], [996])):
        folder = tmp_path / f"{plus[0]}"
        folder.mkdir()
        lines = [f"{i} {c}" for i, c in rows([1000], plus, minus)]
        (folder / "codes.txt").write_text("\n".join(lines) + "\n")
        (folder / "intervals.txt").write_text("143e-9 143e-9 143e-9\n")
        result = subprocess.run([sys.executable, sm.__file__], capture_output=True, text=True,
                                env={**os.environ, "SIGNOFF_DIR": str(folder)})
        figure = float([l for l in result.stdout.splitlines() if l.startswith("shift_ps")][0].split("=")[1])
        worst = max(abs(plus[0] - 1000), abs(minus[0] - 1000))
        assert figure == pytest.approx(worst * 24.414, rel=1e-3)


def test_mismatched_intervals_fail():
    bad = rows([1, 2, 3], [1, 2, 3], [1, 2, 3])
    bad[4] = (50e-9, 2)
    bad[3] = (40e-9, 2)
    with pytest.raises(ValueError):
        sm.shifts(bad)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, sm.__file__], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
