import math
import os
import re

import numpy as np

FULL_SCALE_V = 0.75
BIT_THRESHOLD_V = 0.85
LINEARITY = 0.01

_VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class MeasureError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("missing from the run: " + ", ".join(missing))
    found = [values[name] for name in names]
    if any(not math.isfinite(value) for value in found):
        raise MeasureError("not a number in the run: " + ", ".join(names))
    return found


def read_columns(path, columns):
    """Rows of a wrdata file as arrays, one per column pair (x, y)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 3 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path} holds {data.shape}, expected {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a number")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def cds_signal(values, name):
    """What vo gained after the clamp opened, not since reset release: the signal the CDS sees."""
    end, clamp = need(values, f"voend{name}", f"vocds{name}")
    return end - clamp


def bit(colbit_v):
    # colbit is pulled low by a pixel whose bit is set
    return 1 if colbit_v < BIT_THRESHOLD_V else 0


def frame_figures(values):
    """Rebuild error of the bright frame against the line through the dark and dim frames."""
    ratio, = need(values, "subnet_ratio")
    currents = dict(zip(("near", "dark", "dim", "bright"),
                        need(values, "inear_na", "idark_na", "idim_na", "ibright_na")))
    frames = range(1, 6)
    ds = {}
    bits = {}
    for row in (0, 1, "f"):
        for k in frames:
            signal, reference, colbit = need(values, f"sig{row}_{k}", f"ref{row}_{k}", f"bit{row}_{k}")
            ds[row, k] = signal - reference
            bits[row, k] = bit(colbit)
    signal = {k: cds_signal(values, f"0_{k}") for k in frames}
    step = {k: need(values, f"step1_{k}")[0] - need(values, f"step0_{k}")[0] for k in frames}

    if not 0.5 < ratio < 2.0:
        raise MeasureError(f"subtraction ratio {ratio} is not a capacitor ratio")
    swing_dim = signal[4] - signal[3]
    if swing_dim <= 0:
        raise MeasureError("the dim frame did not integrate above the dark frame")
    gain = (ds[0, 4] - ds[0, 3]) / swing_dim
    if gain <= 0:
        raise MeasureError("the readout inverts or has no gain")
    full = gain * FULL_SCALE_V

    slope = (ds[0, 4] - ds[0, 3]) / (currents["dim"] - currents["dark"])
    expected = ds[0, 3] + slope * (currents["bright"] - currents["dark"])
    term = gain * ratio * step[5]
    rebuilt = ds[0, 5] + bits[0, 5] * term
    error = 100.0 * abs(rebuilt - expected) / full

    wanted = {("f", 2): 0, ("f", 3): 1, (0, 3): 0, (0, 4): 0, (0, 5): 1, (1, 4): 0, (1, 5): 0}
    wrong = [key for key, want in wanted.items() if bits[key] != want]
    if wrong:
        error = 100.0

    term_pair = ds["f", 2] - ds["f", 3]
    figures = {
        "rebuild_err_pct": error,
        "wrong_bits": len(wrong),
        "readout_gain": gain,
        "term_mv": 1e3 * gain * ratio * step[3],
        "term_pair_mv": 1e3 * term_pair,
        "term_gap_pct": 100.0 * (term_pair - gain * ratio * step[3]) / full,
        "row1_diff_pct": 100.0 * abs(ds[1, 4] - ds[0, 4]) / full,
        "dv_step_v": step[5],
    }
    for k in frames:
        figures[f"b_frame{k}"] = bits[0, k]
    return figures


def linear_span(x, y, tolerance=LINEARITY, least_span=0.1):
    """Span from the first sample up to the first window whose best-fit line misses by more than
    tolerance of the window's span. Windows under least_span are not judged."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 3:
        raise MeasureError("too few samples for a line")
    best = 0.0
    for end in range(2, x.size):
        xs = x[: end + 1]
        ys = y[: end + 1]
        span = abs(ys[-1] - ys[0])
        if span < least_span:
            continue
        slope, offset = np.polyfit(xs, ys, 1)
        worst = np.max(np.abs(ys - (slope * xs + offset)))
        if worst > tolerance * span:
            break
        best = span
    return best


RIPPLE_HZ = 10e3
RIPPLE_PP_V = 0.05


def ripple_pp(times, samples, frequency=RIPPLE_HZ):
    """Peak-to-peak of the sinusoid at the ripple frequency fitted, with a constant, to samples."""
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if times.size != samples.size or times.size < 4:
        raise MeasureError("too few frames for a sinusoid and a constant")
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])
    if np.linalg.matrix_rank(basis) < 3:
        raise MeasureError("the frames do not spread over the ripple phase")
    (offset, cosine, sine), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return 2.0 * math.hypot(cosine, sine)


def psrr_figures(values, frames=range(2, 10)):
    times = []
    samples = []
    for k in frames:
        start, signal, reference, colbit = need(values, f"trel_{k}", f"sig_{k}", f"ref_{k}", f"bit_{k}")
        if bit(colbit):
            raise MeasureError(f"frame {k} subtracted; the ripple frames must not")
        times.append(start)
        samples.append(signal - reference)
    pp = ripple_pp(times, samples)
    if pp <= 0:
        raise MeasureError("no ripple at all on the read value")
    return {
        "psrr_db": 20 * math.log10(RIPPLE_PP_V / pp),
        "ripple_pp_mv": 1e3 * pp,
        "read_value_v": float(np.mean(samples)),
    }


LATCH_THRESHOLD_V = 0.9
FOLD_TOLERANCE_V = 0.5e-3


def range_end(points, error_pct, limit_pct=100 * LINEARITY):
    """Largest current of an ascending sweep before the first point whose error exceeds the limit."""
    end = 0.0
    for current, error in sorted(zip(points, error_pct)):
        if error > limit_pct:
            break
        end = current
    return end


def fwe_figures(values):
    """Full-well extension from a sweep with (a*) and without (b*) subtraction.

    Each point prints its photocurrent (i_NAME, nA), vo at the end of integration and, with
    subtraction, its bit."""
    ratio, start, end = need(values, "subnet_ratio", "step_start", "step_end")
    if not 0.5 < ratio < 2.0:
        raise MeasureError(f"subtraction ratio {ratio} is not a capacitor ratio")
    step = end - start
    names = sorted(key[3:] for key in values if re.fullmatch(r"vo_[ab]\d+", key))
    plain = [name for name in names if name.startswith("b")]
    subtracted = [name for name in names if name.startswith("a")]
    if len(plain) < 3 or len(subtracted) < 3:
        raise MeasureError("too few sweep points")

    current = {name: need(values, f"i_{name}")[0] for name in names}
    vo = {name: values[f"vo_{name}"] for name in names}
    bits = {name: 1 if need(values, f"bit_{name}")[0] > LATCH_THRESHOLD_V else 0 for name in subtracted}

    # the single-exposure line runs through the two lowest points, far inside the range
    low = sorted(plain, key=lambda name: current[name])[:2]
    slope = (vo[low[1]] - vo[low[0]]) / (current[low[1]] - current[low[0]])
    offset = vo[low[0]] - slope * current[low[0]]
    if slope <= 0:
        raise MeasureError("the integrator does not rise with the photocurrent")

    def error_pct(name, rebuilt):
        return 100.0 * abs(rebuilt - (offset + slope * current[name])) / FULL_SCALE_V

    rebuilt = {name: vo[name] + bits[name] * ratio * step for name in subtracted}
    end_plain = range_end([current[name] for name in plain], [error_pct(name, vo[name]) for name in plain])
    end_subtracted = range_end([current[name] for name in subtracted],
                               [error_pct(name, rebuilt[name]) for name in subtracted])
    if end_plain <= 0:
        raise MeasureError("no point without subtraction lies on the single-exposure line")
    if end_plain >= max(current[name] for name in plain):
        raise MeasureError("the sweep without subtraction ends inside the linear range")

    ordered = sorted(subtracted, key=lambda name: current[name])
    # flat in saturation is monotonic; a fall beyond noise is fold-back
    monotonic = all(rebuilt[high] >= rebuilt[low] - FOLD_TOLERANCE_V for low, high in zip(ordered, ordered[1:]))
    tripped = [name for name in ordered if bits[name]]
    figures = {
        "extension": end_subtracted / end_plain,
        "end_plain_na": end_plain,
        "end_subtracted_na": end_subtracted,
        "largest_na": max(current.values()),
        "monotonic": 1 if monotonic else 0,
        "line_gain_v_per_na": slope,
        "dv_step_v": step,
    }
    if tripped:
        trip = tripped[0]
        below = [current[name] for name in ordered if current[name] < current[trip]]
        figures["trip_na"] = current[trip]
        if below:
            figures["trip_spacing_pct"] = 100.0 * (current[trip] - below[-1]) / current[trip]
    return figures


def step_figures(values, ratio, full_scale_v):
    """Step of the rebuilt transfer at the threshold from one sample's forced pair (frames 4 and 5),
    with the term from the nominal ratio and the applied step, and the gain from frames 2 and 3."""
    if not 0.5 < ratio < 2.0:
        raise MeasureError(f"subtraction ratio {ratio} is not a capacitor ratio")
    ds = {}
    for k, want in ((2, 0), (3, 0), (4, 0), (5, 1)):
        signal, reference, colbit = need(values, f"sig_{k}", f"ref_{k}", f"bit_{k}")
        if bit(colbit) != want:
            raise MeasureError(f"frame {k} read b = {1 - want}; the forced bit did not take")
        ds[k] = signal - reference
    dark, dim = (cds_signal(values, f"_{k}") for k in (2, 3))
    if dim <= dark:
        raise MeasureError("the dim frame did not integrate above the dark frame")
    gain = (ds[3] - ds[2]) / (dim - dark)
    if gain <= 0:
        raise MeasureError("the readout inverts or has no gain")
    start, end = need(values, "step0_5", "step1_5")
    term = gain * ratio * (end - start)
    step = ds[5] + term - ds[4]
    return {
        "step_pct": 100.0 * step / (gain * full_scale_v),
        "step_mv": 1e3 * step / gain,
        "readout_gain": gain,
        "near_vo_v": need(values, "voend_4")[0],
    }
