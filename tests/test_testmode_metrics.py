import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import testmode_metrics as tm  # noqa: E402


def test_pad_error_window_and_magnitude():
    time = [n * 1e-7 for n in range(40)]
    control = [1.0] * 40
    pad = [0.0 if t < 2e-6 else 1.003 for t in time]
    assert tm.pad_error(time, pad, control, 2.5e-6, 3.0e-6) == pytest.approx(0.003)
    pad = [0.0 if t < 2e-6 else 0.996 for t in time]
    assert tm.pad_error(time, pad, control, 2.5e-6, 3.0e-6) == pytest.approx(0.004)


def test_pad_error_worst_in_both_orders():
    time = [0, 1, 2]
    assert tm.pad_error(time, [1.002, 0.995, 1.0], [1.0] * 3, 0, 2) == pytest.approx(0.005)
    assert tm.pad_error(time, [0.995, 1.002, 1.0], [1.0] * 3, 0, 2) == pytest.approx(0.005)


def test_empty_window_fails():
    with pytest.raises(ValueError):
        tm.pad_error([0, 1e-6], [0, 0], [0, 0], 2e-6, 3e-6)


def test_falling_edge_found():
    assert tm.falling_crossings([0, 1, 2], [1.8, 1.8, 0.0], 0.9) == [pytest.approx(1.5)]
