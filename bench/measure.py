"""Tone amplitudes and bench figures from ngspice wrdata files."""

import math
import os
import sys

import numpy as np

IF_WINDOW = 200e-9  # one period of the 5 MHz IF


class MeasureError(RuntimeError):
    pass


# WAVEFORM FILES

def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: no 'time' header line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable data ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape} does not match header {header}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


# SINGLE-BIN DFT

def clip(time, value, start, stop):
    """Samples inside [start, stop], with the end points interpolated."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return t, v


def tone(time, value, frequency, start, stop):
    """Peak amplitude of one frequency over [start, stop], a whole number of its periods."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"{frequency:g} Hz has {cycles:g} periods in the window, "
                           "not a whole number")
    t, v = clip(time, value, start, stop)
    phase = 2 * math.pi * frequency * t
    span = stop - start
    real = np.trapezoid(v * np.cos(phase), t) * 2 / span
    imag = np.trapezoid(v * np.sin(phase), t) * 2 / span
    return math.hypot(real, imag)


def tone_detrended(time, value, frequency, start, stop):
    """Peak amplitude of one frequency over whole periods, fitted together with a DC ramp.

    A DC level that drifts across the window leaks into a single-bin DFT by
    2 slope / omega whatever the window length, so the offset, the slope and
    the tone are fitted at once by least squares over the samples.
    """
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"{frequency:g} Hz has {cycles:g} periods in the window, "
                           "not a whole number")
    t, v = clip(time, value, start, stop)
    weight = np.zeros_like(t)
    weight[1:] += np.diff(t) / 2
    weight[:-1] += np.diff(t) / 2
    phase = 2 * math.pi * frequency * t
    basis = np.column_stack([np.ones_like(t), (t - start) / (stop - start),
                             np.cos(phase), np.sin(phase)])
    normal = basis.T @ (basis * weight[:, None])
    coefficients = np.linalg.solve(normal, basis.T @ (v * weight))
    return math.hypot(coefficients[2], coefficients[3])


def mean(time, value, start, stop):
    t, v = clip(time, value, start, stop)
    return np.trapezoid(v, t) / (stop - start)


def dbv(peak):
    """RMS level in dBV of a sine of the given peak amplitude."""
    if peak <= 0:
        raise MeasureError("zero amplitude has no level")
    return 20 * math.log10(peak / math.sqrt(2))


def db(ratio):
    if ratio <= 0:
        raise MeasureError("zero ratio has no gain")
    return 20 * math.log10(ratio)


# BENCH FIGURES

def windows(settle, count):
    return [(settle + k * IF_WINDOW, settle + (k + 1) * IF_WINDOW) for k in range(count)]


def conversion(wave, f_rf, f_if, start, stop):
    """Gain from the probe tone at PROBE to the IF tone at IFOUT."""
    time = wave["time"]
    probe = tone(time, wave["v(probe)"], f_rf, start, stop)
    output = tone(time, wave["v(ifout)"], f_if, start, stop)
    return probe, output


def chain(folder, settle, count=1, f_rf=135e6, f_lo=140e6):
    wave = read_wrdata(os.path.join(folder, "chain.dat"))
    start, stop = settle, settle + count * IF_WINDOW
    probe, output = conversion(wave, f_rf, f_lo - f_rf, start, stop)
    supply = mean(wave["time"], wave["idd"], start, stop)
    level = mean(wave["time"], wave["v(ifout)"], start, stop)
    return {"gain_db": db(output / probe), "idd_ma": supply * 1e3,
            "probe_dbv": dbv(probe), "if_dbv": dbv(output), "ifout_dc_v": level}


def compression(levels, gains, small_count=3):
    """Probe level where the gain falls 1 dB under its small-signal value.

    levels and gains are per window in rising order; the first small_count
    windows set the small-signal gain.
    """
    levels = np.asarray(levels, float)
    gains = np.asarray(gains, float)
    if len(levels) != len(gains) or len(levels) <= small_count:
        raise MeasureError("too few compression steps")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("probe levels do not rise from step to step")
    target = np.mean(gains[:small_count]) - 1.0
    for k in range(small_count, len(gains)):
        if gains[k] <= target:
            g0, g1 = gains[k - 1], gains[k]
            x0, x1 = levels[k - 1], levels[k]
            return x0 + (target - g0) * (x1 - x0) / (g1 - g0)
    raise MeasureError(f"gain never fell 1 dB (last step {gains[-1] - target - 1:+.2f} dB "
                       f"at {levels[-1]:.1f} dBV)")


def held_windows(first_stop, hold, count):
    """The last IF window of the first level and of each later held level."""
    if count < 1 or hold < IF_WINDOW or first_stop < IF_WINDOW:
        raise MeasureError("each level must last at least one IF window")
    ends = [first_stop + k * hold for k in range(count)]
    return [(end - IF_WINDOW, end) for end in ends]


def held_levels(wave, first_stop, hold_periods, count, f_rf=135e6, f_lo=140e6):
    """Probe level and conversion gain at the end of every held level.

    The IF tone is fitted with a DC ramp, because the output DC still drifts
    while the bias lines recharge after a step.
    """
    time = wave["time"]
    levels, gains = [], []
    for start, stop in held_windows(first_stop, hold_periods / f_rf, count):
        probe = tone(time, wave["v(probe)"], f_rf, start, stop)
        output = tone_detrended(time, wave["v(ifout)"], f_lo - f_rf, start, stop)
        levels.append(dbv(probe))
        gains.append(db(output / probe))
    return levels, gains


def p1db(folder, first_stop, hold_periods, count, f_rf=135e6, f_lo=140e6, small_count=3):
    """Compression point from levels held until the IF has settled.

    The first level reproduces the chain bench, so its gain is the chain's,
    and gain0_error_db compares the small-signal gain that the compression
    point is read against with it.
    """
    wave = read_wrdata(os.path.join(folder, "p1db.dat"))
    levels, gains = held_levels(wave, first_stop, hold_periods, count, f_rf, f_lo)
    gain0 = float(np.mean(gains[:small_count]))
    return {"ip1db_dbv": compression(levels, gains, small_count), "gain0_db": gain0,
            "chain_gain_db": gains[0], "gain0_error_db": gain0 - gains[0]}


def flat(folder, settle, count=1):
    gains = {}
    for name, f_rf, f_lo in (("low", 135e6, 140e6), ("high", 1.000e9, 1.005e9)):
        wave = read_wrdata(os.path.join(folder, f"flat_{name}.dat"))
        probe, output = conversion(wave, f_rf, f_lo - f_rf, settle, settle + count * IF_WINDOW)
        gains[name] = db(output / probe)
    return {"gain_delta_db": gains["high"] - gains["low"],
            "gain_135m_db": gains["low"], "gain_1g_db": gains["high"]}


def isolation(folder, settle, count=1, f_rf=1.000e9, f_lo=1.005e9):
    """IF at IFOUT per volt at the selected tap over the same from each deselected tap.

    Each later run drives one deselected tap, which must be the only one that
    carries the RF tone. The figure is the least isolation of the three. The
    IF is fitted together with an offset and a slope, because the IFOUT DC
    level still drifts in the window, and a plain DFT of that drift alone read
    about -81 dBV at 5 MHz at ss_hot_lv_rlow.
    """
    start, stop = settle, settle + count * IF_WINDOW
    selected = read_wrdata(os.path.join(folder, "isolation_on.dat"))
    probe = tone(selected["time"], selected["v(probe)"], f_rf, start, stop)
    output = tone_detrended(selected["time"], selected["v(ifout)"], f_lo - f_rf, start, stop)
    figures = {"selected_gain_db": db(output / probe)}
    for index in (1, 2, 3):
        other = read_wrdata(os.path.join(folder, f"isolation_off{index}.dat"))
        time = other["time"]
        taps = [tone(time, other[f"v(tap{k})"], f_rf, start, stop) for k in (1, 2, 3)]
        driven = taps[index - 1]
        if max(taps[k - 1] for k in (1, 2, 3) if k != index) > driven / 10:
            raise MeasureError(f"the run of tap {index} carries the tone on another tap")
        leaked = tone_detrended(time, other["v(ifout)"], f_lo - f_rf, start, stop)
        figures[f"isolation_tap{index}_db"] = db((output / probe) / (leaked / driven))
    figures["isolation_db"] = min(figures[f"isolation_tap{k}_db"] for k in (1, 2, 3))
    return figures


def loft(folder, settle, count=1, f_lo=140e6, name="loft"):
    wave = read_wrdata(os.path.join(folder, f"{name}.dat"))
    level = tone(wave["time"], wave["v(ifout)"], f_lo, settle, settle + count * IF_WINDOW)
    return {"loft_dbv": dbv(level)}


RECOVERY_BAND = 1e-3  # IFOUT DC within this of its final level counts as recovered


def recovery(time, value, step, start, stop, period, band=RECOVERY_BAND):
    """Time from step until the running mean of value over one period stays within band
    of its mean over the final window [start, stop].
    """
    if not time[0] <= step < start:
        raise MeasureError(f"step at {step:g} s does not lie between the start of the run "
                           f"({time[0]:g} s) and the final window ({start:g} s)")
    final = mean(time, value, start, stop)

    # Running mean, centred
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    inside = (time >= step + period / 2) & (time <= stop - period / 2)
    centre = time[inside]
    if len(centre) < 2:
        raise MeasureError("too few samples between the step and the end of the final window")
    running = (np.interp(centre + period / 2, time, integral)
               - np.interp(centre - period / 2, time, integral)) / period
    error = np.abs(running - final)

    # The halves of the final window must agree within a tenth of the band,
    # because a level still moving there would pass for the final one.
    middle = (start + stop) / 2
    drift = mean(time, value, middle, stop) - mean(time, value, start, middle)
    if abs(drift) > band / 10:
        raise MeasureError(f"IFOUT still drifts over the final window (halves differ by "
                           f"{drift * 1e3:.3f} mV), so its final level is not known")

    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return centre[0] - step
    last = outside[-1]
    if last == len(centre) - 1:
        raise MeasureError(f"IFOUT never came within {band * 1e3:g} mV of its final level")
    e0, e1 = error[last], error[last + 1]
    t0, t1 = centre[last], centre[last + 1]
    crossing = t0 + (e0 - band) * (t1 - t0) / (e0 - e1)
    if crossing > start:
        raise MeasureError(f"IFOUT came within {band * 1e3:g} mV of its final level only "
                           f"{(crossing - start) * 1e9:.1f} ns into the final window")
    return crossing - step


def loft_dc(folder, settle, count=1, f_lo=140e6):
    """LO feedthrough after the probe steps to a DC level, the DC that PROBE reached against
    GNDL, and the time that the IFOUT DC level took to recover from the step.
    """
    wave = read_wrdata(os.path.join(folder, "loft_dc.dat"))
    missing = {"v(ifout)", "v(probe)", "v(gndl)", "step_s"} - set(wave)
    if missing:
        raise MeasureError(f"loft_dc.dat has no {', '.join(sorted(missing))}")
    figures = loft(folder, settle, count, f_lo, name="loft_dc")
    time = wave["time"]
    step = wave["step_s"][0]
    if np.ptp(wave["step_s"]) > 0:
        raise MeasureError("loft_dc.dat has more than one step time")
    start, stop = settle, settle + count * IF_WINDOW
    figures["probe_dc_mv"] = mean(time, wave["v(probe)"] - wave["v(gndl)"], start, stop) * 1e3
    figures["recovery_ns"] = recovery(time, wave["v(ifout)"], step, start, stop, 1 / f_lo) * 1e9
    return figures


def offset(folder, settle, periods=14, f_lo=140e6):
    """DC of IFOUT and of OUTP - OUTN, averaged over whole LO periods."""
    wave = read_wrdata(os.path.join(folder, "offset.dat"))
    missing = {"v(ifout)", "v(xdut.outp)", "v(xdut.outn)"} - set(wave)
    if missing:
        raise MeasureError(f"offset.dat has no {', '.join(sorted(missing))}")
    if periods < 1:
        raise MeasureError("the window needs at least one LO period")
    time = wave["time"]
    start, stop = settle, settle + periods / f_lo
    ifout = mean(time, wave["v(ifout)"], start, stop)
    difference = mean(time, wave["v(xdut.outp)"] - wave["v(xdut.outn)"], start, stop)
    return {"ifout_dc_mv": ifout * 1e3, "mix_diff_mv": difference * 1e3}


RIPPLE_PK = 0.01  # the bench supply's ripple, peak volts


def ripple(folder, settle, count=1, f_ripple=5e6, periods=14, f_lo=140e6):
    """Supply ripple at IFOUT alone and in IFOUT - IFOUTN, against the bench supply's ripple.

    The matched run gives both rejections and their difference; the run with
    IFOUTN in 11 pF gives the differential rejection with mismatched loads,
    and the run with IFOUTN tied to 0 V its supply current.
    """
    figures = {}
    start, stop = settle, settle + count * IF_WINDOW
    for case in ("matched", "loads"):
        wave = read_wrdata(os.path.join(folder, f"ripple_{case}.dat"))
        missing = {"v(ifout)", "v(ifoutn)"} - set(wave)
        if missing:
            raise MeasureError(f"ripple_{case}.dat has no {', '.join(sorted(missing))}")
        time = wave["time"]
        single = tone(time, wave["v(ifout)"], f_ripple, start, stop)
        difference = tone(time, wave["v(ifout)"] - wave["v(ifoutn)"], f_ripple, start, stop)
        figures[f"ifout_{case}_db"] = db(single / RIPPLE_PK)
        figures[f"diff_{case}_db"] = db(difference / RIPPLE_PK)
    figures["diff_gain_db"] = figures["ifout_matched_db"] - figures["diff_matched_db"]
    figures["diff_gain_loads_db"] = figures["ifout_loads_db"] - figures["diff_loads_db"]

    wave = read_wrdata(os.path.join(folder, "ripple_tied.dat"))
    if "idd" not in wave:
        raise MeasureError("ripple_tied.dat has no idd")
    stop = wave["time"][-1]
    figures["idd_tied_ma"] = mean(wave["time"], wave["idd"], stop - periods / f_lo, stop) * 1e3
    return figures


def mixer_gain(folder, settle, count=1, f_rf=135e6, f_lo=140e6):
    """Mixer core alone: differential RF at its gates to the IF at OUTP."""
    wave = read_wrdata(os.path.join(folder, "mixer_gain.dat"))
    for name in ("v(rfp)", "v(rfn)", "v(outp)"):
        if name not in wave:
            raise MeasureError(f"mixer_gain.dat has no {name}")
    time = wave["time"]
    start, stop = settle, settle + count * IF_WINDOW
    rf = tone(time, wave["v(rfp)"] - wave["v(rfn)"], f_rf, start, stop)
    output = tone(time, wave["v(outp)"], f_lo - f_rf, start, stop)
    return {"gain_db": db(output / rf), "rf_mv": rf * 1e3, "if_mv": output * 1e3}


BENCHES = {"chain": chain, "p1db": p1db, "flat": flat, "isolation": isolation, "loft": loft,
           "loft_dc": loft_dc,
           "offset": offset, "ripple": ripple, "mixer_gain": mixer_gain}


def main(argv):
    if len(argv) < 3:
        raise MeasureError("usage: measure.py BENCH SETTLE_S [WINDOWS or LO PERIODS]")
    bench = BENCHES.get(argv[1])
    if bench is None:
        raise MeasureError(f"unknown bench {argv[1]}")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    arguments = [float(argv[2])] + [int(a) for a in argv[3:]]
    for name, value in bench(folder, *arguments).items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
