"""Equations of the error and noise model, block by block, in SI units.

Amplitudes are peak volts unless a name says rms or dBV. Levels in dBV are of
the rms value, as the benches print them.
"""

import math

import numpy as np
from scipy.optimize import curve_fit
from scipy.stats import norm


class FitError(RuntimeError):
    pass


# LEVELS

def dbv(peak):
    """RMS level in dBV of a sine of the given peak."""
    if not peak > 0:
        raise FitError(f"amplitude {peak} has no level")
    return 20 * math.log10(peak / math.sqrt(2))


def peak_of(level_dbv):
    return math.sqrt(2) * 10 ** (level_dbv / 20)


def db(ratio):
    if not ratio > 0:
        raise FitError(f"ratio {ratio} has no gain")
    return 20 * math.log10(ratio)


def worst(values, key=abs):
    """The value that key makes largest, the first of equals; values must not be empty."""
    values = list(values)
    if not values:
        raise FitError("no values to pick the worst of")
    best = values[0]
    for value in values[1:]:
        if key(value) > key(best):
            best = value
    return best


# ONE-POLE STAGES (FOLLOWER, IF LOAD, DRIVER)

def one_pole(frequency, gain, pole):
    """H(f) = gain / (1 + j f / pole)."""
    return gain / (1 + 1j * np.asarray(frequency, float) / pole)


def fit_one_pole(frequency, response, tolerance_db=1.0):
    """gain and pole (Hz) of a one-pole fit to a complex response, and its worst error in dB."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if len(frequency) < 4 or len(frequency) != len(response):
        raise FitError("too few points for a one-pole fit")

    def stacked(f, gain, log_pole):
        h = one_pole(f, gain, 10 ** log_pole)
        return np.concatenate((h.real, h.imag))

    weight = np.concatenate((np.abs(response), np.abs(response)))
    start = (response[0].real, math.log10(frequency[len(frequency) // 2]))
    try:
        (gain, log_pole), _ = curve_fit(stacked, frequency,
                                        np.concatenate((response.real, response.imag)),
                                        p0=start, sigma=weight, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"one-pole fit failed ({error})") from error
    pole = 10 ** log_pole
    error_db = np.abs(20 * np.log10(np.abs(one_pole(frequency, gain, pole)) / np.abs(response)))
    if not np.all(np.isfinite(error_db)) or error_db.max() > tolerance_db:
        raise FitError(f"one-pole fit misses by {np.nanmax(error_db):.2f} dB")
    return gain, pole, float(error_db.max())


# FOLLOWER STATIC NONLINEARITY

def fit_cubic(x, y, center, span):
    """c1 and c3 of y = c0 + c1 u + c2 u^2 + c3 u^3, u = x - center, over |u| <= span."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    inside = np.abs(x - center) <= span
    if inside.sum() < 6:
        raise FitError(f"{inside.sum()} points within {span} V of {center} V, too few for a cubic")
    coefficients = np.polyfit(x[inside] - center, y[inside], 3)
    c3, _, c1, _ = coefficients
    if c1 == 0:
        raise FitError("cubic fit has no linear term")
    return float(c1), float(c3)


def cubic_compression(c1, c3, amplitude):
    """Fundamental out over c1 times amplitude in, for y = c1 u + c3 u^3 driven by a sine."""
    return 1 + 0.75 * (c3 / c1) * amplitude ** 2


# MIXER CORE COMPRESSION

def soft_clip(v, limit, sharpness, expansion=0.0):
    """Unit-slope soft clip with an optional cubic rise.

    v (1 + e v^2) / (1 + |v / limit|^p)^(1/p); a large p is a hard clip, and e
    follows a core whose gain first rises with level.
    """
    v = np.asarray(v, float)
    return v * (1 + expansion * v ** 2) / (1 + np.abs(v / limit) ** sharpness) ** (1 / sharpness)


def core_compression(rf_peak, limit, sharpness, expansion=0.0):
    """IF out over its small-signal value for a differential RF sine of the given peak."""
    return first_harmonic(lambda v: soft_clip(v, limit, sharpness, expansion), rf_peak) / rf_peak


def fit_compression(rf_peaks, relative_gains):
    """limit (V), sharpness and expansion (1/V^2) of core_compression fitted to stepped
    gains over the first, and the fit's worst miss in dB."""
    rf_peaks = np.asarray(rf_peaks, float)
    relative_gains = np.asarray(relative_gains, float)
    if len(rf_peaks) < 4 or len(rf_peaks) != len(relative_gains):
        raise FitError("too few RF steps for the compression fit")

    def curve(peaks, limit, sharpness, expansion):
        return np.array([core_compression(a, limit, sharpness, expansion) for a in peaks])

    try:
        (limit, sharpness, expansion), _ = curve_fit(
            curve, rf_peaks, relative_gains, p0=(0.3, 3.0, 0.0),
            bounds=((0.01, 0.5, 0.0), (5.0, 50.0, 50.0)), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"compression fit failed ({error})") from error
    fitted = curve(rf_peaks, limit, sharpness, expansion)
    residual = np.abs(20 * np.log10(fitted / relative_gains)).max()
    return float(limit), float(sharpness), float(expansion), float(residual)


def central_slope(x, y):
    """dy/dx at x = 0 from the two neighbouring points."""
    x = np.asarray(x, float)
    middle = int(np.argmin(np.abs(x)))
    if middle == 0 or middle == len(x) - 1:
        raise FitError("the sweep does not straddle zero")
    return float((y[middle + 1] - y[middle - 1]) / (x[middle + 1] - x[middle - 1]))


def first_harmonic(function, amplitude, points=512):
    """Peak of the first harmonic of function(amplitude sin theta)."""
    theta = 2 * math.pi * (np.arange(points) + 0.5) / points
    return float(2 * np.mean(function(amplitude * np.sin(theta)) * np.sin(theta)))


# LOAD

def mean_admittance(levels, admittance, lo_wave):
    """Output admittance at the IF averaged over one LO period.

    Half way through each LO edge both devices of a quad pair conduct and tie
    OUTP to OUTN, so the outputs see more than the load alone.
    """
    levels = np.asarray(levels, float)
    admittance = np.asarray(admittance, complex)
    wave = np.asarray(lo_wave, float)
    if wave.min() < levels.min() or wave.max() > levels.max():
        raise FitError("the LO swing runs outside the admittance sweep")
    return complex(np.mean(np.interp(wave, levels, admittance.real))
                   + 1j * np.mean(np.interp(wave, levels, admittance.imag)))


# SWITCHING

def switching_function(vlo, knee, cubic, offset):
    """Share of the RF current that the quad steers to OUTP, from -1 to 1.

    tanh(u + c u^3) with u = (vlo - offset) / knee; the cubic term follows the
    slow start of the steering where the quad pairs run at low overdrive.
    """
    u = (np.asarray(vlo, float) - offset) / knee
    return np.tanh(u + cubic * u ** 3)


def fit_switching(vlo, share):
    """knee (V), cubic term and offset (V) of switching_function fitted to the steered share."""
    try:
        (knee, cubic, offset), _ = curve_fit(switching_function, vlo, share, p0=(0.2, 0.5, 0.0),
                                             bounds=((1e-3, 0, -0.2), (2, 20, 0.2)), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"switching fit failed ({error})") from error
    residual = np.abs(switching_function(vlo, knee, cubic, offset) - share).max()
    return float(knee), float(cubic), float(offset), float(residual)


def fundamental(samples):
    """Peak amplitude of the first harmonic of one period of evenly spaced samples."""
    samples = np.asarray(samples, float)
    if len(samples) < 8:
        raise FitError("too few samples in the period")
    theta = 2 * math.pi * np.arange(len(samples)) / len(samples)
    return float(2 * abs(np.mean(samples * np.exp(-1j * theta))))


def switching_gain(share_in_time):
    """Conversion of the switching function over one LO period: half its fundamental.

    A square wave from -1 to 1 has the fundamental 4/pi, so an ideal quad gives 2/pi.
    """
    return fundamental(share_in_time) / 2


# CHAIN

def core_gain(parameters):
    """Small-signal conversion of the mixer core, RF differential to OUTP, V/V.

    The RF pair's transconductance at the RF, half the fundamental of the
    switching function, and the output impedance averaged over the LO period.
    """
    p = parameters
    return p["pair_gm"] * p["pair_rf_factor"] * p["switching_gain"] * p["output_impedance"]


def rf_amplitude(probe_peak, parameters):
    """Differential RF peak at the pair gates for a probe sine of the given peak."""
    p = parameters
    return p["follower_gain"] * probe_peak * cubic_compression(p["follower_c1"], p["follower_c3"],
                                                               probe_peak)


def if_amplitude(probe_peak, parameters):
    """IF peak at IFOUT for a probe sine of the given peak (the large-signal chain).

    The stepped run measures the core and the driver together, so their
    compression is one soft clip on the RF at the gates.
    """
    p = parameters
    rf = rf_amplitude(probe_peak, p)
    if rf > 1.05 * p["steps_top_v"]:
        raise FitError(f"RF of {rf:.3f} V lies beyond the stepped run's {p['steps_top_v']:.3f} V")
    return (core_gain(p) * p["driver_gain"] * rf
            * core_compression(rf, p["core_limit"], p["core_sharpness"], p["core_expansion"]))


def conversion_gain(parameters):
    """Small-signal conversion gain, probe to IFOUT, V/V."""
    p = parameters
    return p["follower_gain"] * core_gain(p) * p["driver_gain"]


def gain_db(parameters, level_dbv):
    """Conversion gain in dB at one probe level."""
    peak = peak_of(level_dbv)
    return db(if_amplitude(peak, parameters) / peak)


def gain_curve(parameters, levels_dbv):
    """Conversion gain in dB at each probe level."""
    return np.array([gain_db(parameters, level) for level in levels_dbv])


def compression_point(parameters, start_dbv, step_db=0.1, stop_dbv=10.0):
    """Lowest probe level above start_dbv where the gain has moved 1 dB from its value there,
    and whether the walk stopped short of it at the top of the stepped run instead.

    The walk stops at the first step that moves 1 dB either way, so the
    equations are never taken far past the point. Where the RF at the gates
    would pass the largest step of the stepped run first, the walk stops
    there, which bounds the point from below.
    """
    reference = gain_db(parameters, start_dbv)
    previous_level, previous_moved = start_dbv, 0.0
    level = start_dbv
    while level < stop_dbv:
        level += step_db
        if rf_amplitude(peak_of(level), parameters) > parameters["steps_top_v"]:
            return float(previous_level), True
        moved = abs(gain_db(parameters, level) - reference)
        if moved >= 1.0:
            share = (1.0 - previous_moved) / (moved - previous_moved)
            return float(previous_level + share * (level - previous_level)), False
        previous_level, previous_moved = level, moved
    raise FitError(f"gain never moved 1 dB from {start_dbv:.1f} up to {stop_dbv:.1f} dBV")


def noise_floor(parameters, noise_rms):
    """Probe level (dBV) whose IF at IFOUT equals the output noise."""
    return 20 * math.log10(noise_rms / conversion_gain(parameters))


def linear_range(parameters, noise_rms):
    """Bottom and top (dBV) of the linear range, the range in dB, and whether the top
    stopped at the largest step of the stepped run.

    The bottom is the probe level whose IF equals the output noise; the top is
    where the gain first moves 1 dB from its value at the bottom.
    """
    bottom = noise_floor(parameters, noise_rms)
    top, capped = compression_point(parameters, bottom)
    return bottom, top, top - bottom, capped


# LO FEEDTHROUGH

def lo_feedthrough(transfer_at_lo, lo_fundamental_peak):
    """LO level at IFOUT in dBV from the LO-to-IFOUT transfer at the crossing."""
    return dbv(abs(transfer_at_lo) * lo_fundamental_peak)


def wire_impedance(frequency, resistance, inductance):
    """Impedance of one bench connection, a resistor in series with an inductor."""
    return resistance + 2j * math.pi * frequency * inductance


def lo_state_mean(transfer_high, transfer_low):
    """Transfer at the LO of a path that runs through the switching quad.

    The part of the path that flips sign with the LO is commutated to DC and
    twice the LO, so only the mean of the two LO states reaches IFOUT at the
    LO itself.
    """
    return (complex(transfer_high) + complex(transfer_low)) / 2


def bounce_at_ifout(ground_current, ground_wire, ground_transfer,
                    supply_current, supply_wire, supply_transfer):
    """LO phasor at IFOUT from the chip's LO currents through its ground and supply wires.

    The current that leaves by GNDL lifts GNDL by its wire's impedance times
    that current, and the current drawn through VDD pulls VDD down by the
    same rule. Each bounce reaches IFOUT through its own transfer at the LO.
    """
    return (ground_transfer * ground_wire * ground_current
            - supply_transfer * supply_wire * supply_current)


def offset_current_sigma(follower_sigma, pair_sigma, gm):
    """Sigma of the DC imbalance dI of the RF pair that the quad commutates, OUTP = I + dI s(t).

    The follower pair's differential offset and the RF pair's own
    input-referred offset come from different devices, so they add in power
    at the pair gates.
    """
    return abs(gm) * math.hypot(follower_sigma, pair_sigma)


def pair_offset(imbalance, gm, follower_offset):
    """Input-referred offset of the RF pair alone, from the imbalance with the followers on."""
    if gm == 0:
        raise FitError("no transconductance to refer the imbalance to")
    return imbalance / gm - follower_offset


def commutated_at_lo(imbalance, steering):
    """Peak of the LO current at OUTP: dI times the fundamental of the steering over a period."""
    return abs(imbalance) * fundamental(steering)


def lo_from_imbalance(imbalance, steering, transimpedance):
    """LO peak at IFOUT from an imbalance dI through the output transimpedance at the LO."""
    return abs(transimpedance) * commutated_at_lo(imbalance, steering)


def rms_about_zero(values):
    """RMS about zero over the samples, the sigma of an offset whose mean over mismatch is zero."""
    values = np.asarray(values, float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise FitError(f"{len(values)} usable samples, too few for a sigma")
    return float(np.sqrt(np.mean(values ** 2)))


def rms_over_mismatch(nominal_peak, mismatch_peak_sigma):
    """RMS over the samples of the LO peak at IFOUT.

    The mismatch term is zero in the mean, so it adds to the nominal in power
    whatever the phase between them.
    """
    return math.hypot(abs(nominal_peak), mismatch_peak_sigma)


def worst_factor(count):
    """Median of the largest |z| among count draws of a standard normal z.

    It solves (2 Phi(k) - 1)^count = 1/2, so half of all sets of count
    samples have a worse one.
    """
    if count < 1:
        raise FitError(f"no worst of {count} samples")
    return float(norm.ppf((1 + 0.5 ** (1 / count)) / 2))


def worst_over_mismatch(nominal_peak, mismatch_peak_sigma, count):
    """LO peak at IFOUT of the worst of count samples, nominal added in power."""
    return math.hypot(abs(nominal_peak), worst_factor(count) * mismatch_peak_sigma)


# NOISE

def fold_weight(harmonic):
    """Power weight of one sideband of an odd LO harmonic: (2 / (n pi))^2."""
    if harmonic < 1 or harmonic % 2 == 0:
        raise FitError(f"harmonic {harmonic} is not odd")
    return (2 / (harmonic * math.pi)) ** 2


def fold_tail(harmonics):
    """Weight left beyond the listed harmonics, both sidebands; all odd harmonics add to 1."""
    return 1 - sum(2 * fold_weight(n) for n in harmonics)


def folded_factor(shape, harmonics):
    """Sum over the odd harmonics of weight times shape at both sidebands, plus the tail.

    shape maps (n, -1 or +1) to the source's output density squared at
    n f_LO - f_IF or n f_LO + f_IF over its value at f_IF, at the same output
    impedance. A white source has shape 1 everywhere and a factor of 1.
    """
    total = 0.0
    for n in harmonics:
        total += fold_weight(n) * (shape[(n, -1)] + shape[(n, +1)])
    last = harmonics[-1]
    return total + fold_tail(harmonics) * (shape[(last, -1)] + shape[(last, +1)]) / 2


def device_noise(held_a, held_b, balanced, factor):
    """Output noise power of one source with the quad switching.

    The part that a balanced quad passes reaches the IF directly; the rest of
    the held-state mean is commutated and arrives folded from the LO
    harmonics.
    """
    mean = (held_a + held_b) / 2
    direct = balanced
    commutated = max(mean - balanced, 0.0)
    return direct + commutated * factor, direct, commutated * factor


def input_density(output_density, gain):
    """Input-referred density at PROBE from the output density and the conversion gain."""
    return output_density / gain
