import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402

FRAME = 62.5e-6


def run(amplitude, phase_deg, period=FRAME):
    values = {}
    for k in range(2, 10):
        start = 0.6e-6 + (k - 1) * period
        ds = 0.3 + amplitude * math.cos(2 * math.pi * 1e4 * start - math.radians(phase_deg))
        # the reference carries ripple of its own, which the double sampling removes
        reference = 0.5 + 2e-3 * math.sin(2 * math.pi * 1e4 * start)
        values.update({f"trel_{k}": start, f"sig_{k}": reference + ds, f"ref_{k}": reference, f"bit_{k}": 1.7})
    return values


@pytest.mark.parametrize("phase", [0.0, 128.0, 300.0])
def test_fit_finds_the_whole_ripple(phase):
    # 0.89 mVpp of ripple is 35 dB whatever its phase
    figures = measure.psrr_figures(run(0.445e-3, phase))
    assert figures["ripple_pp_mv"] == pytest.approx(0.89, rel=1e-6)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(50 / 0.89), abs=1e-6)


def test_smaller_ripple_reads_better():
    assert measure.psrr_figures(run(1e-4, 40.0))["psrr_db"] > measure.psrr_figures(run(2e-4, 40.0))["psrr_db"]


def test_frames_at_one_phase_fail():
    # a 100 us frame period sees a single ripple phase
    with pytest.raises(measure.MeasureError):
        measure.psrr_figures(run(1e-3, 0.0, period=100e-6))


def test_subtracted_frame_fails():
    values = run(1e-4, 0.0)
    values["bit_5"] = 0.1
    with pytest.raises(measure.MeasureError):
        measure.psrr_figures(values)


def test_missing_frame_fails():
    values = run(1e-4, 0.0)
    del values["sig_9"]
    with pytest.raises(measure.MeasureError):
        measure.psrr_figures(values)


def test_rank_check_sees_even_spacing():
    times = 0.6e-6 + np.arange(8) * FRAME
    assert measure.ripple_pp(times, np.cos(2 * np.pi * 1e4 * times)) == pytest.approx(2.0)
