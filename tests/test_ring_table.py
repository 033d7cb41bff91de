import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ring_table as rt  # noqa: E402

GOOD = {
    "lap_vdd_ns": 1.9,
    "lock_vctrl": 0.80,
    "lock_lap_ns": 3.12,
    "fast30_vctrl": 0.95,
    "kt_ns_per_v": 100.0,
    "supply_sens": 0.1,
    "tap_error_ps": 0.5,
    "sat_margin_p_mv": 50.0,
    "sat_band_p_mv": 20.0,
    "sat_margin_n_mv": 60.0,
    "sat_band_n_mv": 30.0,
    "line_mw": 0.7,
    "bias_mw": 0.1,
}


def write_run(root, corner, vdd, temp, figures, sweep=((1.8, 1.9), (0.8, 3.3)), extra=""):
    folder = os.path.join(root, f"{corner}{temp}", "spec", "ring", f"{corner}_temp_{temp}")
    os.makedirs(folder)
    with open(os.path.join(folder, "run.sp"), "w") as deck:
        deck.write(f"* run at {corner}, {vdd} V, {temp} C\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        for vctrl, lap in sweep:
            log.write(f"sweep: vctrl {vctrl} V lap {lap} ns\n")
        log.write("r1                  =  4.08e-09\n")
        for name, value in figures.items():
            log.write(f"{name} = {value:e}\n")
        log.write(extra)
    return folder


def run(tmp_path, corner="tt", vdd=1.8, temp=-40, **changes):
    figures = dict(GOOD, **changes)
    write_run(str(tmp_path), corner, vdd, temp, figures)
    return rt.read_run(os.path.join(str(tmp_path), f"{corner}{temp}", "spec", "ring", f"{corner}_temp_{temp}"))


def test_good_run_is_read_and_meets_every_target(tmp_path):
    result = run(tmp_path)
    assert result["vdd"] == 1.8 and result["temp"] == -40
    assert result["figures"]["lock_vctrl"] == pytest.approx(0.80)
    assert result["sweep"] == [(1.8, 1.9), (0.8, 3.3)]
    assert rt.judge(result) == []


def test_sensitivity_of_either_sign_is_judged_by_its_size(tmp_path):
    assert any("|S|" in miss for miss in rt.judge(run(tmp_path / "a", supply_sens=-0.4)))
    assert any("|S|" in miss for miss in rt.judge(run(tmp_path / "b", supply_sens=0.4)))
    assert rt.judge(run(tmp_path / "c", supply_sens=-0.19)) == []


def test_lock_window_follows_the_supply(tmp_path):
    # 1.20 V lies inside at tt (1.8 - 0.45 = 1.35) and outside at ss (1.62 - 0.45 = 1.17)
    assert rt.judge(run(tmp_path / "a", lock_vctrl=1.20)) == []
    misses = rt.judge(run(tmp_path / "b", corner="ss", vdd=1.62, temp=125, lock_vctrl=1.20))
    assert any(miss.startswith("lock") for miss in misses)
    assert any(miss.startswith("lock") for miss in rt.judge(run(tmp_path / "c", lock_vctrl=0.39)))


def test_missing_lock_is_a_miss_not_a_pass(tmp_path):
    figures = dict(GOOD)
    del figures["lock_vctrl"]
    write_run(str(tmp_path), "tt", 1.8, 125, figures)
    result = rt.read_run(os.path.join(str(tmp_path), "tt125", "spec", "ring", "tt_temp_125"))
    assert "no lock_vctrl" in rt.judge(result)


def test_triode_starving_device_is_a_miss(tmp_path):
    misses = rt.judge(run(tmp_path, sat_margin_n_mv=-12.0))
    assert any("n starving device in triode" in miss for miss in misses)


def test_unstarved_lap_judged_at_ss_cold_only(tmp_path):
    assert rt.judge(run(tmp_path / "a", lap_vdd_ns=2.5)) == []
    misses = rt.judge(run(tmp_path / "b", corner="ss", vdd=1.62, temp=-40, lap_vdd_ns=2.5, fast30_vctrl=1.0))
    assert any("unstarved" in miss for miss in misses)


def test_power_judged_at_typical_room_temperature(tmp_path):
    assert rt.judge(run(tmp_path / "a", line_mw=0.9)) == []
    assert any("line_mw" in miss for miss in rt.judge(run(tmp_path / "b", temp=27, line_mw=0.9)))


def test_slope_ratio_in_both_orders(tmp_path):
    low = {"figures": {"kt_ns_per_v": 50.0}}
    high = {"figures": {"kt_ns_per_v": 150.0}}
    assert rt.kt_ratio([low, high]) == pytest.approx(3.0)
    assert rt.kt_ratio([high, low]) == pytest.approx(3.0)
    assert rt.kt_ratio([low, {"figures": {}}]) is None


def test_collect_orders_corners_and_temperatures(tmp_path):
    write_run(str(tmp_path), "ss", 1.62, 125, GOOD)
    write_run(str(tmp_path), "tt", 1.8, 125, GOOD)
    write_run(str(tmp_path), "tt", 1.8, -40, GOOD)
    runs = rt.collect(str(tmp_path))
    assert [(run["corner"], run["temp"]) for run in runs] == [("tt", -40), ("tt", 125), ("ss", 125)]
    assert "| tt 1.8 V -40 C |" in rt.table(runs)


def test_garbled_figure_fails(tmp_path):
    write_run(str(tmp_path), "tt", 1.8, -40, {}, extra="lock_vctrl = 0.8.1\nlap_vdd_ns = 1.9\n")
    with pytest.raises(ValueError):
        rt.read_run(os.path.join(str(tmp_path), "tt-40", "spec", "ring", "tt_temp_-40"))


def test_unfinished_run_fails(tmp_path):
    write_run(str(tmp_path), "tt", 1.8, -40, {}, sweep=())
    with pytest.raises(ValueError):
        rt.read_run(os.path.join(str(tmp_path), "tt-40", "spec", "ring", "tt_temp_-40"))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        rt.collect(str(tmp_path))
    with pytest.raises(OSError):
        rt.read_run(str(tmp_path / "nothing"))
