import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402

V_RST = 0.5
GAIN = 0.6
# not 1, so that a rebuild that leaves the ratio out is caught
RATIO = 0.9
STEP = 0.7
VOLT_PER_NA = 0.4
# share of the frame's integration that happens before the clamp opens
BEFORE_CLAMP = 0.025
CURRENTS = {"near": 1.8, "dark": 0.05, "dim": 1.2, "bright": 3.38}


def ideal_run(bright_extra_v=0.0, bright_bit=1):
    values = {"subnet_ratio": RATIO}
    for name, current in CURRENTS.items():
        values[f"i{name}_na"] = current
    plan = {1: ("near", 0), 2: ("near", 0), 3: ("dark", 0), 4: ("dim", 0), 5: ("bright", bright_bit)}
    for k, (name, b) in plan.items():
        vo = V_RST + VOLT_PER_NA * CURRENTS[name] - b * RATIO * STEP
        clamp = V_RST + BEFORE_CLAMP * VOLT_PER_NA * CURRENTS[name]
        ds = GAIN * (vo - clamp) + (bright_extra_v if k == 5 else 0.0)
        values[f"voend0_{k}"] = vo
        values[f"vocds0_{k}"] = clamp
        values[f"step0_{k}"] = 0.02
        values[f"step1_{k}"] = 0.02 + STEP
        # row 0 runs the schedule above, row 1 is dim throughout, the forced pixel stays near the threshold
        forced_bit = 0 if k <= 2 else 1
        forced_ds = GAIN * ((1 - BEFORE_CLAMP) * VOLT_PER_NA * CURRENTS["near"] - forced_bit * RATIO * STEP)
        for row in (0, 1, "f"):
            row_ds = {0: ds, 1: GAIN * (1 - BEFORE_CLAMP) * VOLT_PER_NA * CURRENTS["dim"], "f": forced_ds}[row]
            row_bit = {0: b, 1: b if k < 3 else 0, "f": forced_bit}[row]
            # each frame reads another reference, as the follower's offset drifts
            reference = 0.4 + 0.01 * k
            values[f"sig{row}_{k}"] = reference + row_ds
            values[f"ref{row}_{k}"] = reference
            values[f"bit{row}_{k}"] = 0.1 if row_bit else 1.7
    return values


def test_ideal_pixel_rebuilds_exactly():
    figures = measure.frame_figures(ideal_run())
    assert figures["rebuild_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["readout_gain"] == pytest.approx(GAIN)
    assert figures["term_pair_mv"] == pytest.approx(1e3 * GAIN * RATIO * STEP)
    assert figures["term_mv"] == pytest.approx(1e3 * GAIN * RATIO * STEP)
    assert figures["dv_step_v"] == pytest.approx(STEP)
    assert figures["term_gap_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["row1_diff_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("step_pct", [2.0, -2.0])
def test_error_in_percent_of_full_scale(step_pct):
    extra = step_pct / 100.0 * measure.FULL_SCALE_V * GAIN
    figures = measure.frame_figures(ideal_run(bright_extra_v=extra))
    assert figures["rebuild_err_pct"] == pytest.approx(2.0, rel=1e-6)


def test_missing_subtraction_is_a_large_error():
    # a term of the wrong sign rebuilds twice the step away
    values = ideal_run()
    values["sig0_5"] -= 2 * GAIN * RATIO * STEP
    figures = measure.frame_figures(values)
    assert figures["rebuild_err_pct"] > 100.0


def test_wrong_bit_counts_full():
    figures = measure.frame_figures(ideal_run(bright_bit=0))
    assert figures["rebuild_err_pct"] == 100.0
    assert figures["wrong_bits"] == 1


def test_bit_of_the_row_read_after_the_bright_row_counts_full():
    # a bit line that has not recovered from the subtracted row reads b = 1 for the dim row
    values = ideal_run()
    values["bit1_5"] = 0.33
    figures = measure.frame_figures(values)
    assert figures["rebuild_err_pct"] == 100.0
    assert figures["wrong_bits"] == 1


def test_erased_later_row_shows():
    values = ideal_run()
    values["sig1_4"] = values["ref1_4"]
    figures = measure.frame_figures(values)
    assert figures["row1_diff_pct"] == pytest.approx(100.0 * (1 - BEFORE_CLAMP) * VOLT_PER_NA * 1.2 / 0.75)


def test_gain_ignores_what_vo_gained_before_the_clamp():
    # taking the gain from vo since release would read it 2.5 % low here
    values = ideal_run()
    assert measure.frame_figures(values)["readout_gain"] == pytest.approx(GAIN, rel=1e-9)
    del values["vocds0_4"]
    with pytest.raises(measure.MeasureError):
        measure.frame_figures(values)


def test_missing_value_fails():
    values = ideal_run()
    del values["ref0_3"]
    with pytest.raises(measure.MeasureError):
        measure.frame_figures(values)


def test_garbled_log_fails():
    text = "sig0_1 = 1.2.3\nsubnet_ratio = nan\n"
    values = measure.read_values(text)
    with pytest.raises(measure.MeasureError):
        measure.frame_figures(values)


def test_reads_ngspice_meas_lines():
    text = "trel_1              =  2.104400e-06\nvomin0_1 = 4.5e-01 at= 3.2e-06\nnoise line\n"
    values = measure.read_values(text)
    assert values == {"trel_1": 2.1044e-06, "vomin0_1": 0.45}
