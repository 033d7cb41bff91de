import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loopcore_table as lt  # noqa: E402

GAIN_LINE = ("gain tt temp=-40.0: t_b=none, t_a=5.2e-09..2.1e-08, vctrl_lock=0.88794, kt_ns_per_v=91.735, "
             "icp_up_ua=113.06, icp_dn_ua=113.05, mismatch_pct=-0.0079, buffer_offset_mv=-0.84936, "
             "pump_power_uw=385.67, cfilter_pf=20.12, gain=0.51548\n")


def write_gain(folder, text=GAIN_LINE):
    for corner, temp in lt.PAIRS:
        with open(lt.gain_path(folder, corner, temp), "w") as handle:
            handle.write(text)


def test_figures_read_with_their_signs_and_ranges_ignored():
    found = lt.figures(GAIN_LINE)
    assert found["mismatch_pct"] == pytest.approx(-0.0079)
    assert found["gain"] == pytest.approx(0.51548)
    assert found["t_a"] is None and found["t_b"] is None


def test_gain_table_has_every_pair(tmp_path):
    write_gain(str(tmp_path))
    text = lt.gain_table(str(tmp_path))
    assert text.count("| 0.5155 |") == 6
    assert "| ss | -40 |" in text and "| ff | 125 |" in text


def test_missing_figure_or_run_fails(tmp_path):
    write_gain(str(tmp_path), GAIN_LINE.replace("gain=0.51548", "gain=none"))
    with pytest.raises(ValueError):
        lt.gain_table(str(tmp_path))
    write_gain(str(tmp_path))
    os.remove(lt.gain_path(str(tmp_path), "ss", 125))
    with pytest.raises(OSError):
        lt.gain_table(str(tmp_path))


def test_figure_printed_twice_with_two_values_fails():
    with pytest.raises(ValueError):
        lt.figures("gain=0.5, gain=0.6")


def test_window_settings_move_vctrl_by_the_speed(tmp_path):
    write_gain(str(tmp_path))
    settings = lt.window_settings(str(tmp_path), "tt", -40, -1.0)
    assert "--at vlock=0.88794" in settings
    assert "--at kt=91.7350" in settings
    assert "--at slow_ns=-1" in settings
    write_gain(str(tmp_path), GAIN_LINE.replace("kt_ns_per_v=91.735", "kt_ns_per_v=-91.735"))
    with pytest.raises(ValueError):
        lt.window_settings(str(tmp_path), "tt", -40, 1.0)


def test_window_table_needs_every_speed(tmp_path):
    line = "window tt: window_edges=7, window_injected=7, window_late=0, window_missed=0, arm_margin_ns=2.1\n"
    for corner, temp in lt.PAIRS:
        for speed, _ in lt.SPEEDS:
            with open(lt.window_path(str(tmp_path), corner, temp, speed), "w") as handle:
                handle.write(line)
    text = lt.window_table(str(tmp_path))
    assert text.count("| 2.1 |") == 18
    os.remove(lt.window_path(str(tmp_path), "ff", -40, "fast"))
    with pytest.raises(OSError):
        lt.window_table(str(tmp_path))
