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


def test_quadratic_bow_ends_where_the_fit_misses_by_one_percent():
    # y = x + 0.1 x^2 on [0, X]: the fitted line misses by 0.1 X^2 / 6, which is 1 % of the span at X = 0.638
    time = np.linspace(0.0, 3.0, 3001)
    span = measure.linear_span(time, time + 0.1 * time**2)
    assert span == pytest.approx(0.638 + 0.1 * 0.638**2, rel=0.02)


def test_straight_part_after_a_kink_does_not_count():
    # a 5 mV flat at 0.3 breaks the line; the longer windows past it would fit within 1 % again
    time = np.linspace(0.0, 1.0, 1001)
    vo = np.where(time < 0.3, time, np.where(time < 0.305, 0.3, time - 0.005))
    assert measure.linear_span(time, vo) == pytest.approx(0.3, abs=0.002)


def test_small_start_glitch_is_not_judged_against_a_tiny_span():
    time = np.linspace(0.0, 1.0, 1001)
    vo = time.copy()
    vo[:5] += 0.5e-3
    assert measure.linear_span(time, vo) == pytest.approx(1.0, abs=0.002)


def test_falling_ramp_counts_like_a_rising_one():
    time = np.linspace(0.0, 1.0, 401)
    rising = measure.linear_span(time, 0.5 + np.minimum(time, 0.8))
    falling = measure.linear_span(time, 1.5 - np.minimum(time, 0.8))
    assert falling == pytest.approx(rising)
