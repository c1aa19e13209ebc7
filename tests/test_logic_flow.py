import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402

CASE = ROOT / "tests" / "cases" / "logic_flow"
STAGES = "logs/sky130hd/papwake_cal/base"


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def edit(work, name, **changes):
    path = work / STAGES / name
    metrics = json.loads(path.read_text())
    for key, value in changes.items():
        if value is None:
            del metrics[key]
        else:
            metrics[key] = value
    path.write_text(json.dumps(metrics))


# KNOWN ANSWER
def test_case_figures(work):
    # 3 DRC + 2 antenna nets + 1 slew + 0 cap + 5 fanout; the iteration,
    # pin and timing counts must stay out of the sum.
    values = figures.figures(work)
    assert values["violations"] == 11
    assert values["setup_slack_ns"] == pytest.approx(9.2724, abs=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(-0.0531, abs=1e-9)


def test_setup_and_hold_not_swapped(work):
    edit(work, "6_report.json", finish__timing__setup__ws=-1.25, finish__timing__hold__ws=0.5)
    values = figures.figures(work)
    assert values["setup_slack_ns"] == pytest.approx(-1.25)
    assert values["hold_slack_ns"] == pytest.approx(0.5)


def test_printed_lines(work):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(work)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "violations = 11",
        "setup_slack_ns = 9.2724",
        "hold_slack_ns = -0.0531",
    ]


# MISSING OR GARBLED INPUT
def test_missing_report_fails(work):
    (work / STAGES / "6_report.json").unlink()
    with pytest.raises(figures.FigureError):
        figures.figures(work)


def test_garbled_report_fails(work):
    (work / STAGES / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(figures.FigureError):
        figures.figures(work)


def test_missing_key_fails(work):
    edit(work, "6_report.json", finish__timing__hold__ws=None)
    with pytest.raises(figures.FigureError):
        figures.figures(work)


@pytest.mark.parametrize("value", ["N/A", None, float("nan"), True])
def test_slack_not_a_number_fails(work, value):
    path = work / STAGES / "6_report.json"
    metrics = json.loads(path.read_text())
    metrics["finish__timing__setup__ws"] = value
    path.write_text(json.dumps(metrics))
    with pytest.raises(figures.FigureError):
        figures.figures(work)


def test_fractional_count_fails(work):
    edit(work, "5_2_route.json", detailedroute__route__drc_errors=1.5)
    with pytest.raises(figures.FigureError):
        figures.figures(work)


def test_other_time_unit_fails(work):
    edit(work, "2_1_floorplan.json", run__flow__platform__time_units="1ps")
    with pytest.raises(figures.FigureError):
        figures.figures(work)


def test_command_fails_on_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "violations" not in result.stdout
