import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from model import pixel  # noqa: E402

PIXEL = "spice/pixel.spice"
LINES = ROOT / "build/lines_frame.inc"
FRAMES = "bench/model/frames.sp"
POINTS = 6
LEAK_CURRENT_A = 5e-9
LATCH_THRESHOLD_V = 0.9
PARALLEL = 3


def extracted(netlist_text):
    """True when the netlist's pixel is flat, as Magic extracts it."""
    match = re.search(r"^\.subckt\s+pixel\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise measure.MeasureError("the netlist holds no pixel")
    return not re.search(r"^xcore\s", match.group(0), re.M | re.I)


def probes(line, flat):
    # decks name inner nets as the schematic does, and vo is a net of the pixel itself in both
    if not flat:
        return line
    return re.sub(r"\.xcore((?:\.\w+)+)", lambda match: ".xcore" + match.group(1).replace(".", "_"), line)


def assemble(body, header, netlist, flat):
    lines = body.splitlines()
    out = [lines[0], f".include {header}", ".param MC_MM_SWITCH=0", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line)
        # the netlist holds the pixel, drawn or not, so the deck's own copy is left out
        if match and match.group(1) == PIXEL:
            continue
        if match and "/" in match.group(1) and not match.group(1).startswith("/"):
            line = f".include {ROOT / match.group(1)}"
        out.append(probes(line, flat))
    return "\n".join(out) + "\n"


def start(name, deck, folder, header, netlist, flat, extra=None):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    # one thread, so that every run repeats exactly, and the kit's compatibility mode; a failed
    # operating point's transient stand-in must outlast the 100 us of the vthr source
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\noptran 1 1 1 1u 2m 0\n")
    if extra is not None:
        (work / "points.inc").write_text(extra)
    text = assemble((ROOT / deck).read_text(), header, netlist, flat)
    (work / "run.sp").write_text(text)
    log = open(work / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    return name, process, log, work


def finish(job):
    name, process, log, work = job
    code = process.wait()
    log.close()
    text = (work / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if code != 0 or errors:
        raise measure.MeasureError(f"{name} run failed: " + "; ".join(errors[:3] or [f"exit {code}"]))
    return measure.read_values(text)


def run_all(runs, folder, header, netlist, flat):
    if len(runs) > PARALLEL:
        raise measure.MeasureError("more runs than ngspice processes allowed at once")
    jobs = [start(name, deck, folder, header, netlist, flat, extra) for name, deck, extra in runs]
    results = {}
    failure = None
    for job in jobs:
        try:
            results[job[0]] = finish(job)
        except measure.MeasureError as error:
            failure = failure or error
    if failure:
        raise failure
    return results


def loop_curve(values):
    count = len([key for key in values if key.startswith("loop_vo_")])
    if count < 3:
        raise measure.MeasureError("the loop run gave fewer than three levels")
    levels = measure.need(values, *(f"loop_vo_{k}" for k in range(count)))
    gains = measure.need(values, *(f"loop_gain_{k}" for k in range(count)))
    return np.array(levels), np.array(gains)


def loop_edges(levels, gains, level, least=100.0):
    """Lowest and highest vo around level, inside which the loop gain stays at or above least."""
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    centre = int(np.argmin(np.abs(levels - level)))
    if gains[centre] < least:
        raise measure.MeasureError(f"loop gain {gains[centre]:.3g} at the release level")
    high = centre
    while high + 1 < levels.size and gains[high + 1] >= least:
        high += 1
    low = centre
    while low > 0 and gains[low - 1] >= least:
        low -= 1
    return levels[low], levels[high]


def recorded_edge(text, line, rising):
    """First edge of a recorded sequencer line, in seconds."""
    match = re.search(rf"^vline_{line}\s+\S+\s+0\s+pwl\((.*?)\)", text, re.M | re.S)
    if not match:
        raise measure.MeasureError(f"the recorded lines hold no {line}")
    words = match.group(1).replace("+", " ").split()
    pairs = [(float(time), 0 if level == "0" else 1) for time, level in zip(words[::2], words[1::2])]
    for (_, before), (time, after) in zip(pairs, pairs[1:]):
        if after != before and after == (1 if rising else 0):
            return time
    raise measure.MeasureError(f"the recorded {line} line has no {'rising' if rising else 'falling'} edge")


def planned_timing():
    try:
        text = LINES.read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {LINES}: {error}") from error
    match = re.search(r"^\.param\s+dvstep=([\d.]+)", (ROOT / FRAMES).read_text(), re.M)
    if not match:
        raise measure.MeasureError(f"{FRAMES} sets no dvstep")
    return pixel.Timing(release=recorded_edge(text, "rst", False), clamp=recorded_edge(text, "cds", False),
                        strobe=recorded_edge(text, "strobe", True), end=recorded_edge(text, "sh", False),
                        step_v=float(match.group(1)))


# comparator and flip-flop leaves in bench/model/trip.sp, drawn pixels in bench/model/decide.sp
DECIDERS = 31
DECIDER_FIRST_V = -0.030
DECIDER_STEP_V = 0.006
PIXEL_DECIDERS = 11
PIXEL_DECIDER_STEP_V = 0.01
DECIDE_ABOVE_VREF_V = 0.05


def decision_offset(values, count=DECIDERS, first=DECIDER_FIRST_V, step=DECIDER_STEP_V):
    """Offset of vo from vref at the strobe above which the latch holds 1: midway between the
    largest offset that left 0 and the smallest that set 1."""
    bits = [1 if level > LATCH_THRESHOLD_V else 0
            for level in measure.need(values, *(f"decided_{k}" for k in range(count)))]
    if bits[0] or not bits[-1]:
        raise measure.MeasureError("the latches do not span the decision: " + "".join(map(str, bits)))
    flip = bits.index(1)
    if not all(bits[flip:]):
        raise measure.MeasureError("the latches decide out of order: " + "".join(map(str, bits)))
    return first + step * (flip - 0.5)


def gain_samples(values, name="gain"):
    count = len([key for key in values if key.startswith(f"{name}_vo_")])
    if count < 4:
        raise measure.MeasureError(f"the gain run gave fewer than four samples of {name}")
    times = measure.need(values, *(f"gain_t_{k}" for k in range(count)))
    samples = measure.need(values, *(f"{name}_vo_{k}" for k in range(count)))
    return np.array(times), np.array(samples)


def block_parameters(blocks):
    gain, loop, trip = blocks["gain"], blocks["loop"], blocks["trip"]
    levels, gains = loop_curve(loop)
    current, dim, release, clamp, at_clamp, dim_clamp, reset_level = measure.need(
        gain, "igain_na", "idim_na", "release", "tclamp", "vo_clamp", "dim_clamp", "reset_level")
    current *= 1e-9
    dim *= 1e-9
    times, samples = gain_samples(gain)
    dim_samples = gain_samples(gain, "dim")[1]
    c_int, coefficient, centre = pixel.capacitance_fit(current, times, samples, levels, gains)
    integrator = pixel.Integrator(c_int, levels, gains, coefficient, centre)
    ratio, held, stepped, step_low, step_high = measure.need(
        trip, "subnet_ratio", "ratio_vo_held", "ratio_vo_stepped", "ratio_step_held", "ratio_step_stepped")
    c_sub = pixel.c_sub_from_ratio(integrator, held, stepped, step_high - step_low)
    v_release, release_lag = pixel.release_settling(integrator, [(current, times[0], samples[0]),
                                                                (dim, times[0], dim_samples[0])], release)
    tail, lag = pixel.clamp_settling(integrator, [(current, times[0], samples[0], at_clamp),
                                                  (dim, times[0], dim_samples[0], dim_clamp)], clamp)
    vref, = measure.need(gain, "vref_bias")
    return {
        "c_int": c_int, "coefficient": coefficient, "centre": centre, "c_sub": c_sub, "ratio": ratio,
        "v_release": v_release, "release_lag": release_lag, "clamp_tail": tail, "clamp_lag": lag,
        "leaf_trip": measure.need(trip, "vref_v")[0] + decision_offset(trip),
        "levels": levels, "loop_gain": gains, "vref": vref, "reset_level": reset_level,
    }


def pixel_trip(block, decide):
    """The drawn pixel's trip in the model's levels: its deciders ran where the model puts vo at
    vdecide, each against a vref line its offset lower, so the latch sets where the model's level
    leads vref by the offset at the flip. The level that the pixel showed is kept to be printed."""
    vo_strobe, vdecide = measure.need(decide, "vo_strobe", "vdecide_v")
    offset = decision_offset(decide, PIXEL_DECIDERS, 0.0, PIXEL_DECIDER_STEP_V)
    return dict(block, v_trip=block["vref"] + offset, strobe_level_gap=vo_strobe - vdecide)


def decide_include(block, timing):
    """A photocurrent that brings vo DECIDE_ABOVE_VREF_V over vref at the strobe, and that level."""
    target = block["vref"] + DECIDE_ABOVE_VREF_V
    current = pixel.Pixel(parameters_from(dict(block, v_trip=target), {}, {}), timing).trip_current()
    return f".param idecide={current:.6e} vdecide={target:.6e}\n"


def parameters_from(block, noise, leak):
    names = ("c_int", "coefficient", "centre", "c_sub", "ratio", "v_release", "release_lag", "clamp_tail",
             "clamp_lag", "v_trip", "levels", "loop_gain")
    return pixel.Parameters(noise=noise, leak=leak, **{name: block[name] for name in names})


def noise_parameters(values):
    names = ("coupling_k", "follower_g", "integrate_mv", "readout_mv", "clamp_ktc_mv", "hold_ktc_mv", "out_noise_mv")
    k, g, integrate, readout, clamp, hold, total = measure.need(values, *names)
    return {"coupling_k": k, "follower_g": g, "integrate": 1e-3 * integrate, "readout": 1e-3 * readout,
            "clamp": 1e-3 * clamp, "hold": 1e-3 * hold}, 1e-3 * total


def leak_parameters(values, c_int):
    (dark, bright, gate_dark, gate_bright, gate_dark_end, gate_bright_end,
     vo_dark, vo_dark_end, seconds) = measure.need(
        values, "sample_dark", "sample_bright", "gate_dark_start", "gate_bright_start", "gate_dark_end",
        "gate_bright_end", "vo_dark_start", "vo_dark_end", "hold_seconds")
    if bright - dark < 0.1:
        raise measure.MeasureError("the bright held sample is not above the dark one")
    gain = (gate_bright - gate_dark) / (bright - dark)
    if gain <= 0:
        raise measure.MeasureError("the held samples do not reach the follower gate")
    held = seconds
    leak = {"dark_level": dark, "bright_level": bright,
            "dark_rate": (gate_dark_end - gate_dark) / gain / held,
            "bright_rate": (gate_bright_end - gate_bright) / gain / held}
    # the integration node's leakage, as the photocurrent that would move vo alike
    vi_leak = c_int * (vo_dark_end - vo_dark) / held
    return leak, vi_leak


def frame_results(values, ratio, count=POINTS):
    """The frame's edges, its photocurrents, and each point's rebuilt signal at vo with its bit."""
    release, clamp, strobe, end, step_start, step_end = measure.need(
        values, "trel", "tclamp", "tstrobe", "tsample", "step_start", "step_end")
    timing = pixel.Timing(release=release, clamp=clamp, strobe=strobe, end=end, step_v=step_end - step_start)
    currents = []
    points = []
    for k in range(1, count + 1):
        current, at_clamp, at_end, level = measure.need(values, f"i_{k}", f"vocds_{k}", f"voend_{k}", f"bit_{k}")
        bit = 1 if level > LATCH_THRESHOLD_V else 0
        currents.append(1e-9 * current)
        points.append((at_end - at_clamp + bit * ratio * timing.step_v, bit))
    return timing, np.array(currents), points


def points_include(currents):
    return "".join(f".param point{k}={current:.6e}\n" for k, current in enumerate(currents, 1))


def build(blocks, later):
    """The model from the block runs, and the frames' photocurrents and the transistors' points."""
    block = pixel_trip(block_parameters(blocks), later["decide"])
    noise, bench_noise = noise_parameters(later["noise"])
    leak, vi_leak = leak_parameters(later["leak"], block["c_int"])
    timing, currents, transistors = frame_results(later["frames"], block["ratio"])
    model = pixel.Pixel(parameters_from(block, noise, leak), timing)
    return model, currents, transistors, {"block": block, "bench_noise": bench_noise, "vi_leak": vi_leak}


def figures(blocks, later):
    """The model's figures and parameters from the block runs and the whole-pixel frames."""
    model, currents, transistors, extra = build(blocks, later)
    block, bench_noise, vi_leak = extra["block"], extra["bench_noise"], extra["vi_leak"]
    noise, leak, timing = model.parameters.noise, model.parameters.leak, model.timing
    v_min, v_top = loop_edges(block["levels"], block["loop_gain"], block["v_release"])
    predicted = model.frame(currents)
    pairs = list(zip(predicted["rebuilt"], predicted["bit"].astype(int)))

    result = {
        "match_pct": pixel.match_pct(pairs, transistors),
        "dr_db": model.dynamic_range_db(),
        "c_int_ff": 1e15 * block["c_int"],
        "c_int_coefficient_pct_per_v": 100.0 * block["coefficient"],
        "c_int_level_v": block["centre"],
        "c_sub_ff": 1e15 * block["c_sub"],
        "subnet_ratio": block["ratio"],
        "v_reset": block["reset_level"],
        "v_release": block["v_release"],
        "release_lag_ns": 1e9 * block["release_lag"],
        "clamp_tail_mv": 1e3 * block["clamp_tail"],
        "clamp_lag_ns": 1e9 * block["clamp_lag"],
        "v_min": v_min,
        "v_top": v_top,
        "gain_error_pct": 100.0 * float(model.integrator.gain_error(block["v_release"])),
        "vref_v": block["vref"],
        "trip_v": block["v_trip"],
        "decision_offset_mv": 1e3 * (block["v_trip"] - block["vref"]),
        "strobe_level_gap_mv": 1e3 * block["strobe_level_gap"],
        "leaf_trip_v": block["leaf_trip"],
        "leaf_decision_offset_mv": 1e3 * (block["leaf_trip"] - block["vref"]),
        "dv_step_v": timing.step_v,
        "t_int_us": 1e6 * (timing.end - timing.release),
        "noise_vo_mv": 1e3 * model.noise_vo(),
        "noise_col_mv": 1e3 * pixel.output_noise(noise),
        "noise_bench_mv": 1e3 * bench_noise,
        "leak_dark_mv_per_s": 1e3 * leak["dark_rate"],
        "leak_bright_mv_per_s": 1e3 * leak["bright_rate"],
        "leak_dark_level_v": leak["dark_level"],
        "leak_bright_level_v": leak["bright_level"],
        "leak_vi_fa": 1e15 * vi_leak,
        "trip_na": 1e9 * model.trip_current(),
        "full_well_na": 1e9 * model.full_well(bit=0.0),
        "extended_na": 1e9 * model.full_well(),
        "extension": model.extension(),
    }
    for k, (current, value, bit, (measured, measured_bit)) in enumerate(
            zip(currents, predicted["rebuilt"], predicted["bit"], transistors), 1):
        result[f"point{k}_na"] = 1e9 * current
        result[f"point{k}_model_v"] = float(value)
        result[f"point{k}_pixel_v"] = measured
        result[f"point{k}_bits"] = 10 * int(bit) + measured_bit
    return result


def run(folder, header, netlist):
    flat = extracted(Path(netlist).read_text(errors="replace"))
    timing = planned_timing()

    # block runs
    edges = (f".param t_release={timing.release:.6e} t_strobe={timing.strobe:.6e}"
             f" clamp_delay={timing.clamp - timing.release:.6e}\n")
    blocks = run_all([("gain", "bench/model/gain.sp", edges), ("loop", "bench/model/loop.sp", None),
                      ("trip", "bench/model/trip.sp", edges)], folder, header, netlist, flat)
    block = block_parameters(blocks)
    v_top = loop_edges(block["levels"], block["loop_gain"], block["v_release"])[1]
    integrator = pixel.Integrator(block["c_int"], block["levels"], block["loop_gain"], block["coefficient"],
                                  block["centre"])
    # the bright leak sample stops 50 mV under V_top
    tbright = 1.01e-6 + integrator.charge_between(block["v_release"], v_top - 0.05) / LEAK_CURRENT_A

    # the drawn pixel's decision, noise and leakage
    later = run_all([("decide", "bench/model/decide.sp", decide_include(block, timing)),
                     ("noise", "bench/noise.sp", None),
                     ("leak", "bench/model/leak.sp", f".param tbright={tbright:.6e}\n")],
                    folder, header, netlist, flat)

    # whole-pixel frames at photocurrents placed by the model
    currents = pixel.Pixel(parameters_from(pixel_trip(block, later["decide"]), {}, {}), timing).points()
    later.update(run_all([("frames", FRAMES, points_include(currents))], folder, header, netlist, flat))
    result = figures(blocks, later)
    ran = np.array([result[f"point{k}_na"] for k in range(1, POINTS + 1)])
    if not np.allclose(ran, 1e9 * currents, rtol=1e-4):
        raise measure.MeasureError("the frames ran other photocurrents than the model placed")
    return result


def main():
    try:
        folder = Path(measure.environment("SIGNOFF_DIR"))
        header = measure.environment("SIGNOFF_HEADER")
        netlist = measure.environment("SIGNOFF_NETLIST")
        figures = run(folder, header, netlist)
        values = np.array(list(figures.values()), dtype=float)
        if not np.all(np.isfinite(values)):
            bad = [name for name, value in figures.items() if not np.isfinite(value)]
            raise measure.MeasureError("not a number: " + ", ".join(bad))
    except (measure.MeasureError, pixel.ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
