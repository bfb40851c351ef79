# ============================================================================
# model.py  Offset, trim, gain, settling and noise of the channel
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize, signal

from hailux.measure import settling_time

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# ----------------------------------------------------------------------------
# Pre-trim offset
# ----------------------------------------------------------------------------


def pelgrom_sigma(mismatch_vm, width_um, length_um):
    """Threshold mismatch sigma (V) of one device of W x L from its A_VT (V um).

    Pelgrom, Duinmaijer and Welbers, "Matching Properties of MOS
    Transistors", IEEE JSSC 1989, section II.
    """
    return mismatch_vm / math.sqrt(width_um * length_um)


def pretrim_sigma(pair_sigma, load_sigma, load_to_pair_gm, dac_sigma, feedback):
    """Output-referred sigma (V) of the pre-trim offset.

    The pair's and the load's threshold mismatch add in power at the input,
    the load's scaled by its gm over the pair's, together with the DAC's
    mismatch already referred to the input. The output sees the input offset
    with the noise gain 1 / feedback.
    """
    input_sigma = math.sqrt(pair_sigma ** 2 + (load_to_pair_gm * load_sigma) ** 2 + dac_sigma ** 2)
    return input_sigma / feedback


# ----------------------------------------------------------------------------
# Trim DAC and SAR search
# ----------------------------------------------------------------------------
# Code c steers c units into TRIMA and 31 - c into TRIMB, and the half unit
# enters TRIMB through the search and TRIMA in the sample, while 15.75 units
# leave each midpoint. The current into TRIMA less that into TRIMB is
# therefore (2 c - 31.5) units in a trial and one unit more in the sample,
# and current into TRIMA raises OUT. One code moves two units, which is one
# trim step, so the sample lies half a step above the trial at its code.

TRIM_BITS = 5
TRIM_MIDDLE = 16
TRIM_CENTRE = 15.75          # code at which a trial's steered current is balanced
HALF_SHIFT = 0.5             # sample over trial at the same code, in steps


def trim_imbalance_units(code, half=False):
    """Current into TRIMA less that into TRIMB, in DAC units.

    half is True with the half unit in TRIMA, as in the sample.
    """
    return 2.0 * code - 2.0 * TRIM_CENTRE + (2.0 * HALF_SHIFT if half else 0.0)


def trim_step_at(step_ref, temp_ref_c, temp_c):
    """Trim step at temp_c, proportional to absolute temperature.

    The unit current is fixed while the weak-inversion pair's gm is
    I / (n UT), so the input-referred step goes as UT.
    """
    return step_ref * (temp_c + KELVIN) / (temp_ref_c + KELVIN)


def output_at_code(pre_offset, step, code, half=False):
    """Output offset (V) at a trim code, from the pre-trim offset at code 16.

    The pre-trim offset is a trial's, with the half unit in TRIMB, and half
    is True for the sample's, with the half unit in TRIMA.
    """
    shift = HALF_SHIFT if half else 0.0
    return pre_offset + (np.asarray(code) - TRIM_MIDDLE + shift) * step


def sar_search(pre_offset, step, comparator_offset=0.0, trial_error=None, half_shift=None):
    """The 5-bit search of the controller, for arrays of columns.

    Each bit from the top is tried set and cleared when the comparator sees
    the trial's OUT above VCM plus its own offset. trial_error, when given,
    holds one error for each trial from the top bit down (shape (5, ...)),
    added to the trial's level alone, and half_shift the sample's level over
    the trial's at the same code, in place of half a step. Returns (code,
    residual), the residual being the sample's output offset at the final
    code (in the unit of the offsets).
    """
    pre_offset = np.asarray(pre_offset, dtype=float)
    step = np.broadcast_to(np.asarray(step, dtype=float), pre_offset.shape)
    threshold = np.broadcast_to(np.asarray(comparator_offset, dtype=float), pre_offset.shape)
    code = np.zeros(pre_offset.shape, dtype=int)
    for index, bit in enumerate(reversed(range(TRIM_BITS))):
        trial = code | (1 << bit)
        level = output_at_code(pre_offset, step, trial)
        if trial_error is not None:
            level = level + np.asarray(trial_error, dtype=float)[index]
        code = np.where(level > threshold, code, trial)
    if half_shift is None:
        return code, output_at_code(pre_offset, step, code, half=True)
    return code, output_at_code(pre_offset, step, code) + np.asarray(half_shift, dtype=float)


def beyond_reach(code, residual, step, comparator_offset=0.0):
    """True where the search ended on an end code without reaching the band.

    A search that worked leaves the sample's residual within half a step of
    the comparator's threshold.
    """
    low = residual < comparator_offset - HALF_SHIFT * step
    high = residual > comparator_offset + HALF_SHIFT * step
    top = (1 << TRIM_BITS) - 1
    return ((code == 0) & high) | ((code == top) & low)


# ----------------------------------------------------------------------------
# Static gain
# ----------------------------------------------------------------------------


def closed_loop_gain(ideal_gain, loop_dc_gain):
    """Gain with a finite loop gain, ideal_gain T / (1 + T)."""
    return ideal_gain * loop_dc_gain / (1.0 + loop_dc_gain)


def gain_error(loop_dc_gain):
    """Relative static gain error 1 / (1 + T)."""
    return 1.0 / (1.0 + loop_dc_gain)


# ----------------------------------------------------------------------------
# Loop and settling
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Loop:
    """Amplify-phase loop of the stage.

    The loop gain is T(s) = T0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), with
    wp1 = w_unity / T0, so w_unity is the asymptote of the integrator part.
    A pole or zero of None is absent. The slew rate is the tail current over
    the Miller capacitor. The nulling resistor in series with the Miller
    capacitor turns the feedthrough zero into a left-half-plane one (High
    Gain Low Power Operational Amplifier Design and Compensation Techniques,
    section 2.4.2), which near the crossover lowers the closed loop's
    dominant pole to about w_c / (1 + w_c / w_z).
    """

    dc_gain: float
    unity_hz: float
    pole2_hz: float | None
    zero_hz: float | None
    feedback: float
    slew_v_per_s: float


def loop_gain(loop, frequency):
    """Complex loop gain at the given frequencies (Hz)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    pole1 = loop.unity_hz / loop.dc_gain
    value = loop.dc_gain / (1 + s / (2 * np.pi * pole1))
    if loop.zero_hz is not None:
        value = value * (1 + s / (2 * np.pi * loop.zero_hz))
    if loop.pole2_hz is not None:
        value = value / (1 + s / (2 * np.pi * loop.pole2_hz))
    return value


def crossover(loop):
    """Frequency (Hz) at which the loop gain falls through one."""
    frequency = np.logspace(math.log10(loop.unity_hz) - 3, math.log10(loop.unity_hz) + 3, 6001)
    magnitude = np.abs(loop_gain(loop, frequency))
    if magnitude[0] < 1:
        raise ValueError("the loop gain does not fall through one near its unity asymptote")
    return measured_crossover(frequency, magnitude)


def phase_margin(loop):
    """Phase margin (degrees) at the crossover."""
    return 180.0 + float(np.degrees(np.angle(loop_gain(loop, crossover(loop)))))


def measured_crossover(frequency, loop):
    """First frequency (Hz) at which a measured loop gain falls through one."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(loop))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 2:
        raise ValueError("frequency and loop gain must be 1-D and of equal length")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        raise ValueError("the loop gain never falls through one")
    index = falls[0]
    x0, x1 = np.log(frequency[index]), np.log(frequency[index + 1])
    y0, y1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
    return float(np.exp(x0 - y0 * (x1 - x0) / (y1 - y0)))


def fit_loop(frequency, loop, dc_gain, crossover_hz, span=3.0):
    """Unity asymptote, second pole and zero of a measured loop gain.

    The loop of the Loop class is fitted to the measured one in magnitude
    and phase from crossover / span to crossover x span, with the DC gain
    given. Returns a dict with unity_hz, pole2_hz, zero_hz and the fit's rms
    errors in dB and degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    band = (frequency >= crossover_hz / span) & (frequency <= crossover_hz * span)
    if np.count_nonzero(band) < 8:
        raise ValueError("fewer than 8 points of the loop gain near its crossover")
    frequency, loop = frequency[band], loop[band]

    def trial(logs):
        unity, pole2, zero = np.exp(logs)
        return Loop(dc_gain, unity, pole2, zero, 1.0, 1.0)

    def residual(logs):
        ratio = np.log(loop_gain(trial(logs), frequency) / loop)
        return np.concatenate([ratio.real, ratio.imag])

    start = np.log([crossover_hz, 20 * crossover_hz, 5 * crossover_hz])
    lower = np.log([crossover_hz / 10, crossover_hz / 2, crossover_hz / 2])
    upper = np.log([crossover_hz * 10, crossover_hz * 1e4, crossover_hz * 1e4])
    result = optimize.least_squares(residual, start, bounds=(lower, upper), x_scale=1.0)
    if not result.success:
        raise ValueError(f"the loop fit failed: {result.message}")
    unity, pole2, zero = np.exp(result.x)
    ratio = np.log(loop_gain(trial(result.x), frequency) / loop)
    return {
        "unity_hz": float(unity),
        "pole2_hz": float(pole2),
        "zero_hz": float(zero),
        "rms_db": float(np.sqrt(np.mean((20 / np.log(10) * ratio.real) ** 2))),
        "rms_deg": float(np.sqrt(np.mean(np.degrees(ratio.imag) ** 2))),
    }


def _state_space(loop):
    if loop.zero_hz is not None and loop.pole2_hz is None:
        raise ValueError("a loop with a zero needs its second pole, so that it stays strictly proper")
    omega_unity = 2 * np.pi * loop.unity_hz
    omega_pole1 = omega_unity / loop.dc_gain
    numerator = np.array([loop.dc_gain])
    denominator = np.array([1.0 / omega_pole1, 1.0])
    if loop.zero_hz is not None:
        numerator = np.polymul(numerator, [1.0 / (2 * np.pi * loop.zero_hz), 1.0])
    if loop.pole2_hz is not None:
        denominator = np.polymul(denominator, [1.0 / (2 * np.pi * loop.pole2_hz), 1.0])
    return signal.tf2ss(numerator, denominator)


def step_response(loop, step, duration, imbalance=0.0, points=None):
    """Output of the stage after an output step of `step` volts.

    The first stage is a differential pair in weak inversion whose output
    current is I tanh(v / V_L), with V_L = I / gm (Gray, Hurst, Lewis and
    Meyer, "Analysis and Design of Analog Integrated Circuits", 5th ed.,
    section 3.5). Its slope at balance is the loop's gm, and its limit gives
    the slew rate, so V_L = feedback x slew / w_unity. The rest of the loop is
    linear, T(s) / gm referred to the pair's current.

    `imbalance` is the trim current into TRIMA less that into TRIMB over the
    tail current. The pair then rests off balance, which lowers its gm by
    1 - x^2, and the upper device on the sinking side can't carry less than
    nothing, which cuts the slew current towards it by twice the trim
    current on that side.

    Returns (time, out) with out starting at 0 and ending near
    step T0 / (1 + T0).
    """
    a, b, c, _ = _state_space(loop)
    b = b[:, 0]
    c = c[0]
    omega_unity = 2 * np.pi * loop.unity_hz
    linear = loop.feedback * loop.slew_v_per_s / omega_unity
    scale = linear / loop.feedback
    rest = math.atanh(-imbalance)
    top = 1.0 + min(imbalance, 0.0)
    bottom = -1.0 + max(imbalance, 0.0)

    def drive(out):
        error = loop.feedback * (step - out) / linear
        return min(max(math.tanh(error + rest) + imbalance, bottom), top)

    def slope(_time, state):
        out = float(c @ state)
        return a @ state + b * scale * drive(out)

    if points is None:
        points = int(duration / 0.5e-9) + 1
    time = np.linspace(0.0, duration, points)
    solution = integrate.solve_ivp(slope, (0.0, duration), np.zeros(a.shape[0]), method="LSODA",
                                   t_eval=time, rtol=1e-8, atol=1e-12, max_step=duration / 2000)
    if not solution.success:
        raise RuntimeError(f"step response failed: {solution.message}")
    return time, c @ solution.y


def settle_time(loop, step, band, duration, imbalance=0.0):
    """Time (s) from the step to the last exit from +-band of the final value."""
    time, out = step_response(loop, step, duration, imbalance)
    return settling_time(time, out, 0.0, band)


def single_pole_settle(unity_hz, slew_v_per_s, step, band):
    """Closed form of settle_time for T(s) = w/s and a tanh pair.

    With e the output error and V = slew / w, de/dt = -slew tanh(e / V),
    whose solution is sinh(e / V) = sinh(e0 / V) exp(-w t).
    """
    omega = 2 * np.pi * unity_hz
    linear = slew_v_per_s / omega
    return math.log(math.sinh(step / linear) / math.sinh(band / linear)) / omega


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
# Estimates of sampled noise power (V^2); ngspice has no periodic noise
# analysis, so the phases are taken apart and the noise bandwidth of a
# single-pole loop is pi/2 times its crossover.


def kt_over_c(capacitance, temp_c):
    """Noise power kT/C sampled on a capacitor."""
    return BOLTZMANN * (temp_c + KELVIN) / capacitance


def loop_noise(input_density, crossover_hz, noise_gain=1.0):
    """Output noise power of an OTA of white input density (V^2/Hz) in a loop."""
    return input_density * noise_gain ** 2 * math.pi / 2 * crossover_hz


@dataclass(frozen=True)
class NoiseTerms:
    """Input-referred noise of one sample (V^2 each)."""

    reset_ktc: float
    reset_ota: float
    amplify_ota: float

    @property
    def total(self):
        return self.reset_ktc + self.reset_ota + self.amplify_ota


def sample_noise(input_density, sampling_cap, reset_crossover_hz, amplify_crossover_hz,
                 feedback, gain, temp_c):
    """Noise of one sample referred to the column input.

    The reset phase leaves kT/CS and the OTA's noise in unity feedback on CS,
    both of which the amplify phase carries to OUT as a column signal. The
    amplify phase adds the OTA's noise with the noise gain 1 / feedback,
    referred to the input by the stage's gain.
    """
    return NoiseTerms(
        reset_ktc=kt_over_c(sampling_cap, temp_c),
        reset_ota=loop_noise(input_density, reset_crossover_hz),
        amplify_ota=loop_noise(input_density, amplify_crossover_hz, 1.0 / feedback) / gain ** 2,
    )
