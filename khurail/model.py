"""Model of the slice's eye, noise, threshold and sensitivity, with parameters from block simulations."""

import math
from dataclasses import dataclass

import numpy as np

from khurail.measure import MeasureError

LSB = 2.5e-6  # DAC step
CODE_MIN = 0
CODE_MAX = 15
CENTRE_CODE = 10  # the code of the threshold search and of the chain
Q_TARGET = 7.03  # bit error ratio 1e-12
DELAY_REFERENCE = 10e-3  # V1 of the delay fit: t0 is the delay at 10 mV
SIGNAL_GRID = np.arange(0.05e-6, 100e-6, 0.01e-6)


class NotReached(MeasureError):
    """No signal level of the grid meets the target."""


# TIA

@dataclass
class TwoPole:
    """Zt(s) = Zt0 / (1 + s/(Q wn) + s^2/wn^2)."""

    zt0: float  # ohm
    wn: float  # rad/s
    q: float

    def response(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return self.zt0 / (1 + s / (self.q * self.wn) + (s / self.wn) ** 2)

    def poles(self):
        return np.roots([1 / self.wn**2, 1 / (self.q * self.wn), 1])

    def ramp_response(self, time):
        """Output for a unit-slope current ramp starting at t = 0 (zero before)."""
        time = np.asarray(time, dtype=float)
        first, second = self.poles()
        if abs(first - second) < 1e-9 * abs(first):
            raise MeasureError("coincident poles (Q = 0.5) are not handled")

        # Step response Zt0 (1 + c1 e^(p1 t) + c2 e^(p2 t)), integrated from 0 to t
        c1 = second / (first - second)
        c2 = -first / (first - second)
        t = np.maximum(time, 0.0)
        ramp = t + c1 * np.expm1(first * t) / first + c2 * np.expm1(second * t) / second
        return self.zt0 * np.real(ramp)


def reciprocal_fit(frequency, response, order, name):
    """Coefficients c0 .. c_order of 1/H(s) = c0 + c1 s + ... + c_order s^order, by least squares with
    each point weighted by |H|, so that the fit holds the relative error even where H has fallen."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < order + 2 or frequency.shape != response.shape:
        raise MeasureError(f"{name} needs {order + 2} or more points of the response")
    scale = 2 * math.pi * frequency.max()
    s = 2j * math.pi * frequency / scale
    weight = np.abs(response)
    columns = np.stack([weight * s**power for power in range(order + 1)], axis=1)
    target = weight / response
    rows = np.concatenate([columns.real, columns.imag])
    values = np.concatenate([target.real, target.imag])
    coefficients, *_ = np.linalg.lstsq(rows, values, rcond=None)
    return [coefficient / scale**power for power, coefficient in enumerate(coefficients)]


def fit_two_pole(frequency, impedance):
    """Least-squares fit of Zt0, wn and Q to a complex transimpedance.

    1/Zt = a0 + a1 s + a2 s^2 is linear in a0, a1 and a2 (reciprocal_fit)."""
    a0, a1, a2 = reciprocal_fit(frequency, impedance, 2, "a two-pole fit")
    if a0 <= 0 or a1 <= 0 or a2 <= 0:
        raise MeasureError("the response does not fit a stable two-pole transimpedance")
    zt0 = 1 / a0
    wn = math.sqrt(a0 / a2)
    q = math.sqrt(a0 * a2) / a1
    return TwoPole(zt0=zt0, wn=wn, q=q)


def fit_band(frequency, impedance, drop_db=10.0):
    """The points from the lowest frequency to where |Zt| has fallen by drop_db."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = 20 * np.log10(np.abs(impedance))
    below = np.nonzero(magnitude_db < magnitude_db[0] - drop_db)[0]
    if below.size == 0:
        raise MeasureError(f"the response never falls by {drop_db} dB")
    stop = below[0]
    return frequency[:stop], np.asarray(impedance)[:stop]


def integrated_rms(frequency, density, stop):
    """rms of a one-sided noise density (per root hertz) from its first frequency to stop."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or stop <= frequency[0] or stop > frequency[-1]:
        raise MeasureError("the noise band lies outside the simulated spectrum")
    inside = frequency < stop
    grid = np.concatenate([frequency[inside], [stop]])
    power = np.interp(grid, frequency, density**2)
    return math.sqrt(np.trapezoid(power, grid))


# EYE

def pwl_response(model, points, time):
    """Zt(s) driven by a piecewise-linear photocurrent, by superposing its slope changes."""
    time = np.asarray(time, dtype=float)
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[0] < 2 or np.any(np.diff(points[:, 0]) < 0):
        raise MeasureError("the photocurrent needs two or more corner points in time order")
    slopes = np.diff(points[:, 1]) / np.where(np.diff(points[:, 0]) > 0, np.diff(points[:, 0]), np.inf)
    changes = np.diff(np.concatenate([[0.0], slopes]))
    output = np.full_like(time, model.zt0 * points[0, 1])
    for start, change in zip(points[:-1, 0], changes):
        if change != 0:
            output += change * model.ramp_response(time - start)
    return output


def eye_error_pct(model_eye, simulated_eye):
    """Difference from the transistor eye, over its magnitude; a closed (negative) eye compares too."""
    if simulated_eye == 0:
        raise MeasureError("the transistor eye is exactly shut, so no relative error exists")
    return 100 * abs(model_eye - simulated_eye) / abs(simulated_eye)


# COMPARATOR

def fit_delay(overdrive, delay, reference=DELAY_REFERENCE):
    """t(Vod) = t0 + tau ln(V1/Vod), by least squares; returns (t0, tau)."""
    overdrive = np.asarray(overdrive, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if overdrive.size < 3 or overdrive.shape != delay.shape or np.any(overdrive <= 0):
        raise MeasureError("the delay fit needs three or more positive overdrives")
    columns = np.stack([np.ones_like(overdrive), np.log(reference / overdrive)], axis=1)
    (t0, tau), *_ = np.linalg.lstsq(columns, delay, rcond=None)
    return float(t0), float(tau)


@dataclass
class DecisionWindow:
    """A decision counts when t(Vod) = t0 + tau ln(V1/Vod) <= min(T_window - t_set, T_shown).

    T_window runs from the rising clock edge to the comparator's reset pulling the called-for
    output back through vdd/2, and t_set from that output's fall through vdd/2 to the latch's q
    and qb crossing: a latch that has crossed finishes the flip on its own feedback. The
    pre-amplifier resets as soon as the clock falls, well before the output is released, so no
    decision later than T_shown, the slowest one that the bench saw set the latch, is credited."""

    t0: float  # s
    tau: float  # s
    window: float  # T_window, s
    latch_set: float  # t_set, s
    latest: float = math.inf  # T_shown, s

    def __post_init__(self):
        if self.tau <= 0:
            raise MeasureError(f"a delay slope of {self.tau * 1e12:.3g} ps does not grow as the overdrive falls")
        if self.latch_set < 0 or self.latch_set >= self.window:
            raise MeasureError(f"a latch set time of {self.latch_set * 1e9:.3g} ns leaves nothing of "
                               f"a {self.window * 1e9:.3g} ns window")

    def delay(self, overdrive):
        return self.t0 + self.tau * math.log(DELAY_REFERENCE / overdrive)

    def available(self):
        return min(self.window - self.latch_set, self.latest)

    def least_overdrive(self):
        """Vmin = V1 exp(-(min(T_window - t_set, T_shown) - t0) / tau)."""
        return DELAY_REFERENCE * math.exp(-(self.available() - self.t0) / self.tau)

    def in_time(self, overdrive):
        return overdrive > 0 and self.delay(overdrive) <= self.available()


# THRESHOLD AND TRIM

def trim(threshold_error, signal_pp, lsb=LSB):
    """The code that best centres the die's threshold on the eye, clipped at 0 and 15, and the residual.

    The threshold at code c is c LSB + threshold_error, and the eye's centre is signal_pp / 2."""
    ideal = (signal_pp / 2 - threshold_error) / lsb
    code = int(np.clip(np.round(ideal), CODE_MIN, CODE_MAX))
    residual = code * lsb + threshold_error - signal_pp / 2
    return code, residual


# SENSITIVITY

def bit_error_ratio(q):
    return 0.5 * math.erfc(q / math.sqrt(2))


def q_factor(signal_pp, eye_fraction, threshold_error, noise_rms, lsb=LSB):
    """Q of the worse level: the half eye less the residual threshold, over the rms noise.

    All in photocurrent at the TIA input; eye_fraction is the eye's share of signal_pp."""
    if noise_rms <= 0:
        raise MeasureError("the noise must be positive")
    code, residual = trim(threshold_error, signal_pp, lsb)
    return (eye_fraction * signal_pp / 2 - abs(residual)) / noise_rms


def slicer_overdrive(signal_pp, eye_fraction, threshold_error, noise_rms, zt0, lsb=LSB):
    """Vod = (eye_fraction Ipp / 2 - |residual| - Q_TARGET In) Zt0, the worse level's overdrive at the slicer.

    The noise is subtracted. The bits that err at the target ratio are those that noise has pushed
    Q_TARGET sigma towards the threshold, and these are also the slowest decisions: a level meets
    the ratio with both limits only if P(In > margin - Vmin / Zt0) stays at the target."""
    code, residual = trim(threshold_error, signal_pp, lsb)
    return (eye_fraction * signal_pp / 2 - abs(residual) - Q_TARGET * noise_rms) * zt0


def sensitivity(eye_fraction, threshold_error, noise_rms, lsb=LSB, grid=SIGNAL_GRID, zt0=None, window=None,
                transfer=None):
    """The least photocurrent (pp) above which every level of the grid reaches Q_TARGET.

    The trim steps make Q jump with the signal, so a level that reaches Q_TARGET below a failing
    one is not counted. With a DecisionWindow (and the transimpedance zt0), a level whose slicer
    overdrive needs longer than the window to decide fails as well. The overdrive is taken at the
    post-amplifier's input; transfer, where given, carries it to the comparator's input."""
    if not eye_fraction <= 1.5:
        raise MeasureError(f"eye fraction {eye_fraction} is not a plausible share of the signal")
    if eye_fraction <= 0:
        raise NotReached(f"the eye is closed (fraction {eye_fraction:.4g} of the signal): no level meets the target")
    if window is not None and not (zt0 and zt0 > 0):
        raise MeasureError("a decision window needs the transimpedance")

    def reaches(level):
        if q_factor(level, eye_fraction, threshold_error, noise_rms, lsb) < Q_TARGET:
            return False
        if window is None:
            return True
        overdrive = slicer_overdrive(level, eye_fraction, threshold_error, noise_rms, zt0, lsb)
        return window.in_time(transfer(overdrive) if transfer else overdrive)

    reached = np.array([reaches(level) for level in grid])
    if not reached[-1]:
        raise NotReached(f"no level up to {grid[-1] * 1e6:.4g} uA pp meets the target")
    failing = np.nonzero(~reached)[0]
    return float(grid[0] if failing.size == 0 else grid[failing[-1] + 1])


# POST-AMPLIFIER

def fit_one_pole(frequency, response):
    """Least-squares fit of A0 and wp to H(s) = A0 / (1 + s/wp), each point weighted by |H|.

    1/H = b0 + b1 s is linear in b0 and b1 (reciprocal_fit); returns (A0, wp in rad/s)."""
    b0, b1 = reciprocal_fit(frequency, response, 1, "a one-pole fit")
    if b0 <= 0 or b1 <= 0:
        raise MeasureError("the response does not fit a stable one-pole gain")
    return 1 / b0, b0 / b1


@dataclass
class LimitingStage:
    """lim(t) = P(f(x(t))): the post-amplifier's DC transfer curve f, from a sweep at the same corner,
    followed by one pole P(s) = 1 / (1 + s/wp) of unit DC gain.

    x is the TIA difference tia_out - ref_out and lim is lim_p - lim_n, both in V. Outside the swept
    inputs f holds its end values, as a limiter does."""

    inputs: np.ndarray  # x of the sweep, V, rising
    outputs: np.ndarray  # f(x), V
    pole: float  # wp, rad/s

    def __post_init__(self):
        self.inputs = np.asarray(self.inputs, dtype=float)
        self.outputs = np.asarray(self.outputs, dtype=float)
        if self.inputs.ndim != 1 or self.inputs.size < 3 or self.inputs.shape != self.outputs.shape:
            raise MeasureError("the transfer curve needs three or more (input, output) points")
        if not (np.all(np.isfinite(self.inputs)) and np.all(np.isfinite(self.outputs))):
            raise MeasureError("the transfer curve holds a value that is not finite")
        if np.any(np.diff(self.inputs) <= 0):
            raise MeasureError("the transfer curve's inputs do not rise")
        if self.outputs[-1] <= self.outputs[0]:
            raise MeasureError("the transfer curve does not rise from its first input to its last")
        if not (math.isfinite(self.pole) and self.pole > 0):
            raise MeasureError(f"a pole of {self.pole:.3g} rad/s is not a stable pole")

    def curve(self, x):
        return np.interp(x, self.inputs, self.outputs)

    def gain(self, x, step=1e-3):
        """Small-signal gain df/dx at x, from the curve over x +- step."""
        return float((self.curve(x + step) - self.curve(x - step)) / (2 * step))

    def overdrive(self, anchor, x):
        """The smaller output step of the two for an input step of x either way from anchor."""
        if x <= 0:
            return self.gain(anchor) * x
        centre = float(self.curve(anchor))
        return float(min(self.curve(anchor + x) - centre, centre - self.curve(anchor - x)))

    def respond(self, time, x):
        """P(s) driven by f(x), x sampled on a rising time grid and linear between samples; the
        output starts settled at f(x[0])."""
        time = np.asarray(time, dtype=float)
        drive = self.curve(np.asarray(x, dtype=float))
        if time.ndim != 1 or time.size < 2 or time.shape != drive.shape or np.any(np.diff(time) <= 0):
            raise MeasureError("the post-amplifier needs a rising time grid and one input a point")
        step = np.diff(time)
        decay = np.exp(-step * self.pole)
        # Exact for a drive linear over each step: y1 = a y0 + u1 - a u0 - (u1 - u0)(1 - a)/(wp dt)
        lag = (1 - decay) / (self.pole * step)
        output = np.empty_like(drive)
        output[0] = drive[0]
        for index in range(1, drive.size):
            a = decay[index - 1]
            change = drive[index] - drive[index - 1]
            output[index] = a * output[index - 1] + drive[index] - a * drive[index - 1] - change * lag[index - 1]
        return output


def input_referred_noise(tia_noise, post_amplifier_noise, comparator_noise, gain):
    """Noise at the post-amplifier's input, V rms: the TIAs' and the post-amplifier's own, and the
    comparator's divided by the post-amplifier's gain, added as powers."""
    if gain <= 0:
        raise MeasureError(f"a post-amplifier gain of {gain:.3g} does not pass the signal")
    parts = list(tia_noise) + [post_amplifier_noise, comparator_noise / gain]
    if any(part < 0 for part in parts):
        raise MeasureError("a noise part is negative")
    return math.sqrt(sum(part**2 for part in parts))


def slicer_response(tia, stage, points, anchor_current, anchor_input, stop, step=5e-12):
    """The comparator's input for a piecewise-linear photocurrent: the two-pole TIA, placed on the
    post-amplifier's transfer curve so that anchor_current gives anchor_input, then the stage.

    Returns a function of time, from a grid of the given step from 0 to stop."""
    if not stop > step > 0:
        raise MeasureError("the slicer response needs a positive step shorter than its span")
    grid = np.arange(0.0, stop + step, step)
    tia_difference = anchor_input + pwl_response(tia, points, grid) - tia.zt0 * anchor_current
    output = stage.respond(grid, tia_difference)

    def response(times):
        times = np.asarray(times, dtype=float)
        if times.size and (times.min() < grid[0] or times.max() > grid[-1]):
            raise MeasureError("an instant lies outside the slicer response's span")
        return np.interp(times, grid, output)

    return response
