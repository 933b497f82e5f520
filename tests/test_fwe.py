import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402

FULL_NA = 2.625
GAIN = 0.4
V_RST = 0.5
V_TOP = 1.55
STEP = 0.7
# not 1, so that a rebuild that leaves the ratio out is caught
RATIO = 0.9
PLAIN = [0.3, 0.6, 0.85, 0.92, 0.96, 1.0, 1.04, 1.08, 1.15]
SUBTRACTED = [0.2, 0.45, 0.62, 0.65, 0.67, 0.69, 0.71, 0.73, 0.75, 0.78, 0.9, 1.1, 1.3, 1.45, 1.5,
              1.55, 1.6, 1.65, 1.7, 1.75, 1.8, 1.9, 2.0, 2.5, 3.5, 5.0]


def sweep(trip_fraction=0.69, fold_at=None):
    values = {"subnet_ratio": RATIO, "step_start": 0.02, "step_end": 0.02 + STEP}
    for index, fraction in enumerate(PLAIN, 1):
        name = f"b{index:02d}"
        values[f"i_{name}"] = fraction * FULL_NA
        values[f"vo_{name}"] = min(V_RST + GAIN * fraction * FULL_NA, V_TOP)
    for index, fraction in enumerate(SUBTRACTED, 1):
        name = f"a{index:02d}"
        values[f"i_{name}"] = fraction * FULL_NA
        bit = 1 if fraction >= trip_fraction else 0
        vo = V_RST + GAIN * fraction * FULL_NA - bit * RATIO * STEP
        if fold_at is not None and fraction >= fold_at:
            vo = V_RST
        values[f"vo_{name}"] = min(vo, V_TOP)
        values[f"bit_{name}"] = 1.8 if bit else 0.0
    return values


def test_ideal_sweep_extends_by_the_step():
    figures = measure.fwe_figures(sweep())
    # (S + D)/S = (1.05 + 0.63)/1.05 = 1.6 on this grid
    assert figures["end_plain_na"] == pytest.approx(1.0 * FULL_NA)
    assert figures["end_subtracted_na"] == pytest.approx(1.6 * FULL_NA)
    assert figures["extension"] == pytest.approx(1.6)
    assert figures["monotonic"] == 1
    assert figures["trip_na"] == pytest.approx(0.69 * FULL_NA)
    assert figures["line_gain_v_per_na"] == pytest.approx(GAIN)
    assert figures["largest_na"] == pytest.approx(5.0 * FULL_NA)
    assert figures["dv_step_v"] == pytest.approx(STEP)
    # the point below the trip sits at 0.67 full wells, 2.9 % under it
    assert figures["trip_spacing_pct"] == pytest.approx(100 * (0.69 - 0.67) / 0.69)


def test_late_trip_leaves_a_dead_band_that_ends_the_range():
    # the comparator trips at 1.5 full wells, so the points from 1.1 to 1.45 clip with b = 0
    # and the range ends at 0.9, although the points above the trip rebuild well again
    figures = measure.fwe_figures(sweep(trip_fraction=1.5))
    assert figures["extension"] == pytest.approx(0.9)
    assert figures["end_subtracted_na"] < figures["end_plain_na"]


def test_fold_back_breaks_monotonic():
    figures = measure.fwe_figures(sweep(fold_at=3.5))
    assert figures["monotonic"] == 0


def test_missing_current_fails():
    values = sweep()
    del values["i_a05"]
    with pytest.raises(measure.MeasureError):
        measure.fwe_figures(values)


def test_sweep_that_never_leaves_the_line_fails():
    # without subtraction the sweep must pass the full well, or its end is only the grid's
    values = sweep()
    for name in [key[3:] for key in values if key.startswith("vo_b")]:
        values[f"vo_{name}"] = V_RST + GAIN * values[f"i_{name}"]
    with pytest.raises(measure.MeasureError):
        measure.fwe_figures(values)


def test_order_of_the_points_does_not_matter():
    values = sweep()
    names = sorted(key[2:] for key in values if key.startswith("i_a"))
    # the printed order runs from the brightest point down; the range must still start from the darkest
    shuffled = dict(values)
    for old, new in zip(names, reversed(names)):
        for prefix in ("i_", "vo_", "bit_"):
            shuffled[f"{prefix}{new}"] = values[f"{prefix}{old}"]
    assert measure.fwe_figures(shuffled)["extension"] == pytest.approx(1.6)


def test_missing_bit_fails():
    values = sweep()
    del values["bit_a20"]
    with pytest.raises(measure.MeasureError):
        measure.fwe_figures(values)


def test_value_that_is_not_a_number_fails():
    values = sweep()
    values["i_b03"] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.fwe_figures(values)


@pytest.mark.parametrize("drop_mv, monotonic", [(1.0, 0), (0.2, 1)])
def test_fold_tolerance_is_half_a_millivolt(drop_mv, monotonic):
    # the two brightest points sit at V_TOP; lowering the brighter one is a fall
    values = sweep()
    brightest = max((key for key in values if key.startswith("vo_a")), key=lambda key: values["i_" + key[3:]])
    values[brightest] = V_TOP - drop_mv * 1e-3
    assert measure.fwe_figures(values)["monotonic"] == monotonic
