"""Behavioural model of the pixel channel: ON and OFF events from a log-intensity waveform."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.signal import lfilter

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
NOISE_BAND_HZ = (1.0, 1e6)
SEGMENT_SPAN = 600.0  # e-folds of decay within one vectorised segment, short of float overflow
NOISE_CHUNK = 1 << 22

# PARAMETERS
# name: (allowed range, meaning)
SCALARS = {
    "temp_c": ("above absolute zero", "temperature of the corner"),
    "a_t": ("positive", "gain from ln I to vdiff in units of UT"),
    "k_bw_hz_per_a": ("positive", "photoreceptor pole per ampere of photocurrent"),
    "f2_hz": ("positive", "fixed second pole of the photoreceptor"),
    "f_chain_hz": ("positive", "preamplifier and held differencing stage as one pole"),
    "vref_v": ("any", "reset level"),
    "von_v": ("any", "ON threshold line"),
    "voff_v": ("any", "OFF threshold line"),
    "reset_offset_v": ("any", "vdiff - vref after a reset"),
    "on_offset_v": ("any", "ON comparator trip less von"),
    "off_offset_v": ("any", "OFF comparator trip less voff"),
    "latency_on_s": ("at least 0", "ON comparator and request delay"),
    "latency_off_s": ("at least 0", "OFF comparator and request delay"),
    "refractory_s": ("positive", "reset time from the request"),
    "leak_v_per_s": ("any", "drift of vdiff in the hold state, positive toward OFF"),
}
ALLOWED = {
    "any": lambda value: True,
    "positive": lambda value: value > 0,
    "at least 0": lambda value: value >= 0,
    "above absolute zero": lambda value: value > -273.15,
}
VECTORS = ("noise_iph_a", "noise_frequency_hz")
DENSITY = re.compile(r"^noise_density_(\d+)$")


def read_params(path):
    """The model's parameters from a file of `name = value` lines; a vector is numbers separated by spaces."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"model parameters: no file {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        if not equals or not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            raise ValueError(f"model parameters: line {number} of {path} is not `name = value`: {line!r}")
        if name in found:
            raise ValueError(f"model parameters: entry {name} is given twice in {path}")
        if name not in SCALARS and name not in VECTORS and not DENSITY.match(name):
            raise ValueError(f"model parameters: unknown entry {name} in {path}")
        try:
            numbers = np.array([float(word) for word in value.split()])
        except ValueError:
            raise ValueError(f"model parameters: entry {name} is not a number: {value.strip()!r}") from None
        if numbers.size == 0 or not np.all(np.isfinite(numbers)):
            raise ValueError(f"model parameters: entry {name} has no finite value: {value.strip()!r}")
        if name in SCALARS and numbers.size != 1:
            raise ValueError(f"model parameters: entry {name} must be one number, not {numbers.size}")
        found[name] = numbers if name not in SCALARS else float(numbers[0])
    return check_params(found, str(path))


def check_params(found, source="parameters"):
    params = dict(found)
    for name, (allowed, _) in SCALARS.items():
        if name not in params:
            raise ValueError(f"model parameters: missing entry {name} in {source}")
        value = params[name] = float(params[name])
        if not math.isfinite(value) or not ALLOWED[allowed](value):
            raise ValueError(f"model parameters: entry {name} = {value} is out of range ({allowed}) in {source}")
    for name in VECTORS:
        if name not in params:
            raise ValueError(f"model parameters: missing entry {name} in {source}")
        vector = params[name] = np.atleast_1d(np.asarray(params[name], dtype=float))
        if np.any(vector <= 0) or np.any(np.diff(vector) <= 0):
            raise ValueError(f"model parameters: entry {name} must be positive and increasing in {source}")
    count = params["noise_iph_a"].size
    frequencies = params["noise_frequency_hz"].size
    densities = []
    for index in range(1, count + 1):
        name = f"noise_density_{index}"
        if name not in params:
            raise ValueError(f"model parameters: missing entry {name} in {source}")
        density = np.atleast_1d(np.asarray(params[name], dtype=float))
        if density.size != frequencies or np.any(density < 0):
            raise ValueError(f"model parameters: entry {name} needs {frequencies} values of at least 0 in {source}")
        densities.append(density)
    extra = [name for name in params if DENSITY.match(name) and not 1 <= int(DENSITY.match(name).group(1)) <= count]
    if extra:
        raise ValueError(f"model parameters: entry {extra[0]} has no photocurrent in noise_iph_a in {source}")
    params["noise_density"] = np.array(densities)
    if not params["von_v"] < params["vref_v"] < params["voff_v"]:
        raise ValueError(f"model parameters: entries von_v, vref_v, voff_v are not in rising order in {source}")
    return params


def write_params(path, params, comment=""):
    lines = [f"# {line}" for line in comment.splitlines()]
    for name in SCALARS:
        lines.append(f"{name} = {params[name]:.6g}")
    for name in VECTORS:
        lines.append(f"{name} = " + " ".join(f"{value:.6g}" for value in params[name]))
    for index, density in enumerate(params["noise_density"], 1):
        lines.append(f"noise_density_{index} = " + " ".join(f"{value:.6g}" for value in density))
    Path(path).write_text("\n".join(lines) + "\n")


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# FILTERS

def first_order(x, alpha):
    """y' = p (x - y) with alpha = p dt per step, exact for x linear between samples; y starts at x[0]."""
    x = np.asarray(x, dtype=float)
    alpha = np.broadcast_to(np.asarray(alpha, dtype=float), x.shape)
    decay = np.exp(-alpha)
    ramp_share = -np.expm1(-alpha) / np.where(alpha > 0, alpha, 1.0)
    ramp_share = np.where(alpha > 0, ramp_share, 1.0)
    previous = np.concatenate(([x[0]], x[:-1]))
    drive = x - decay * previous - ramp_share * (x - previous)
    if np.all(alpha == alpha.flat[0]):
        out, _ = lfilter([1.0], [1.0, -decay.flat[0]], drive, zi=[decay.flat[0] * x[0]])
        return out

    # The recursion y[n] = decay[n] y[n-1] + drive[n] is summed in closed form over segments short
    # enough that exp of the accumulated decay stays finite. Beyond 40 e-folds a step forgets its past.
    total = np.cumsum(np.minimum(alpha, 40.0))
    out = np.empty_like(x)
    state, start = x[0], 0
    while start < x.size:
        base = total[start - 1] if start else 0.0
        stop = max(int(np.searchsorted(total, base + SEGMENT_SPAN, side="right")), start + 1)
        weight = np.exp(total[start:stop] - base)
        out[start:stop] = (state + np.cumsum(drive[start:stop] * weight)) / weight
        state, start = out[stop - 1], stop
    return out


def pole_response(frequency, *poles):
    s = 1j * np.asarray(frequency, dtype=float)
    response = np.ones_like(s)
    for pole in poles:
        response = response / (1.0 + s / pole)
    return response


def bandwidth_hz(*poles):
    """-3 dB frequency of real poles."""
    def excess(log_frequency):
        return float(np.sum(np.log1p((math.exp(log_frequency) / np.array(poles)) ** 2))) - math.log(2)
    lowest = math.log(min(poles))
    return math.exp(brentq(excess, lowest - 1.0, lowest + 0.5))


# NOISE

def noise_density(params, iph):
    """Input-referred noise density in ln-intensity units per root hertz, on noise_frequency_hz."""
    currents = params["noise_iph_a"]
    if not currents[0] * (1 - 1e-9) <= iph <= currents[-1] * (1 + 1e-9):
        raise ValueError(f"model: no noise spectrum for {iph:.3g} A, only {currents[0]:.3g} to {currents[-1]:.3g} A")
    logs = np.log(np.maximum(params["noise_density"], 1e-300))
    if currents.size == 1:
        return np.exp(logs[0])
    position = np.log(iph)
    table = np.log(currents)
    return np.exp(np.array([np.interp(position, table, column) for column in logs.T]))


def noise_psd(params, iph, frequency):
    """One-sided power density at the given frequencies, log-log between the stored points, zero outside the band."""
    grid = params["noise_frequency_hz"]
    density = noise_density(params, iph)
    frequency = np.asarray(frequency, dtype=float)
    psd = np.zeros_like(frequency)
    inside = (frequency >= NOISE_BAND_HZ[0]) & (frequency <= NOISE_BAND_HZ[1])
    log_density = np.interp(np.log(frequency[inside]), np.log(grid), np.log(np.maximum(density, 1e-300)))
    psd[inside] = np.exp(2 * log_density)
    return psd


def noise_rms(params, iph, top_hz=NOISE_BAND_HZ[1]):
    grid = np.logspace(np.log10(NOISE_BAND_HZ[0]), np.log10(min(top_hz, NOISE_BAND_HZ[1])), 4001)
    return math.sqrt(np.trapezoid(noise_psd(params, iph, grid), grid))


def draw_noise(params, iph, count, dt, rng):
    """Gaussian noise with the stored spectrum, drawn in chunks so that long records stay in memory."""
    pieces = []
    remaining = count
    while remaining > 0:
        size = min(remaining, NOISE_CHUNK)
        white = rng.standard_normal(size)
        frequency = np.fft.rfftfreq(size, dt)
        shape = np.sqrt(noise_psd(params, iph, frequency) / (2 * dt))
        pieces.append(np.fft.irfft(np.fft.rfft(white) * shape, size))
        remaining -= size
    return np.concatenate(pieces) if pieces else np.zeros(0)


# EVENTS

def sample_at(values, dt, time):
    """Linear interpolation of a uniformly sampled record, held at its ends."""
    position = min(max(time / dt, 0.0), values.size - 1.0)
    index = min(int(position), values.size - 2)
    share = position - index
    return float(values[index] + share * (values[index + 1] - values[index]))


@dataclass
class Events:
    times: np.ndarray  # request times, s
    polarity: np.ndarray  # +1 ON, -1 OFF

    @property
    def on_count(self):
        return int(np.sum(self.polarity > 0))

    @property
    def off_count(self):
        return int(np.sum(self.polarity < 0))


class Pixel:
    def __init__(self, params, iph):
        if not iph > 0:
            raise ValueError(f"model: photocurrent must be positive, not {iph}")
        self.params = params
        self.iph = float(iph)
        self.ut = thermal_voltage(params["temp_c"])
        self.volts_per_efold = params["a_t"] * self.ut
        self.reset_level = params["vref_v"] + params["reset_offset_v"]
        self.on_trip = params["von_v"] + params["on_offset_v"]
        self.off_trip = params["voff_v"] + params["off_offset_v"]
        if not self.on_trip < self.reset_level < self.off_trip:
            raise ValueError("model: the reset level lies outside the comparator trip points")

    @property
    def theta_on(self):
        return (self.reset_level - self.on_trip) / self.volts_per_efold

    @property
    def theta_off(self):
        return (self.off_trip - self.reset_level) / self.volts_per_efold

    def first_pole_hz(self, x=0.0):
        return self.params["k_bw_hz_per_a"] * self.iph * np.exp(x)

    def bandwidth_hz(self):
        return bandwidth_hz(float(self.first_pole_hz()), self.params["f2_hz"], self.params["f_chain_hz"])

    def photoreceptor_bandwidth_hz(self):
        return bandwidth_hz(float(self.first_pole_hz()), self.params["f2_hz"])

    # FRONT END
    def front_end(self, x, dt):
        """Filtered log intensity: the photoreceptor's pole at k_bw iph exp(x) and its fixed pole f2,
        then the pole of the preamplifier and the held differencing stage."""
        x = np.asarray(x, dtype=float)
        if np.all(x == x[0]):
            return x.copy()
        level = first_order(x, 2 * np.pi * self.first_pole_hz(x) * dt)
        level = first_order(level, 2 * np.pi * self.params["f2_hz"] * dt)
        return first_order(level, 2 * np.pi * self.params["f_chain_hz"] * dt)

    # CHANGE DETECTOR
    def vdiff(self, level, memory, elapsed):
        """vdiff after the hold began: elapsed s since the reset ended, level and memory in ln I."""
        return (self.reset_level - self.volts_per_efold * (level - memory)
                + self.params["leak_v_per_s"] * elapsed)

    def run(self, x, dt, seed=None, noise=True, reset_until=0.0):
        """Events from x(t) sampled every dt from t = 0, with the stage held in reset until reset_until."""
        x = np.asarray(x, dtype=float)
        if x.ndim != 1 or x.size < 2 or not np.all(np.isfinite(x)):
            raise ValueError("model: the waveform must be a finite 1-D array of at least two samples")
        if not dt > 0:
            raise ValueError(f"model: the time step must be positive, not {dt}")
        level = self.front_end(x, dt)
        if noise:
            level = level + draw_noise(self.params, self.iph, x.size, dt, np.random.default_rng(seed))
        return self.detect(level, dt, reset_until)

    def detect(self, level, dt, reset_until=0.0):
        count = level.size
        end = (count - 1) * dt
        latency = {1: self.params["latency_on_s"], -1: self.params["latency_off_s"]}
        times, polarity = [], []
        hold_start = max(reset_until, 0.0)
        while hold_start <= end:
            memory = sample_at(level, dt, hold_start)
            first = int(math.ceil(hold_start / dt - 1e-9))
            found = self.first_crossing(level, dt, first, hold_start, memory)
            if found is None:
                break
            crossing, sign = found
            request = crossing + latency[sign]
            if request > end:
                break
            times.append(request)
            polarity.append(sign)
            hold_start = request + self.params["refractory_s"]
        return Events(np.array(times), np.array(polarity, dtype=int))

    def step_latency(self, step=0.5, edge_s=100e-9, start_s=20e-6, span_s=2e-3, dt=10e-9):
        """Time from the middle of a +step log edge to the first ON request, without noise, or None."""
        time = np.arange(int(round((start_s + span_s) / dt)) + 1) * dt
        x = step * np.clip((time - start_s) / edge_s, 0.0, 1.0)
        events = self.run(x, dt, noise=False)
        on = events.times[events.polarity > 0]
        return float(on[0] - (start_s + edge_s / 2)) if on.size else None

    def first_crossing(self, level, dt, first, hold_start, memory):
        """Time and sign of the first trip after hold_start, searched in growing windows."""
        window = 256
        index = first
        previous_value = self.vdiff(memory, memory, 0.0)
        previous_time = hold_start
        while index < level.size:
            stop = min(index + window, level.size)
            time = np.arange(index, stop) * dt
            value = self.vdiff(level[index:stop], memory, time - hold_start)
            tripped = (value < self.on_trip) | (value > self.off_trip)
            if np.any(tripped):
                at = int(np.argmax(tripped))
                sign = 1 if value[at] < self.on_trip else -1
                trip = self.on_trip if sign > 0 else self.off_trip
                before_value = value[at - 1] if at else previous_value
                before_time = time[at - 1] if at else previous_time
                share = (before_value - trip) / (before_value - value[at]) if value[at] != before_value else 1.0
                return before_time + min(max(share, 0.0), 1.0) * (time[at] - before_time), sign
            previous_value, previous_time = value[-1], time[-1]
            index = stop
            window *= 2
        return None
