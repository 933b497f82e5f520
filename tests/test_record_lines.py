import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import record_lines  # noqa: E402


def events(extra=""):
    text = "".join(f"{name} 1.000 0\n" for name in record_lines.LINES)
    return text + "rst 2101.000 1\nrst 2601.000 0\n" + extra


def test_edges_become_ramps_at_their_times():
    edges = record_lines.read_events(events())
    corners = record_lines.pwl_points(edges["rst"])
    assert corners == [(0.0, 0), (2101.0, 0), (2103.0, 1), (2601.0, 1), (2603.0, 0)]


def test_source_uses_the_supply_for_a_high_level():
    edges = record_lines.read_events(events())
    text = record_lines.spice_source("rst", record_lines.pwl_points(edges["rst"]))
    assert text.startswith("vline_rst rst_a 0 pwl(")
    assert "2.101e-06 0 2.103e-06 {vdd}" in text


def test_repeated_level_adds_no_edge():
    edges = record_lines.read_events(events("cds 3000.000 0\n"))
    assert record_lines.pwl_points(edges["cds"]) == [(0.0, 0)]


def test_missing_line_fails():
    text = events().replace("sel1 1.000 0\n", "")
    with pytest.raises(record_lines.RecordError):
        record_lines.read_events(text)


def test_garbled_line_fails():
    with pytest.raises(record_lines.RecordError):
        record_lines.read_events(events("rst soon 1\n"))


def test_time_going_back_fails():
    with pytest.raises(record_lines.RecordError):
        record_lines.read_events(events("rst 100.000 1\n"))
