import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize

FULL_SCALE_V = 0.75
LINEARITY_PCT = 1.0


class ModelError(Exception):
    pass


def finite(name, *values):
    for value in values:
        if not np.all(np.isfinite(value)):
            raise ModelError(f"{name} is not a number")


@dataclass
class Timing:
    """Edges of one frame in seconds, and the applied step in volts."""
    release: float
    clamp: float
    strobe: float
    end: float
    step_v: float

    def __post_init__(self):
        finite("frame timing", self.release, self.clamp, self.strobe, self.end, self.step_v)
        if not self.release < self.clamp < self.strobe < self.end:
            raise ModelError("frame edges out of order: release, clamp, strobe, end")
        if self.step_v <= 0:
            raise ModelError(f"step of {self.step_v} V does not subtract")


class Integrator:
    """Charge on vi against vo: dQ = C_int * (1 + a*(vo - v_c)) * (1 + 1/T(vo)) dvo, with T the loop gain
    and a the voltage coefficient of C_int about the level v_c."""

    def __init__(self, c_int, levels, loop_gain, coefficient=0.0, centre=0.0, points=4000):
        levels = np.asarray(levels, dtype=float)
        loop_gain = np.asarray(loop_gain, dtype=float)
        finite("loop gain", levels, loop_gain, c_int, coefficient, centre)
        if levels.size != loop_gain.size or levels.size < 3:
            raise ModelError("the loop-gain curve needs three or more levels")
        if c_int <= 0:
            raise ModelError(f"C_int of {c_int} F")
        if np.any(loop_gain <= 0):
            raise ModelError("a loop gain that is not positive")
        order = np.argsort(levels)
        levels, loop_gain = levels[order], loop_gain[order]
        keep = np.concatenate([[True], np.diff(levels) > 1e-9])
        self.levels = levels[keep]
        self.loop_gain = loop_gain[keep]
        self.c_int = c_int
        self.coefficient = coefficient
        self.centre = centre
        self.grid = np.linspace(self.levels[0], self.levels[-1], points)
        if np.any(1.0 + coefficient * (self.grid - centre) <= 0):
            raise ModelError(f"a voltage coefficient of {coefficient} /V leaves no capacitance")
        self.charge = c_int * integrate.cumulative_trapezoid(self.incremental(self.grid), self.grid, initial=0.0)

    def incremental(self, vo):
        """dQ/dvo over C_int."""
        return (1.0 + self.coefficient * (vo - self.centre)) * (1.0 + self.gain_error(vo))

    def gain_error(self, vo):
        # the loop gain spans decades, so it is interpolated in log
        return 1.0 / np.exp(np.interp(vo, self.levels, np.log(self.loop_gain)))

    def to_charge(self, vo):
        return np.interp(vo, self.grid, self.charge)

    def to_level(self, charge):
        # charge beyond the curve's ends leaves vo at the end: the integrator saturates
        return np.interp(charge, self.charge, self.grid)

    def charge_between(self, low, high):
        return float(self.to_charge(high) - self.to_charge(low))


def capacitance_fit(current, times, samples, levels, loop_gain, least_gain=300.0):
    """C_int at the middle of the ramp and its voltage coefficient, from a constant current's ramp.

    Each step between samples gives C = I*dt / integral of (1 + 1/T) dvo, and a line through them
    gives C_int and its slope. Steps that reach a loop gain under least_gain are left out."""
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    finite("gain run", current, times, samples)
    if current <= 0:
        raise ModelError("the gain run has no current")
    if times.size != samples.size or np.any(np.diff(times) <= 0):
        raise ModelError("the gain run's samples are not in time order")
    unit = Integrator(1.0, levels, loop_gain)
    inside = 1.0 / unit.gain_error(samples) >= least_gain
    usable = inside[:-1] & inside[1:] & (np.diff(samples) > 0)
    if np.count_nonzero(usable) < 3:
        raise ModelError("fewer than three steps of the gain run lie in the range")
    steps = np.nonzero(usable)[0]
    middle = 0.5 * (samples[steps] + samples[steps + 1])
    capacitance = np.array([current * (times[k + 1] - times[k]) / unit.charge_between(samples[k], samples[k + 1])
                            for k in steps])
    centre = float(np.mean(middle))
    slope, value = np.polyfit(middle - centre, capacitance, 1)
    return float(value), float(slope / value), centre


def c_sub_from_ratio(integrator, held_v, stepped_v, step_v):
    """C_sub as charge removed per volt of step, from the ratio run's levels."""
    finite("ratio run", held_v, stepped_v, step_v)
    if step_v <= 0 or held_v <= stepped_v:
        raise ModelError("the ratio run did not subtract")
    return integrator.charge_between(stepped_v, held_v) / step_v


def release_settling(integrator, runs, release):
    """Level of the settled ramp at the release with no slope, and the lag of vo behind it per V/s.

    Each run is (current, first sample's time, first sample); the settled ramp is taken back from
    the first sample to the release."""
    if len(runs) < 2:
        raise ModelError("the release needs two currents")
    slopes = []
    levels = []
    for current, time, sample in runs:
        finite("release", current, time, sample)
        level = release_level(integrator, current, time - release, sample)
        slopes.append(current / (integrator.c_int * integrator.incremental(level)))
        levels.append(level)
    if np.ptp(slopes) <= 0:
        raise ModelError("the release runs share one slope")
    lag, level = np.polyfit(slopes, levels, 1)
    return float(level), float(-lag)


def clamp_settling(integrator, runs, clamp):
    """Offset and lag of vo at the clamp against the settled ramp, from runs at two or more currents.

    Each run is (current, first sample's time, first sample, vo at the clamp). The settled ramp is
    taken back from the first sample; what vo misses it by is offset - lag * slope."""
    if len(runs) < 2:
        raise ModelError("the clamp's settling needs two currents")
    slopes = []
    misses = []
    for current, time, sample, at_clamp in runs:
        finite("clamp settling", current, time, sample, at_clamp)
        settled = release_level(integrator, current, time - clamp, sample)
        slopes.append(current / (integrator.c_int * integrator.incremental(settled)))
        misses.append(at_clamp - settled)
    if np.ptp(slopes) <= 0:
        raise ModelError("the clamp's settling runs share one slope")
    lag, offset = np.polyfit(slopes, misses, 1)
    return float(offset), float(-lag)


def release_level(integrator, current, seconds, start_v):
    """vo at the release of reset as the settled ramp would have it, found by taking the charge of
    the first seconds back off."""
    return float(integrator.to_level(integrator.to_charge(start_v) - current * seconds))


@dataclass
class Parameters:
    c_int: float
    coefficient: float
    centre: float
    c_sub: float
    ratio: float
    v_release: float
    release_lag: float
    clamp_tail: float
    clamp_lag: float
    v_trip: float
    levels: np.ndarray
    loop_gain: np.ndarray
    noise: dict
    leak: dict

    def integrator(self):
        return Integrator(self.c_int, self.levels, self.loop_gain, self.coefficient, self.centre)


class Pixel:
    def __init__(self, parameters, timing):
        self.parameters = parameters
        self.timing = timing
        self.integrator = parameters.integrator()
        finite("parameters", parameters.c_sub, parameters.ratio, parameters.v_release, parameters.v_trip,
               parameters.clamp_tail, parameters.clamp_lag, parameters.release_lag)
        if not 0.5 < parameters.ratio < 2.0:
            raise ModelError(f"subtraction ratio {parameters.ratio} is not a capacitor ratio")
        self.start = float(self.integrator.to_charge(parameters.v_release))

    def slope(self, current):
        return current / (self.integrator.c_int * self.integrator.incremental(self.parameters.v_release))

    def level_at(self, current, time, subtracted=0.0):
        # on a ramp vo runs below its settled charge by the loop's lag
        charge = self.start + current * (time - self.timing.release) - subtracted
        return self.integrator.to_level(charge) - self.parameters.release_lag * self.slope(current)

    def frame(self, current, bit=None):
        """vo at the clamp and at the end, the bit, and the rebuilt signal (V at vo)."""
        current = np.asarray(current, dtype=float)
        timing = self.timing
        # vo is still settling from the release when the clamp opens, and lags more on a steeper ramp
        clamp = (self.level_at(current, timing.clamp) + self.parameters.clamp_tail
                 - self.parameters.clamp_lag * self.slope(current))
        decided = self.level_at(current, timing.strobe)
        if bit is None:
            bit = (decided > self.parameters.v_trip).astype(float)
        else:
            bit = np.broadcast_to(np.asarray(bit, dtype=float), current.shape)
        end = self.level_at(current, timing.end, bit * self.parameters.c_sub * timing.step_v)
        rebuilt = end - clamp + bit * self.parameters.ratio * timing.step_v
        return {"clamp": clamp, "end": end, "bit": bit, "rebuilt": rebuilt}

    def rebuilt(self, current, bit=None):
        return self.frame(current, bit)["rebuilt"]

    def trip_current(self):
        def above(current):
            return float(self.level_at(current, self.timing.strobe)) - self.parameters.v_trip

        if above(0.0) >= 0:
            raise ModelError("vo starts above the comparator's trip")
        # the loop's lag grows with the current, so the trip is searched for
        high = (self.integrator.to_charge(self.parameters.v_trip) - self.start) / (self.timing.strobe - self.timing.release)
        while above(high) < 0:
            high *= 2.0
            if high > 1.0:
                raise ModelError("no photocurrent reaches the comparator's trip")
        return optimize.brentq(above, 0.0, high, xtol=1e-16)

    def line(self):
        """Slope and offset of the line through two dim points, in V per A and V."""
        low, high = 0.1 * self.trip_current(), 0.3 * self.trip_current()
        first, second = self.rebuilt(np.array([low, high]))
        slope = (second - first) / (high - low)
        return slope, first - slope * low

    def error_pct(self, current, bit=None):
        slope, offset = self.line()
        current = np.asarray(current, dtype=float)
        return 100.0 * np.abs(self.rebuilt(current, bit) - (offset + slope * current)) / FULL_SCALE_V

    def full_well(self, bit=None, steps=4000):
        """Largest photocurrent before the rebuilt error first passes 1 % of full scale."""
        currents = np.linspace(0.0, 6.0 * self.trip_current(), steps + 1)[1:]
        errors = self.error_pct(currents, bit)
        beyond = np.nonzero(errors > LINEARITY_PCT)[0]
        if beyond.size == 0:
            raise ModelError("the rebuilt transfer never leaves its line")
        if beyond[0] == 0:
            raise ModelError("the rebuilt transfer misses its line at the first point")
        below = currents[beyond[0] - 1]
        return optimize.brentq(lambda current: float(self.error_pct(current, bit)) - LINEARITY_PCT,
                               below, currents[beyond[0]], xtol=1e-15)

    def extension(self):
        return self.full_well() / self.full_well(bit=0.0)

    def points(self):
        """Photocurrents for the whole-pixel frames: dim, below and above the trip, the extended full well."""
        trip = self.trip_current()
        extended = self.full_well()
        return np.array([0.02 * trip, 0.5 * trip, 0.85 * trip, 1.15 * trip,
                         0.5 * (1.15 * trip + extended), extended])

    def noise_vo(self):
        return output_noise(self.parameters.noise) / readout_gain(self.parameters.noise)

    def dynamic_range_db(self):
        slope, offset = self.line()
        signal = offset + slope * self.full_well()
        return 20.0 * math.log10(signal / self.noise_vo())

    def held(self, level, seconds):
        """A sample held at level after seconds of hold-mode leakage, referred to vo."""
        return level + seconds * leak_rate(self.parameters.leak, level)


def readout_gain(noise):
    gain = noise["coupling_k"] * noise["follower_g"]
    if not gain > 0:
        raise ModelError("the readout has no gain")
    return gain


def output_noise(noise):
    """Noise of the double-sampled column value: two reads, two clamps, one hold, two integrate ends."""
    finite("noise", *noise.values())
    gain = readout_gain(noise)
    total = (2.0 * (noise["readout"] ** 2 + (noise["follower_g"] * noise["clamp"]) ** 2)
             + gain ** 2 * (noise["hold"] ** 2 + 2.0 * noise["integrate"] ** 2))
    return math.sqrt(total)


def leak_rate(leak, level):
    """Drift of the held sample in V/s at level, on the line through the dark and bright runs."""
    finite("leakage", *leak.values())
    if leak["bright_level"] <= leak["dark_level"]:
        raise ModelError("the bright held sample is not above the dark one")
    slope = (leak["bright_rate"] - leak["dark_rate"]) / (leak["bright_level"] - leak["dark_level"])
    return leak["dark_rate"] + slope * (np.asarray(level, dtype=float) - leak["dark_level"])


def match_pct(model, transistors):
    """Largest gap between the model's and the transistors' rebuilt values in % of full scale.
    A bit that the two decide differently counts 100 %."""
    if len(model) != len(transistors) or not model:
        raise ModelError("the model and the transistors give different points")
    worst = 0.0
    for (model_value, model_bit), (value, bit) in zip(model, transistors):
        finite("rebuilt value", model_value, value)
        gap = 100.0 if model_bit != bit else 100.0 * abs(model_value - value) / FULL_SCALE_V
        worst = max(worst, gap)
    return worst
