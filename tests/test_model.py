import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import model_bench  # noqa: E402
from model import pixel  # noqa: E402

CASES = ROOT / "tests" / "cases"
C_INT = 50e-15
LEVELS = np.linspace(0.0, 1.8, 19)
STIFF = np.full(LEVELS.size, 1e9)


def case(name):
    return measure.read_values((CASES / f"model_{name}.log").read_text())


def timing(**change):
    values = dict(release=6e-6, clamp=6.5e-6, strobe=16e-6, end=26e-6, step_v=0.7)
    values.update(change)
    return pixel.Timing(**values)


def parameters(**change):
    values = dict(c_int=C_INT, coefficient=0.0, centre=0.9, c_sub=C_INT, ratio=1.0, v_release=0.5,
                  release_lag=0.0, clamp_tail=0.0, clamp_lag=0.0, v_trip=0.9, levels=LEVELS, loop_gain=STIFF,
                  noise={"coupling_k": 0.5, "follower_g": 0.8, "integrate": 4e-4, "readout": 2e-4,
                         "clamp": 3e-4, "hold": 2e-4},
                  leak={"dark_level": 0.5, "bright_level": 1.5, "dark_rate": 0.001, "bright_rate": -0.005})
    values.update(change)
    return pixel.Parameters(**values)


# integrator

def test_charge_moves_vo_by_q_over_c():
    integrator = pixel.Integrator(C_INT, LEVELS, STIFF)
    assert integrator.to_level(integrator.to_charge(0.5) + 25e-15) == pytest.approx(1.0, abs=1e-6)


def test_loop_gain_of_100_takes_one_percent():
    integrator = pixel.Integrator(C_INT, LEVELS, np.full(LEVELS.size, 100.0))
    assert integrator.charge_between(0.5, 1.0) == pytest.approx(1.01 * C_INT * 0.5, rel=1e-6)


def test_voltage_coefficient_with_its_sign():
    for coefficient in (0.1, -0.1):
        integrator = pixel.Integrator(C_INT, LEVELS, STIFF, coefficient, 0.5)
        # the integral of 1 + a*(v - 0.5) from 0.5 to 1.5 is 1 + a/2
        assert integrator.charge_between(0.5, 1.5) == pytest.approx(C_INT * (1 + coefficient / 2), rel=1e-5)


def test_integrator_saturates_where_the_loop_gain_is_gone():
    # the loop gain falls from 1e4 at 1.5 V to 1e-3 at 1.6 V
    gains = np.where(LEVELS > 1.55, 1e-3, 1e4)
    integrator = pixel.Integrator(C_INT, LEVELS, gains)
    assert integrator.to_level(integrator.to_charge(0.5) + 200e-15) < 1.6
    assert integrator.to_level(integrator.to_charge(0.5) + 50e-15) == pytest.approx(1.5, rel=1e-3)


@pytest.mark.parametrize("levels, gains", [
    (LEVELS[:2], STIFF[:2]),
    (LEVELS, -STIFF),
    (LEVELS, np.where(LEVELS > 1, np.nan, 1e4)),
])
def test_bad_loop_curve_fails(levels, gains):
    with pytest.raises(pixel.ModelError):
        pixel.Integrator(C_INT, levels, gains)


# block parameters

def ramp(capacitance, coefficient, centre, current=4e-9, start=0.6, count=20, step=0.5e-6):
    """Samples of vo from a current into a capacitance with a voltage coefficient."""
    integrator = pixel.Integrator(capacitance, LEVELS, STIFF, coefficient, centre)
    times = 4e-6 + step * np.arange(count)
    charge = integrator.to_charge(start) + current * (times - times[0])
    return times, integrator.to_level(charge)


@pytest.mark.parametrize("coefficient", [-0.01, 0.02])
def test_capacitance_fit_gives_c_int_and_its_coefficient(coefficient):
    times, samples = ramp(53e-15, coefficient, 1.0)
    value, fitted, centre = pixel.capacitance_fit(4e-9, times, samples, LEVELS, STIFF)
    assert value == pytest.approx(53e-15 * (1 + coefficient * (centre - 1.0)), rel=1e-4)
    assert fitted == pytest.approx(coefficient / (1 + coefficient * (centre - 1.0)), rel=2e-2)


def test_capacitance_fit_leaves_out_steps_past_the_range():
    times, samples = ramp(53e-15, 0.0, 1.0)
    gains = np.where(LEVELS > 1.2, 50.0, 1e6)
    value, _, centre = pixel.capacitance_fit(4e-9, times, samples, LEVELS, gains)
    assert centre < 1.2
    assert value == pytest.approx(53e-15, rel=1e-3)


def test_capacitance_fit_needs_an_upward_ramp():
    times, samples = ramp(53e-15, 0.0, 1.0)
    with pytest.raises(pixel.ModelError):
        pixel.capacitance_fit(4e-9, times, samples[::-1], LEVELS, STIFF)
    with pytest.raises(pixel.ModelError):
        pixel.capacitance_fit(0.0, times, samples, LEVELS, STIFF)


def test_c_sub_is_charge_per_volt_of_step():
    integrator = pixel.Integrator(C_INT, LEVELS, STIFF)
    assert pixel.c_sub_from_ratio(integrator, 1.3, 0.6, 0.7) == pytest.approx(C_INT, rel=1e-6)
    with pytest.raises(pixel.ModelError):
        pixel.c_sub_from_ratio(integrator, 0.6, 1.3, 0.7)


def test_release_level_takes_the_charge_back_off():
    integrator = pixel.Integrator(C_INT, LEVELS, STIFF)
    # 2 nA for 2.5 us is 5 fC, 0.1 V on 50 fF
    assert pixel.release_level(integrator, 2e-9, 2.5e-6, 0.62) == pytest.approx(0.52, abs=1e-6)


def test_clamp_settling_separates_offset_and_lag():
    integrator = pixel.Integrator(C_INT, LEVELS, STIFF)
    offset, lag, clamp = -1e-3, 20e-9, 2.5e-6
    runs = []
    for current in (4e-9, 0.4e-9):
        slope = current / C_INT
        settled = 0.6 - slope * 1.5e-6
        runs.append((current, 4e-6, 0.6, settled + offset - lag * slope))
    assert pixel.clamp_settling(integrator, runs, clamp) == pytest.approx((offset, lag), rel=1e-4)
    # either order of the runs
    assert pixel.clamp_settling(integrator, runs[::-1], clamp) == pytest.approx((offset, lag), rel=1e-4)
    with pytest.raises(pixel.ModelError):
        pixel.clamp_settling(integrator, runs[:1], clamp)


# transfer

def test_dim_frame_rebuilds_to_the_ideal_line():
    model = pixel.Pixel(parameters(), timing())
    frame = model.frame(np.array([1e-9]))
    assert frame["bit"][0] == 0
    assert frame["rebuilt"][0] == pytest.approx(1e-9 * 19.5e-6 / C_INT, rel=1e-6)


def test_bright_frame_subtracts_and_rebuilds():
    # 3 nA crosses 0.9 V at 12.67 us, before the strobe
    model = pixel.Pixel(parameters(), timing())
    frame = model.frame(np.array([3e-9]))
    assert frame["bit"][0] == 1
    assert frame["end"][0] == pytest.approx(0.5 + 3e-9 * 20e-6 / C_INT - 0.7, rel=1e-6)
    assert frame["rebuilt"][0] == pytest.approx(3e-9 * 19.5e-6 / C_INT, rel=1e-6)


def test_a_ratio_apart_from_the_capacitors_shows_in_the_rebuild():
    model = pixel.Pixel(parameters(ratio=1.02), timing())
    assert model.rebuilt(np.array([3e-9]))[0] == pytest.approx(3e-9 * 19.5e-6 / C_INT + 0.02 * 0.7, rel=1e-6)


def test_trip_current():
    model = pixel.Pixel(parameters(), timing())
    # 0.4 V on 50 fF in 10 us
    assert model.trip_current() == pytest.approx(2e-9, rel=1e-6)


def test_release_settling_separates_level_and_lag():
    integrator = pixel.Integrator(C_INT, LEVELS, STIFF)
    level, lag, release = 0.52, 200e-9, 2e-6
    runs = []
    for current in (0.4e-9, 4e-9):
        slope = current / C_INT
        runs.append((current, 4e-6, level - lag * slope + slope * 2e-6))
    assert pixel.release_settling(integrator, runs, release) == pytest.approx((level, lag), rel=1e-4)
    assert pixel.release_settling(integrator, runs[::-1], release) == pytest.approx((level, lag), rel=1e-4)


def test_the_loop_lag_lowers_vo_and_raises_the_trip_current():
    plain = pixel.Pixel(parameters(), timing())
    lagging = pixel.Pixel(parameters(release_lag=250e-9), timing())
    # 2 nA is 40 mV/us on 50 fF, so vo runs 10 mV low
    assert plain.level_at(2e-9, 10e-6) - lagging.level_at(2e-9, 10e-6) == pytest.approx(0.01, rel=1e-6)
    # 0.4 V must be met with 10 mV more, 0.41 V in 10 us less 250 ns of slope
    assert lagging.trip_current() == pytest.approx(0.4 * C_INT / (10e-6 - 250e-9), rel=1e-6)
    # the rebuilt signal is a difference, so the lag leaves it alone
    assert lagging.rebuilt(np.array([1e-9]))[0] == pytest.approx(plain.rebuilt(np.array([1e-9]))[0], rel=1e-9)


def test_clamp_tail_and_lag_move_the_rebuild_with_their_signs():
    plain = pixel.Pixel(parameters(), timing()).rebuilt(np.array([1e-9]))[0]
    lagging = pixel.Pixel(parameters(clamp_tail=-1e-3, clamp_lag=50e-9), timing()).rebuilt(np.array([1e-9]))[0]
    # the clamp catches vo 1 mV plus 50 ns of a 20 mV/us ramp low, so the signal reads 2 mV more
    assert lagging - plain == pytest.approx(2e-3, rel=1e-3)


def test_extension_follows_the_subtracted_charge():
    gains = np.where(LEVELS > 1.55, 1e-3, 1e5)
    model = pixel.Pixel(parameters(loop_gain=gains), timing())
    single = model.full_well(bit=0.0)
    extended = model.full_well()
    assert single == pytest.approx(C_INT * 1.05 / 20e-6, rel=0.03)
    assert extended == pytest.approx(C_INT * (1.05 + 0.7) / 20e-6, rel=0.03)
    assert model.extension() == pytest.approx(1.75 / 1.05, rel=0.03)


def test_points_span_dim_the_trip_and_the_extended_full_well():
    gains = np.where(LEVELS > 1.55, 1e-3, 1e5)
    model = pixel.Pixel(parameters(loop_gain=gains), timing())
    points = model.points()
    bits = model.frame(points)["bit"]
    assert list(bits) == [0, 0, 0, 1, 1, 1]
    assert points[0] < 0.05 * model.trip_current()
    assert points[-1] == pytest.approx(model.full_well())


def test_timing_out_of_order_fails():
    with pytest.raises(pixel.ModelError):
        timing(strobe=30e-6)
    with pytest.raises(pixel.ModelError):
        timing(step_v=-0.7)


# noise and leakage

def test_output_noise_adds_its_terms():
    noise = parameters().noise
    gain = 0.5 * 0.8
    expected = math.sqrt(2 * (2e-4 ** 2 + (0.8 * 3e-4) ** 2) + gain ** 2 * (2e-4 ** 2 + 2 * 4e-4 ** 2))
    assert pixel.output_noise(noise) == pytest.approx(expected, rel=1e-9)
    model = pixel.Pixel(parameters(), timing())
    assert model.noise_vo() == pytest.approx(expected / gain, rel=1e-9)


def test_dynamic_range_from_the_extended_full_well_and_the_floor():
    gains = np.where(LEVELS > 1.55, 1e-3, 1e5)
    model = pixel.Pixel(parameters(loop_gain=gains), timing())
    slope, offset = model.line()
    expected = 20 * math.log10((offset + slope * model.full_well()) / model.noise_vo())
    assert model.dynamic_range_db() == pytest.approx(expected, rel=1e-9)
    # twice the noise takes 6 dB
    noisy = dict(parameters().noise, integrate=8e-4, readout=4e-4, clamp=6e-4, hold=4e-4)
    louder = pixel.Pixel(parameters(loop_gain=gains, noise=noisy), timing())
    assert model.dynamic_range_db() - louder.dynamic_range_db() == pytest.approx(20 * math.log10(2), rel=1e-6)


def test_leakage_is_a_line_through_dark_and_bright():
    model = pixel.Pixel(parameters(), timing())
    assert model.held(1.0, 0.1) == pytest.approx(1.0 + 0.1 * -0.002, rel=1e-9)
    with pytest.raises(pixel.ModelError):
        pixel.leak_rate(dict(parameters().leak, bright_level=0.4), 1.0)


# match

@pytest.mark.parametrize("first, second", [(0.30, 0.302), (0.302, 0.30)])
def test_match_takes_the_larger_gap_in_either_order(first, second):
    model = [(0.100, 0), (first, 0)]
    pixel_values = [(0.101, 0), (second, 0)]
    # 2 mV of 0.75 V
    assert pixel.match_pct(model, pixel_values) == pytest.approx(100 * 0.002 / 0.75, rel=1e-6)
    assert pixel.match_pct(pixel_values, model) == pytest.approx(100 * 0.002 / 0.75, rel=1e-6)


def test_a_bit_decided_otherwise_counts_fully():
    assert pixel.match_pct([(0.5, 1)], [(0.5, 0)]) == 100.0


@pytest.mark.parametrize("model, pixel_values", [([], []), ([(0.1, 0)], []), ([(math.nan, 0)], [(0.1, 0)])])
def test_match_without_its_points_fails(model, pixel_values):
    with pytest.raises(pixel.ModelError):
        pixel.match_pct(model, pixel_values)


# command bench

PIXEL_FLAT = ".subckt pixel pd vo\nX0 pd xcore_b vss vss nfet\n.ends\n"
PIXEL_HIERARCHY = ".subckt pixel pd\nxcore pd vo pixel_core\n.ends\n"


def test_extracted_pixel_is_told_from_the_schematic():
    assert model_bench.extracted(PIXEL_FLAT)
    assert not model_bench.extracted(PIXEL_HIERARCHY)
    with pytest.raises(measure.MeasureError):
        model_bench.extracted(".subckt ota a b\n.ends\n")


def test_probes_follow_the_netlist():
    line = ".save v(xp1.xpixel.vo) v(xb.xcore.xreadout.sf_gate)"
    assert model_bench.probes(line, True) == ".save v(xp1.xpixel.vo) v(xb.xcore_xreadout_sf_gate)"
    assert model_bench.probes(line, False) == line
    assert model_bench.probes("meas tran b find v(xd{$k}.xpixel.xcore.b)", True) == "meas tran b find v(xd{$k}.xpixel.xcore_b)"


def test_assemble_puts_the_header_first_and_leaves_the_pixel_to_the_netlist():
    deck = "* title\n.include spice/pixel.spice\n.include bench/common/column.inc\n.include points.inc\n.end\n"
    lines = model_bench.assemble(deck, "/h.spice", "/n.spice", True).splitlines()
    assert lines[:4] == ["* title", ".include /h.spice", ".param MC_MM_SWITCH=0", ".include /n.spice"]
    assert not any("spice/pixel.spice" in line for line in lines)
    assert f".include {ROOT / 'bench/common/column.inc'}" in lines
    assert ".include points.inc" in lines


def test_decks_of_the_bench_exist():
    for deck in ("bench/model/gain.sp", "bench/model/loop.sp", "bench/model/trip.sp", "bench/model/frames.sp",
                 "bench/model/leak.sp", "bench/noise.sp"):
        assert (ROOT / deck).read_text().startswith("* ")


def decisions(bits):
    return {f"decided_{k}": 1.8 * bit for k, bit in enumerate(bits)}


def test_decision_offset_lies_between_the_last_zero_and_the_first_one():
    bits = [0] * 11 + [1] * 20
    assert model_bench.decision_offset(decisions(bits)) == pytest.approx(-0.030 + 0.006 * 10.5)
    bits = [0] * 3 + [1] * 28
    assert model_bench.decision_offset(decisions(bits)) == pytest.approx(-0.030 + 0.006 * 2.5)


@pytest.mark.parametrize("bits", [[0] * 31, [1] * 31, [0] * 10 + [1, 0] + [1] * 19])
def test_decisions_that_do_not_flip_once_fail(bits):
    with pytest.raises(measure.MeasureError):
        model_bench.decision_offset(decisions(bits))


def test_loop_edges_walk_out_from_the_release_level():
    levels = np.linspace(0.0, 1.8, 19)
    gains = np.where((levels > 0.25) & (levels < 1.55), 1e3, 10.0)
    assert model_bench.loop_edges(levels, gains, 0.5) == pytest.approx((0.3, 1.5))
    # either order of the levels
    assert model_bench.loop_edges(levels[::-1], gains[::-1], 0.5) == pytest.approx((0.3, 1.5))
    with pytest.raises(measure.MeasureError):
        model_bench.loop_edges(levels, gains, 1.7)


LINES = """* generated
vline_rst rst_a 0 pwl(
+ 0 {vdd} 6.101e-06 {vdd} 6.103e-06 0 2.6301e-05 0 2.6303e-05 {vdd} )
vline_strobe strobe_a 0 pwl(
+ 0 0 1.6101e-05 0 1.6103e-05 {vdd} 1.6301e-05 {vdd} 1.6303e-05 0 )
"""


def test_recorded_edges():
    assert model_bench.recorded_edge(LINES, "rst", False) == pytest.approx(6.103e-6)
    assert model_bench.recorded_edge(LINES, "strobe", True) == pytest.approx(1.6103e-5)
    assert model_bench.recorded_edge(LINES, "rst", True) == pytest.approx(2.6303e-5)
    with pytest.raises(measure.MeasureError):
        model_bench.recorded_edge(LINES, "sh", False)


def recorded_blocks():
    return {name: case(name) for name in ("gain", "loop", "trip")}


def recorded_later():
    return {name: case(name) for name in ("decide", "frames", "noise", "leak")}


# the run at tt that the case files come from printed these
MATCH = 0.314475
DR = 63.7767
C_INT_FF = 52.9532
TRIP = 0.940521
EXTENSION = 1.60177


def test_recorded_runs_give_the_recorded_figures():
    result = model_bench.figures(recorded_blocks(), recorded_later())
    assert result["match_pct"] == pytest.approx(MATCH, rel=1e-4)
    assert result["dr_db"] == pytest.approx(DR, rel=1e-4)
    assert result["c_int_ff"] == pytest.approx(C_INT_FF, rel=1e-5)
    assert result["trip_v"] == pytest.approx(TRIP, rel=1e-5)
    assert result["extension"] == pytest.approx(EXTENSION, rel=1e-4)
    assert [result[f"point{k}_bits"] for k in range(1, 7)] == [0, 0, 0, 11, 11, 11]


@pytest.mark.parametrize("run, name", [("gain", "gain_vo_3"), ("gain", "igain_na"), ("loop", "loop_gain_40"),
                                       ("trip", "subnet_ratio"), ("trip", "decided_12")])
def test_a_missing_block_result_fails(run, name):
    blocks = recorded_blocks()
    del blocks[run][name]
    with pytest.raises((measure.MeasureError, pixel.ModelError)):
        model_bench.figures(blocks, recorded_later())


@pytest.mark.parametrize("run, name", [("frames", "voend_4"), ("frames", "i_2"), ("noise", "follower_g"),
                                       ("leak", "gate_bright_end"), ("decide", "decided_7"),
                                       ("decide", "vdecide_v")])
def test_a_missing_frame_noise_or_leak_result_fails(run, name):
    later = recorded_later()
    del later[run][name]
    with pytest.raises((measure.MeasureError, pixel.ModelError)):
        model_bench.figures(recorded_blocks(), later)


def test_a_garbled_block_result_fails():
    text = (CASES / "model_gain.log").read_text().replace("gain_vo_5           =  ", "gain_vo_5           =  nan")
    blocks = recorded_blocks()
    blocks["gain"] = measure.read_values(text)
    with pytest.raises((measure.MeasureError, pixel.ModelError)):
        model_bench.figures(blocks, recorded_later())


def test_a_ratio_run_that_did_not_subtract_fails():
    blocks = recorded_blocks()
    blocks["trip"]["ratio_vo_stepped"] = blocks["trip"]["ratio_vo_held"]
    with pytest.raises(pixel.ModelError):
        model_bench.figures(blocks, recorded_later())


def test_command_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def fake_ngspice(folder, text, code=0):
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    tool.chmod(0o755)
    return f"{tool.parent}:{os.environ['PATH']}"


@pytest.mark.parametrize("text, code", [("Error: unknown subckt", 0), ("vref_v = 0.87", 1)])
def test_a_failed_run_fails(tmp_path, monkeypatch, text, code):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, text, code))
    with pytest.raises(measure.MeasureError):
        model_bench.run_all([("trip", "bench/model/loop.sp", None)], tmp_path, "/h", "/n", True)


def test_a_run_that_prints_values_is_read(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "vref_v = 0.87"))
    results = model_bench.run_all([("loop", "bench/model/loop.sp", None)], tmp_path, "/h", "/n", True)
    assert results == {"loop": {"vref_v": 0.87}}
    assert (tmp_path / "loop" / ".spiceinit").read_text().startswith("set num_threads=1")


@pytest.mark.xfail(reason="the clamp's settling is fitted from 4 nA and 0.4 nA ramps and misses the 40 pA frame "
                          "by 1.7 mV at tt; a third, dimmer gain pixel is not in the gain run yet", strict=True)
def test_dim_frame_within_a_millivolt():
    result = model_bench.figures(recorded_blocks(), recorded_later())
    assert abs(result["point1_model_v"] - result["point1_pixel_v"]) < 1e-3


def test_plots_from_a_run_folder(tmp_path):
    import model_plots

    run = tmp_path / "run"
    for name in model_plots.BLOCKS + model_plots.LATER:
        (run / name).mkdir(parents=True)
        (run / name / "run.log").write_text((CASES / f"model_{name}.log").read_text())
    assert model_plots.main([str(run), str(tmp_path), "--label", "test"]) == 0
    assert (tmp_path / "model_transfer.png").stat().st_size > 0
    assert (tmp_path / "model_error.png").stat().st_size > 0
    (run / "frames" / "run.log").unlink()
    assert model_plots.main([str(run), str(tmp_path), "--label", "test"]) == 1
