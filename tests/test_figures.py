import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import figures  # noqa: E402
import measure  # noqa: E402


def test_table_keeps_order_and_values():
    text = figures.table(measure.read_values("rebuild_err_pct = 0.119\nnoise\nwrong_bits = 0\n"))
    assert text.splitlines() == ["| Figure | Value |", "|---|---|", "| rebuild_err_pct | 0.119 |", "| wrong_bits | 0 |"]


def test_log_without_figures_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("frame: missing from the run: sig0_1\n")
    assert figures.main(["figures.py", str(log)]) == 1


def test_missing_log_fails(tmp_path):
    assert figures.main(["figures.py", str(tmp_path / "absent.log")]) == 1


def test_empty_values_fail():
    with pytest.raises(measure.MeasureError):
        figures.table({})
