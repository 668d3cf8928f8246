# ----------------------------------------------------------------------------
# model.py  behavioural model of the detection channel
# ----------------------------------------------------------------------------
"""Square-law detector, baseband poles, averager and slicer as equations.

The parameters are read from block simulations at one corner (model_bench).
Voltages are in volts, currents in amperes, times in seconds.
"""

import json
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy import signal
from scipy.optimize import brentq, least_squares

PREAMBLE = "101010"
RANGES = ("fast", "sens")
CHIP_TIME = {"fast": 25e-6, "sens": 250e-6}


# ----------------------------------------------------------------------------
# Taylor coefficients
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Taylor:
    """ID = id0 + gm x + g_m2 x^2 + gds y + g_ds2 y^2 + x11 x y + ..."""

    id0:   float
    gm:    float
    gds:   float
    g_m2:  float
    g_ds2: float
    x11:   float

    def scaled(self, units):
        """The coefficients of `units` equal devices in parallel."""
        return Taylor(*(units * value for value in (self.id0, self.gm, self.gds, self.g_m2, self.g_ds2, self.x11)))


def _axis(values, name, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"the {name} axis must be one-dimensional")
    if len(values) < least:
        raise ValueError(f"the {name} axis has {len(values)} points, and the fit needs at least {least}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"the {name} axis holds a NaN or an infinite value")
    steps = np.diff(values)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError(f"the {name} axis is not strictly monotonic")
    return values


def taylor_coefficients(vgs, vds, current, centre=None, order=(4, 2)):
    """Taylor coefficients of ID(VGS, VDS) about `centre` by a polynomial fit.

    current[j, i] is the drain current at vds[j] and vgs[i]. The fit holds
    every power of VGS up to order[0] times every power of VDS up to order[1],
    so a polynomial of that order is returned exactly. The centre defaults to
    the middle of each axis.
    """
    gate_order, drain_order = order
    vgs = _axis(vgs, "VGS", gate_order + 1)
    vds = _axis(vds, "VDS", drain_order + 1)
    current = np.asarray(current, dtype=float)
    if current.shape != (len(vds), len(vgs)):
        raise ValueError(f"the current grid is {current.shape}, not {len(vds)} VDS by {len(vgs)} VGS points")
    if not np.all(np.isfinite(current)):
        raise ValueError("the current grid holds a NaN or an infinite value")
    if centre is None:
        centre = (0.5 * (vgs[0] + vgs[-1]), 0.5 * (vds[0] + vds[-1]))

    # scaled offsets keep the fit well conditioned
    gate_scale = 0.5 * abs(vgs[-1] - vgs[0])
    drain_scale = 0.5 * abs(vds[-1] - vds[0])
    x, y = np.meshgrid((vgs - centre[0]) / gate_scale, (vds - centre[1]) / drain_scale)
    powers = [(i, j) for j in range(drain_order + 1) for i in range(gate_order + 1)]
    design = np.column_stack([x.ravel() ** i * y.ravel() ** j for i, j in powers])
    solution, _, rank, _ = np.linalg.lstsq(design, current.ravel(), rcond=None)
    if rank < len(powers):
        raise ValueError("the sweep does not determine every coefficient of the fit")
    term = dict(zip(powers, solution))

    return Taylor(
        id0=term[(0, 0)],
        gm=term[(1, 0)] / gate_scale,
        gds=term[(0, 1)] / drain_scale,
        g_m2=term[(2, 0)] / gate_scale**2,
        g_ds2=term[(0, 2)] / drain_scale**2,
        x11=term[(1, 1)] / (gate_scale * drain_scale),
    )


# ----------------------------------------------------------------------------
# channel parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Range:
    """Baseband, averager, slicer and noise of one range.

    The baseband is two real poles fitted to the response at bbp. The
    averager is its single time constant, or, where they are known, the real
    poles fitted to its measured response thr/bbp, whose higher poles delay
    thr by about a chip in the fast range. The slicer answers a step near its
    trip point like a single pole of slicer_tau ahead of an ideal hysteresis.
    The trip points are of bbp - thr, and the noise density is the
    equivalent white density at bbp in the passband (V/sqrt(Hz)).
    """

    bb_amp_gain:      float
    poles_hz:         tuple
    averager_tau:     float
    averager_offset:  float
    trip_up:          float
    trip_down:        float
    noise_density:    float
    averager_poles_hz: tuple = ()
    slicer_tau:       float = 0.0

    @property
    def hysteresis(self):
        return self.trip_up - self.trip_down

    @property
    def slicer_offset(self):
        return 0.5 * (self.trip_up + self.trip_down)

    def baseband(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        response = np.ones_like(s)
        for pole in self.poles_hz:
            response = response / (1 + s / (2 * np.pi * pole))
        return response

    @property
    def f3db_hz(self):
        """Baseband -3 dB frequency of the two poles."""
        return brentq(lambda f: abs(self.baseband(f)) ** 2 - 0.5, 1e-3 * min(self.poles_hz), max(self.poles_hz))

    def averager(self, frequency):
        """Transfer thr/bbp of the averager."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        if not self.averager_poles_hz:
            return 1 / (1 + s * self.averager_tau)
        response = np.ones_like(s)
        for pole in self.averager_poles_hz:
            response = response / (1 + s / (2 * np.pi * pole))
        return response

    def noise_shape(self, frequency):
        """Transfer from a white source at dp - dn to bbp - thr, unity in band."""
        return self.baseband(frequency) * (1 - self.averager(frequency))

    def decision_spectrum(self, frequency, slicer=False):
        """One-sided noise power density of bbp - thr in V^2/Hz.

        With slicer set, the slicer's own pole is included, as the packet
        runs include it ahead of the hysteresis.
        """
        frequency = np.asarray(frequency, dtype=float)
        power = self.noise_density**2 * np.abs(self.noise_shape(frequency)) ** 2
        if slicer:
            power = power / (1 + (2 * np.pi * frequency * self.slicer_tau) ** 2)
        return power

    def decision_noise(self, slicer=False):
        """sigma and rms bandwidth f_n of bbp - thr over the .noise sweep."""
        frequency = noise_sweep()
        return noise_moments(frequency, self.decision_spectrum(frequency, slicer))

    @property
    def idle_trip(self):
        """Upward trip above the rest mean of bbp - thr, which is -averager_offset."""
        return self.trip_up + self.averager_offset

    def idle_rate(self, trip=None, slicer=False):
        """Upward crossings a second of `trip` above the rest mean, with no carrier."""
        sigma, bandwidth = self.decision_noise(slicer)
        return rice_rate(self.idle_trip if trip is None else trip, sigma, bandwidth)


@dataclass(frozen=True)
class Channel:
    """Detector side coefficients (one side of the tied pair) and both ranges.

    load_resistance is RL, drain_gain is c1 (drain over gate of M1a at the
    IF) and input_coupling is the differential gate amplitude over the
    differential IF amplitude at the source.
    """

    side:              Taylor
    load_resistance:   float
    drain_gain:        float
    input_coupling:    float
    ranges:            dict = field(default_factory=dict)

    def current_shift(self, amplitude):
        """DC shift of the tied drain current for a differential IF peak.

        Each gate sees half the differential peak in antiphase, so the two
        sides together give (g_m2 + g_ds2 c1^2 + x11 c1) v^2 / 4.
        """
        side = self.side
        gate = self.input_coupling * amplitude
        c1 = self.drain_gain
        return (side.g_m2 + side.g_ds2 * c1**2 + side.x11 * c1) * gate**2 / 4

    def conversion_gain(self, amplitude):
        """Gc = delta(dn - dp) / v = (RL/4)(g_m2 + g_ds2 c1^2 + x11 c1) v."""
        return self.load_resistance * self.current_shift(amplitude) / amplitude

    def step_bbp(self, amplitude, range_name="fast"):
        """Rise of bbp in a mark: half the differential output of bb_amp."""
        return 0.5 * self.ranges[range_name].bb_amp_gain * self.conversion_gain(amplitude) * amplitude

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=2)

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            values = json.load(handle)
        try:
            ranges = {name: Range(**{**this, "poles_hz": tuple(this["poles_hz"]),
                                     "averager_poles_hz": tuple(this.get("averager_poles_hz", ()))})
                      for name, this in values.pop("ranges").items()}
            return cls(side=Taylor(**values.pop("side")), ranges=ranges, **values)
        except (KeyError, TypeError) as error:
            raise ValueError(f"{path}: not a channel parameter file ({error})") from error


def fit_poles(frequency, response, f3db_hz):
    """Two real poles matching |response| up to four times its -3 dB point."""
    frequency = np.asarray(frequency, dtype=float)
    level = np.abs(np.asarray(response)) / abs(response[0])
    used = frequency <= 4 * f3db_hz
    if used.sum() < 4:
        raise ValueError("too few points below four times the -3 dB frequency to fit the poles")

    def residual(logs):
        model = np.ones(used.sum())
        for pole in np.exp(logs):
            model = model / np.sqrt(1 + (frequency[used] / pole) ** 2)
        return 20 * np.log10(model / level[used])

    fit = least_squares(residual, np.log([1.3 * f3db_hz, 4 * f3db_hz]))
    if not fit.success:
        raise ValueError(f"the pole fit did not converge: {fit.message}")
    return tuple(sorted(float(pole) for pole in np.exp(fit.x)))


def fit_averager(frequency, response, top_hz, count=3):
    """Real poles whose product matches the complex response thr/bbp up to top_hz.

    The fit holds magnitude and phase, so the delay that the averager's
    higher poles add at the chip rate is kept.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise ValueError("the averager response needs matching frequency and response columns")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("the averager response holds a NaN or an infinite value")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the averager frequency axis is not increasing")
    used = frequency <= top_hz
    if used.sum() < 2 * count + 2:
        raise ValueError(f"too few points below {top_hz:g} Hz to fit {count} averager poles")
    level = response[used] / abs(response[0])
    s = 2j * np.pi * frequency[used]

    def residual(logs):
        model = np.ones_like(s)
        for pole in np.exp(logs):
            model = model / (1 + s / (2 * np.pi * pole))
        error = model - level
        return np.concatenate([error.real, error.imag])

    corner = frequency[used][np.argmin(np.abs(np.abs(level) - np.sqrt(0.5)))]
    fit = least_squares(residual, np.log(corner * np.geomspace(1, 10, count)), xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not fit.success:
        raise ValueError(f"the averager fit did not converge: {fit.message}")
    return tuple(sorted(float(pole) for pole in np.exp(fit.x)))


def slicer_time_constant(delays, spans, overdrives):
    """Time constant of a single pole ahead of the trip, from step responses.

    A step of `span` that ends `overdrive` past the trip point crosses it
    after t0 + tau ln(span / overdrive). Two steps give tau and t0.
    """
    delays, spans, overdrives = (np.asarray(values, dtype=float) for values in (delays, spans, overdrives))
    if not (delays.shape == spans.shape == overdrives.shape == (2,)):
        raise ValueError("the slicer time constant needs two steps")
    if not (np.all(np.isfinite(delays)) and np.all(spans > overdrives) and np.all(overdrives > 0)):
        raise ValueError("each step must end past the trip point and start below it, with a finite delay")
    logs = np.log(spans / overdrives)
    if logs[0] == logs[1]:
        raise ValueError("the two steps have the same span over overdrive")
    tau = (delays[0] - delays[1]) / (logs[0] - logs[1])
    if not tau > 0:
        raise ValueError(f"the slicer steps give no positive time constant ({tau:g} s)")
    return float(tau), float(delays[0] - tau * logs[0])


def equivalent_density(frequency, density, shape):
    """White density that gives the same rms as `density` through `shape`."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or frequency.shape != density.shape:
        raise ValueError("the noise spectrum needs matching frequency and density columns")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("the noise spectrum holds a negative or NaN density")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the noise frequency axis is not increasing")
    power = np.trapezoid(density**2, frequency)
    bandwidth = np.trapezoid(np.abs(shape) ** 2, frequency)
    return float(np.sqrt(power / bandwidth)), float(np.sqrt(power))


# ----------------------------------------------------------------------------
# idle chip rate
# ----------------------------------------------------------------------------

# the model bench's .noise sweep
NOISE_BAND_HZ = (1.0, 10e6)
NOISE_POINTS_PER_DECADE = 20


def noise_sweep():
    low, high = NOISE_BAND_HZ
    points = round(NOISE_POINTS_PER_DECADE * np.log10(high / low))
    return low * 10 ** (np.arange(points + 1) / NOISE_POINTS_PER_DECADE)


def noise_moments(frequency, power):
    """sigma and rms bandwidth f_n of a one-sided power spectrum S(f).

    sigma^2 = integral of S, and f_n^2 = integral of f^2 S over sigma^2.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if len(frequency) < 2 or frequency.shape != power.shape:
        raise ValueError("the noise spectrum needs matching frequency and power columns")
    if not (np.all(np.isfinite(power)) and np.all(power >= 0)):
        raise ValueError("the noise spectrum holds a negative or NaN power")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the noise frequency axis is not increasing")
    variance = np.trapezoid(power, frequency)
    if not variance > 0:
        raise ValueError("the noise spectrum holds no power")
    return float(np.sqrt(variance)), float(np.sqrt(np.trapezoid(frequency**2 * power, frequency) / variance))


def rice_rate(trip, sigma, bandwidth):
    """Upward crossings a second of a level `trip` above the mean of gaussian noise.

    rate = f_n exp(-T^2 / (2 sigma^2)) (Rice), with f_n the rms bandwidth.
    """
    if not (sigma > 0 and bandwidth > 0):
        raise ValueError(f"Rice's formula needs a positive sigma and bandwidth, not {sigma:g} and {bandwidth:g}")
    return float(bandwidth * np.exp(-trip**2 / (2 * sigma**2)))


def rice_trip(rate, sigma, bandwidth):
    """The level above the mean that gaussian noise crosses upward `rate` times a second."""
    if not (sigma > 0 and 0 < rate < bandwidth):
        raise ValueError(f"no level is crossed {rate:g} times a second with an rms bandwidth of {bandwidth:g} Hz")
    return float(sigma * np.sqrt(2 * np.log(bandwidth / rate)))


# ----------------------------------------------------------------------------
# packets in time
# ----------------------------------------------------------------------------

def _low_pass(values, pole_hz, step):
    """First-order low-pass along each row, from rest."""
    factor = np.exp(-2 * np.pi * pole_hz * step)
    return signal.lfilter([1 - factor], [1, -factor], values, axis=-1)


def _hysteresis(difference, trip_up, trip_down):
    """Comparator output, low at the start of each row."""
    state = np.full(difference.shape, -1.0)
    state[difference > trip_up] = 1.0
    state[difference < trip_down] = 0.0
    state[:, 0] = np.where(state[:, 0] < 0, 0.0, state[:, 0])
    index = np.where(state >= 0, np.arange(state.shape[1]), 0)
    np.maximum.accumulate(index, axis=1, out=index)
    return np.take_along_axis(state, index, axis=1)


def _chip_pattern(bits):
    return "".join("10" if bit else "01" for bit in bits)


@dataclass
class Record:
    """Bit errors of a batch of packets at one amplitude."""

    amplitude:    float
    bits:         int = 0
    errors:       int = 0
    lost_packets: int = 0

    @property
    def rate(self):
        return self.errors / self.bits if self.bits else float("nan")


class PacketRun:
    """Packets through the model: preamble, random data, seeded noise.

    Every packet starts at rest with two silent chips, as the packet
    benches do after the warm-up. A chip is read over the middle half of
    its slot, shifted by the latency of the noise-free packet, and a bit
    counts as an error as in the chip decoder: a chip read near half, a
    wrong pair, or a first preamble chip that is not high loses the bit.
    """

    lead_chips = 2
    samples_per_chip = 32

    def __init__(self, channel, range_name, data_bits=200, seed=1):
        self.channel = channel
        self.range_name = range_name
        self.this = channel.ranges[range_name]
        self.chip = CHIP_TIME[range_name]
        self.step = self.chip / self.samples_per_chip
        self.data_bits = data_bits
        self.seed = seed

    def _baseband(self, values):
        for pole in self.this.poles_hz:
            values = _low_pass(values, pole, self.step)
        return values

    # envelope of a batch of packets
    def _envelope(self, data):
        chips = [_chip_pattern(int(bit) for bit in PREAMBLE) + _chip_pattern(row) for row in data]
        levels = np.array([[int(c) for c in "0" * self.lead_chips + row] for row in chips], dtype=float)
        return np.repeat(levels, self.samples_per_chip, axis=1)

    def _respond(self, envelope, step_volts, noise):
        this = self.this
        bbp = step_volts * self._baseband(envelope)
        if noise is not None:
            bbp = bbp + noise
        if this.averager_poles_hz:
            thr = bbp
            for pole in this.averager_poles_hz:
                thr = _low_pass(thr, pole, self.step)
        else:
            thr = _low_pass(bbp, 1 / (2 * np.pi * this.averager_tau), self.step)
        decision = bbp - thr - this.averager_offset
        if this.slicer_tau > 0:
            decision = _low_pass(decision, 1 / (2 * np.pi * this.slicer_tau), self.step)
        return _hysteresis(decision, this.trip_up, this.trip_down)

    def _noise(self, shape, generator):
        """White source at dp - dn through both poles, scaled to the density at bbp."""
        white = generator.standard_normal(shape)
        shaped = self._baseband(white)
        # one-sided density of unit white samples is sqrt(2 step)
        return shaped * self.this.noise_density / np.sqrt(2 * self.step)

    def latency(self, amplitude):
        """Median delay of the noise-free preamble edges, in samples, or None."""
        data = np.zeros((1, 0), dtype=int)
        output = self._respond(self._envelope(data), self.channel.step_bbp(amplitude, self.range_name), None)[0]
        edges = np.nonzero(np.diff(output) != 0)[0] + 1
        start = self.lead_chips * self.samples_per_chip
        edges = edges[edges > start + 2.5 * self.samples_per_chip]
        if len(edges) == 0:
            return None
        folded = np.mod(edges - start, 2 * self.samples_per_chip) - self.samples_per_chip
        return int(round(float(np.median(folded))))

    def run(self, amplitude, packets, batch=100):
        record = Record(amplitude)
        delay = self.latency(amplitude)
        step_volts = self.channel.step_bbp(amplitude, self.range_name)
        per_chip = self.samples_per_chip
        quarter = per_chip // 4
        for first in range(0, packets, batch):
            count = min(batch, packets - first)
            generator = np.random.default_rng([self.seed, first])
            data = generator.integers(0, 2, size=(count, self.data_bits))
            record.bits += data.size
            if delay is None:
                record.errors += data.size
                record.lost_packets += count
                continue
            envelope = self._envelope(data)
            output = self._respond(envelope, step_volts, self._noise(envelope.shape, generator))

            # chip shares over the middle half, after the latency
            total = 2 * (len(PREAMBLE) + self.data_bits)
            starts = (self.lead_chips + np.arange(total)) * per_chip + delay + quarter
            if starts[-1] + 2 * quarter > output.shape[1]:
                output = np.pad(output, ((0, 0), (0, starts[-1] + 2 * quarter - output.shape[1])))
            window = starts[:, None] + np.arange(2 * quarter)[None, :]
            shares = output[:, window].mean(axis=2)

            first_mark = shares[:, 0] > 0.5
            data_shares = shares[:, 2 * len(PREAMBLE):].reshape(count, self.data_bits, 2)
            unclear = np.any(np.abs(data_shares - 0.5) < 0.25, axis=2)
            read_first = data_shares[:, :, 0] > 0.5
            read_second = data_shares[:, :, 1] > 0.5
            wrong = (read_first != data.astype(bool)) | (read_second == data.astype(bool))
            errors = unclear | wrong
            errors[~first_mark] = True
            record.errors += int(errors.sum())
            record.lost_packets += int((~first_mark).sum())
        return record


def sensitivity(rates, bits, target=1e-3):
    """Amplitude at which the bit-error rate falls through `target`.

    `rates` holds (amplitude, rate) pairs. The crossing is interpolated on
    log rate against log amplitude. A point with no error is placed at half
    an error over its `bits`, which is an upper bound and keeps the
    interpolation finite.
    """
    floor = 0.5 / bits
    points = sorted((float(amplitude), max(float(rate), floor)) for amplitude, rate in rates)
    for (low_amp, low_rate), (high_amp, high_rate) in zip(points, points[1:]):
        if low_rate >= target > high_rate:
            fraction = (np.log(low_rate) - np.log(target)) / (np.log(low_rate) - np.log(high_rate))
            return float(np.exp(np.log(low_amp) + fraction * (np.log(high_amp) - np.log(low_amp))))
    raise ValueError("the bit-error rate does not cross the target inside the amplitudes run")
