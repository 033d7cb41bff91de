import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import taps_metrics as tm  # noqa: E402


def ideal_edges(start, skew=None):
    skew = skew or {}
    edges = {k: [] for k in range(16)}
    for slot in range(256):
        tap = slot % 16
        edges[tap].append(start + slot * tm.TAP + skew.get(slot, 0.0))
    return edges


def test_ideal_taps_have_no_error():
    errors = tm.tap_errors(ideal_edges(100e-9), 100e-9)
    assert len(errors) == 256
    assert max(abs(e) for e in errors) < 1e-15


def test_known_skew_is_found_with_its_sign():
    errors = tm.tap_errors(ideal_edges(100e-9, {37: 30e-12}), 100e-9)
    assert max(errors) == pytest.approx(30e-12)
    errors = tm.tap_errors(ideal_edges(100e-9, {37: -30e-12}), 100e-9)
    assert min(errors) == pytest.approx(-30e-12)


def test_worst_of_two_unequal_skews_in_both_orders():
    for first, second in ((20e-12, -35e-12), (-35e-12, 20e-12)):
        errors = tm.tap_errors(ideal_edges(100e-9, {5: first, 200: second}), 100e-9)
        assert max(abs(e) for e in errors) == pytest.approx(35e-12)


def test_swapped_taps_show_a_tap_of_error():
    edges = ideal_edges(100e-9)
    edges[3], edges[4] = edges[4], edges[3]
    errors = tm.tap_errors(edges, 100e-9)
    assert max(errors) == pytest.approx(tm.TAP)
    assert min(errors) == pytest.approx(-tm.TAP)


def test_line_late_by_a_whole_tap_is_measured():
    edges = ideal_edges(100e-9, {slot: 200e-12 * slot / 255 for slot in range(256)})
    errors = tm.tap_errors(edges, 100e-9)
    assert max(errors) == pytest.approx(200e-12)


def test_missing_edges_fail():
    edges = ideal_edges(100e-9)
    edges[7] = edges[7][:-3]
    with pytest.raises(ValueError):
        tm.tap_errors(edges, 100e-9)
