import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402


def test_clipped_ramp_ends_at_the_knee():
    time = np.linspace(0.0, 1.0, 401)
    vo = 0.5 + np.minimum(time, 0.8)
    span = measure.linear_span(time, vo)
    assert 0.77 <= span <= 0.8


def test_straight_line_keeps_its_whole_span():
    time = np.linspace(0.0, 1.0, 101)
    assert measure.linear_span(time, 1.5 - 1.2 * time) == pytest.approx(1.2)


def test_soft_compression_shortens_the_span():
    time = np.linspace(0.0, 1.0, 401)
    vo = 0.5 + time - 0.3 * time**3
    span = measure.linear_span(time, vo)
    assert 0.2 < span < 0.6


def test_too_few_samples_fail():
    with pytest.raises(measure.MeasureError):
        measure.linear_span([0.0, 1.0], [0.0, 1.0])


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt", 1)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "swing.txt"
    path.write_text("0 0.5\n1e-6 0.6\nbroken line\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 1)
