import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossed_config  # noqa: E402


def test_corners_cross_process_supply_temperature_and_passives():
    config = tomllib.loads(crossed_config.crossed(ROOT / "signoff" / "zamtofstamp.toml"))
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert corners["ss_cold_high"]["vdd"] == 1.98 and corners["ss_cold_high"]["temp"] == -40
    assert corners["ff_hot_low"]["vdd"] == 1.62 and corners["ff_hot_low"]["temp"] == 125
    assert (corners["ss_rc_low"]["process"], corners["ss_rc_low"]["res"]) == ("ss", "low")
    assert (corners["ff_rc_high"]["process"], corners["ff_rc_high"]["cap"]) == ("ff", "high")
    assert "include" not in config and "spec" not in config


def test_every_deck_bench_is_carried():
    source = tomllib.loads((ROOT / "signoff" / "zamtofstamp.toml").read_text())
    config = tomllib.loads(crossed_config.crossed(ROOT / "signoff" / "zamtofstamp.toml"))
    assert {bench["name"] for bench in config["bench"]} == {bench["name"] for bench in source["bench"] if "deck" in bench}


def test_missing_configuration_fails():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "crossed_config.py"), "nofile.toml"], capture_output=True)
    assert result.returncode != 0
