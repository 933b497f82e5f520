import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import seqflow_figures  # noqa: E402

TIMING = """report_checks output
worst setup slow 1.2500
worst hold slow 0.3100
worst setup fast 6.0000
worst hold fast 0.0800
"""


def route(count, listed=None):
    metrics = json.dumps({"detailedroute__route__drc_errors": count})
    report = "".join(f"violation type: Short\n  srcs: net{index}\n" for index in range(count if listed is None else listed))
    return metrics, report


def test_worst_of_each_check():
    assert seqflow_figures.slacks(TIMING) == {"setup": 1.25, "hold": 0.08}


def test_worst_in_either_order():
    swapped = TIMING.replace("setup slow 1.2500", "setup slow 6.5000").replace("setup fast 6.0000", "setup fast -0.4000")
    swapped = swapped.replace("hold slow 0.3100", "hold slow 0.0200")
    assert seqflow_figures.slacks(swapped) == {"setup": -0.4, "hold": 0.02}


def test_missing_corner_fails():
    with pytest.raises(seqflow_figures.FlowError):
        seqflow_figures.slacks(TIMING.replace("worst hold fast 0.0800\n", ""))


def test_garbled_slack_fails():
    with pytest.raises(seqflow_figures.FlowError):
        seqflow_figures.slacks(TIMING.replace("0.0800", "INF"))


def test_repeated_slack_fails():
    with pytest.raises(seqflow_figures.FlowError):
        seqflow_figures.slacks(TIMING + "worst setup slow 2.0000\n")


def test_violations_counted():
    assert seqflow_figures.violations(*route(0)) == 0
    assert seqflow_figures.violations(*route(3)) == 3


def test_violations_disagreeing_with_report_fail():
    with pytest.raises(seqflow_figures.FlowError):
        seqflow_figures.violations(*route(2, listed=0))


def test_missing_or_garbled_metric_fails():
    for metrics in ("{}", "not json", json.dumps({"detailedroute__route__drc_errors": "none"}),
                    json.dumps({"detailedroute__route__drc_errors": 1.5})):
        with pytest.raises(seqflow_figures.FlowError):
            seqflow_figures.violations(metrics, "")


def test_main_prints_figures(tmp_path, capsys):
    metrics, report = route(0)
    files = {"timing.log": TIMING, "route.json": metrics, "drc.rpt": report}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    assert seqflow_figures.main(["seqflow_figures.py", *(str(tmp_path / name) for name in files)]) == 0
    assert capsys.readouterr().out.splitlines() == ["setup_slack_ns = 1.2500", "hold_slack_ns = 0.0800",
                                                    "route_violations = 0"]


def test_main_fails_on_a_missing_report(tmp_path, capsys):
    (tmp_path / "timing.log").write_text(TIMING)
    (tmp_path / "route.json").write_text(route(0)[0])
    names = [str(tmp_path / name) for name in ("timing.log", "route.json", "drc.rpt")]
    assert seqflow_figures.main(["seqflow_figures.py", *names]) == 1
    assert "slack_ns =" not in capsys.readouterr().out
