import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402

GAIN = 0.49
STEP = 0.7
FULL = 1.04
BEFORE_CLAMP = 0.025
# not 1, so that a rebuild that leaves the ratio out is caught
RATIO = 0.9


def sample(ratio_true=RATIO, extra_v=0.0, bit5=1):
    vo = {2: 0.52, 3: 1.0, 4: 1.24, 5: 1.24 - ratio_true * STEP + extra_v}
    values = {"step0_5": 0.02, "step1_5": 0.02 + STEP}
    for k in (2, 3, 4, 5):
        rise = (vo[k] + (ratio_true * STEP - extra_v if k == 5 else 0.0)) - 0.5
        clamp = 0.5 + BEFORE_CLAMP * rise
        values[f"voend_{k}"] = vo[k]
        values[f"vocds_{k}"] = clamp
        reference = 0.37 + 0.01 * k
        values[f"sig_{k}"] = reference + GAIN * (vo[k] - clamp)
        values[f"ref_{k}"] = reference
        values[f"bit_{k}"] = 0.1 if (k == 5 and bit5) else 1.7
    return values


def test_matched_sample_has_no_step():
    assert measure.step_figures(sample(), RATIO, FULL)["step_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("extra", [0.0208, -0.0208])
def test_common_wiring_step_shows_with_its_sign(extra):
    # 21 mV at vo over 1.04 V is 2 %, whatever the nominal run would have said
    figures = measure.step_figures(sample(extra_v=extra), RATIO, FULL)
    assert figures["step_pct"] == pytest.approx(100 * extra / FULL, rel=1e-6)
    assert figures["step_mv"] == pytest.approx(1e3 * extra, rel=1e-6)


def test_ratio_mismatch_shows():
    figures = measure.step_figures(sample(ratio_true=RATIO * 1.003), RATIO, FULL)
    assert figures["step_pct"] == pytest.approx(-100 * 0.003 * RATIO * STEP / FULL, rel=1e-6)


def test_bit_that_did_not_take_fails():
    with pytest.raises(measure.MeasureError):
        measure.step_figures(sample(bit5=0), RATIO, FULL)


def test_missing_frame_fails():
    values = sample()
    del values["sig_3"]
    with pytest.raises(measure.MeasureError):
        measure.step_figures(values, RATIO, FULL)


def test_environment_reads_a_set_name(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    assert measure.environment("SIGNOFF_DIR") == "/tmp/run"


def test_environment_fails_on_a_missing_or_empty_name(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(measure.MeasureError):
        measure.environment("SIGNOFF_DIR")
    monkeypatch.setenv("SIGNOFF_DIR", "")
    with pytest.raises(measure.MeasureError):
        measure.environment("SIGNOFF_DIR")
