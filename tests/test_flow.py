import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def corner(name):
    return flow.parse_corner((CASES / f"timing_{name}.rpt").read_text())


def test_corner_report_known_answer():
    slow = corner("slow")
    assert slow["corner"] == "slow"
    assert slow["setup_slack_ns"] == pytest.approx(0.12345)
    assert slow["hold_slack_ns"] == pytest.approx(0.0678)
    assert slow["crossing_slack_ns"] == pytest.approx(0.6123)
    assert slow["cells"] == 30512
    assert slow["die_area_um2"] == pytest.approx(11025.0)
    assert slow["core_area_um2"] == pytest.approx(10609.0)
    assert slow["power_mw"] == pytest.approx(1.84)


def test_negative_slack_keeps_its_sign():
    negative = corner("negative")
    assert negative["setup_slack_ns"] == pytest.approx(-0.0234)
    assert negative["hold_slack_ns"] == pytest.approx(-0.0051)
    assert negative["crossing_slack_ns"] == pytest.approx(-0.0015)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_unequal_corners_in_either_order(order):
    result = flow.worst([corner(name) for name in order])
    assert result["setup_slack_ns"] == pytest.approx(0.12345)
    assert result["hold_slack_ns"] == pytest.approx(0.0123)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_follows_the_corner_that_is_worse(order):
    slow, fast = corner("slow"), corner("fast")
    slow["hold_slack_ns"], fast["hold_slack_ns"] = fast["hold_slack_ns"], slow["hold_slack_ns"]
    slow["setup_slack_ns"], fast["setup_slack_ns"] = fast["setup_slack_ns"], slow["setup_slack_ns"]
    entries = {"slow": slow, "fast": fast}
    result = flow.worst([entries[name] for name in order])
    assert result["setup_slack_ns"] == pytest.approx(0.12345)
    assert result["hold_slack_ns"] == pytest.approx(0.0123)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_crossing_of_unequal_corners_in_either_order(order):
    assert flow.worst([corner(name) for name in order])["crossing_slack_ns"] == pytest.approx(0.6123)


def test_report_without_crossing_slack_fails():
    text = (CASES / "timing_slow.rpt").read_text().replace("worst crossing slack max 612.30\n", "")
    with pytest.raises(flow.ReportError):
        flow.parse_corner(text)


def test_one_corner_alone_fails():
    with pytest.raises(flow.ReportError):
        flow.worst([corner("slow")])


def test_nanosecond_report_is_not_scaled():
    text = (CASES / "timing_slow.rpt").read_text().replace(" time 1ps", " time 1ns")
    assert flow.parse_corner(text)["setup_slack_ns"] == pytest.approx(123.45)


@pytest.mark.parametrize("name", ["garbled", "truncated"])
def test_garbled_or_truncated_report_fails(name):
    with pytest.raises(flow.ReportError):
        corner(name)


def test_report_without_time_unit_fails():
    text = (CASES / "timing_slow.rpt").read_text().replace(" time 1ps\n", "")
    with pytest.raises(flow.ReportError):
        flow.parse_corner(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read(tmp_path / "timing_slow.rpt")


def test_route_violations_known_answer():
    assert flow.parse_route((CASES / "route.json").read_text()) == 3


def test_garbled_route_metrics_fail():
    with pytest.raises(flow.ReportError):
        flow.parse_route((CASES / "route_garbled.json").read_text())


def test_route_metrics_without_count_fail():
    with pytest.raises(flow.ReportError):
        flow.parse_route('{"detailedroute__route__wirelength": 61234}')


def test_bench_without_flow_fails(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "error" in result.stdout + result.stderr
