import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def make_wake(*args):
    return subprocess.run(["make", "-s", "check-wake-args", *args], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("args", [["CORNER=tt"], ["CORNER=ss", "TEMP=-40"], ["CORNER=ff", "TEMP=125"]])
def test_known_corner_and_temperature_pass(args):
    assert make_wake(*args).returncode == 0


def test_unknown_corner_stops_with_its_name():
    result = make_wake("CORNER=nokit")
    assert result.returncode != 0
    assert "unknown corner 'nokit'" in result.stderr


@pytest.mark.parametrize("temp", ["-41", "126", "cold", "1e3"])
def test_temperature_out_of_range_stops(temp):
    result = make_wake("CORNER=ss", f"TEMP={temp}")
    assert result.returncode != 0
    assert f"temperature '{temp}'" in result.stderr
