import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402


def write_wave(path, time, columns):
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def uneven_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((time[time < stop], [stop]))


# SINGLE-BIN DFT

def test_tone_known_amplitude_on_uneven_steps():
    time = uneven_time(400e-9, 20e-12)
    value = 0.3 + 0.05 * np.sin(2 * math.pi * 5e6 * time + 0.4) \
        + 0.2 * np.cos(2 * math.pi * 140e6 * time)
    assert measure.tone(time, value, 5e6, 100e-9, 300e-9) == pytest.approx(0.05, rel=2e-3)
    assert measure.tone(time, value, 140e6, 100e-9, 300e-9) == pytest.approx(0.2, rel=2e-3)


def test_tone_rejects_partial_periods():
    time = np.linspace(0, 400e-9, 4001)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.sin(2 * math.pi * 5e6 * time), 5e6, 0, 150e-9)


def test_tone_rejects_window_outside_run():
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.sin(2 * math.pi * 5e6 * time), 5e6, 200e-9, 400e-9)


def test_dbv_is_rms():
    assert measure.dbv(math.sqrt(2)) == pytest.approx(0.0, abs=1e-12)
    assert measure.dbv(math.sqrt(2) * 0.01) == pytest.approx(-40.0, abs=1e-9)


# BENCH FIGURES

def test_chain_gain_and_current(tmp_path):
    time = uneven_time(600e-9, 20e-12)
    probe = 0.01 * np.sin(2 * math.pi * 135e6 * time)
    ifout = 0.6 + 0.005 * np.sin(2 * math.pi * 5e6 * time)
    idd = 3.1e-3 + 0.5e-3 * np.sin(2 * math.pi * 140e6 * time)
    write_wave(tmp_path / "chain.dat", time, {"v(probe)": probe, "v(ifout)": ifout, "idd": idd})
    figures = measure.chain(str(tmp_path), 400e-9, 1)
    assert figures["gain_db"] == pytest.approx(-6.0206, abs=0.02)
    assert figures["idd_ma"] == pytest.approx(3.1, abs=0.01)
    assert figures["ifout_dc_v"] == pytest.approx(0.6, abs=1e-3)


def test_flat_sign(tmp_path):
    for name, f_rf, f_lo, gain in (("low", 135e6, 140e6, 1.0), ("high", 1.0e9, 1.005e9, 0.5)):
        time = uneven_time(600e-9, 4e-12 if name == "high" else 20e-12)
        probe = 0.01 * np.sin(2 * math.pi * f_rf * time)
        ifout = 0.01 * gain * np.sin(2 * math.pi * (f_lo - f_rf) * time)
        write_wave(tmp_path / f"flat_{name}.dat", time, {"v(probe)": probe, "v(ifout)": ifout})
    figures = measure.flat(str(tmp_path), 400e-9, 1)
    assert figures["gain_delta_db"] == pytest.approx(-6.0206, abs=0.05)


def test_loft_level(tmp_path):
    time = uneven_time(600e-9, 20e-12)
    ifout = 0.6 + math.sqrt(2) * 0.01 * np.sin(2 * math.pi * 140e6 * time)
    write_wave(tmp_path / "loft.dat", time, {"v(ifout)": ifout})
    assert measure.loft(str(tmp_path), 400e-9, 1)["loft_dbv"] == pytest.approx(-40.0, abs=0.05)


def offset_wave(path, diff):
    time = uneven_time(300e-9, 20e-12)
    ripple = 0.2 * np.sin(2 * math.pi * 140e6 * time + 0.3)
    write_wave(path / "offset.dat", time, {
        "v(ifout)": 0.6 + ripple,
        "v(xdut.outp)": 1.4 + diff / 2 + ripple,
        "v(xdut.outn)": 1.4 - diff / 2 - ripple})


def test_offset_averages_whole_lo_periods(tmp_path):
    offset_wave(tmp_path, 0.003)
    figures = measure.offset(str(tmp_path), 200e-9, 14)
    assert figures["ifout_dc_mv"] == pytest.approx(600.0, abs=0.05)
    assert figures["mix_diff_mv"] == pytest.approx(3.0, abs=0.05)


def test_offset_sign_follows_outp_less_outn(tmp_path):
    offset_wave(tmp_path, -0.003)
    assert measure.offset(str(tmp_path), 200e-9, 14)["mix_diff_mv"] == pytest.approx(-3.0, abs=0.05)


def test_offset_window_outside_run_fails(tmp_path):
    offset_wave(tmp_path, 0.003)
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path), 250e-9, 14)


def test_offset_needs_the_mixer_outputs(tmp_path):
    time = uneven_time(300e-9, 20e-12)
    write_wave(tmp_path / "offset.dat", time, {"v(ifout)": 0.6 + 0 * time})
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path), 200e-9, 14)


def test_compression_interpolates():
    levels = [-40, -39, -38, -37, -36, -35]
    gains = [2.0, 2.0, 2.0, 1.8, 1.4, 0.6]
    assert measure.compression(levels, gains) == pytest.approx(-35.5, abs=1e-9)


def test_compression_never_reached_fails():
    with pytest.raises(measure.MeasureError):
        measure.compression([-40, -39, -38, -37], [2.0, 2.0, 2.0, 1.9])


def test_compression_needs_rising_levels():
    with pytest.raises(measure.MeasureError):
        measure.compression([-40, -39, -38, -39, -37], [2.0, 2.0, 2.0, 0.0, 0.0])


# HELD LEVELS OF P1DB

P1DB_LEVELS = [-40, -36, -32, -26, -22, -20, -18, -16, -14, -12]
P1DB_FIRST = 600e-9
P1DB_HOLD = 41 / 135e6


def held_gain_db(level, small=0.7):
    """Flat to -26 dBV, then 0.3 dB less for every dB: 1 dB down at -22.667 dBV."""
    return small - 0.3 * max(0.0, level + 26)


def write_p1db(path, gain_of=held_gain_db, stop=None):
    stop = P1DB_FIRST + (len(P1DB_LEVELS) - 1) * P1DB_HOLD if stop is None else stop
    time = uneven_time(stop, 25e-12, seed=3)
    starts = [0.0] + [P1DB_FIRST + k * P1DB_HOLD for k in range(len(P1DB_LEVELS) - 1)]
    envelope = np.zeros_like(time)

    # each level adds its step of probe from its start, in phase
    probe = np.zeros_like(time)
    last_peak = 0.0
    last_if = 0.0
    for start, level in zip(starts, P1DB_LEVELS):
        peak = math.sqrt(2) * 10 ** (level / 20)
        after = time >= start
        probe[after] += (peak - last_peak) * np.sin(2 * math.pi * 135e6 * time[after])
        target = peak * 10 ** (gain_of(level) / 20)
        # the IF envelope settles with 15 ns after each step
        envelope[after] = target + (last_if - target) * np.exp(-(time[after] - start) / 15e-9)
        last_peak, last_if = peak, target
    drift = 0.75 - 4e3 * time  # DC falling 4 mV a microsecond
    ifout = drift + envelope * np.cos(2 * math.pi * 5e6 * time + 0.3) \
        + 0.002 * np.sin(2 * math.pi * 140e6 * time)
    write_wave(path, time, {"v(probe)": probe, "v(ifout)": ifout})


def test_p1db_known_compression_point(tmp_path):
    write_p1db(tmp_path / "p1db.dat")
    figures = measure.p1db(str(tmp_path), P1DB_FIRST, 41, len(P1DB_LEVELS))
    assert figures["ip1db_dbv"] == pytest.approx(-22.667, abs=0.05)
    assert figures["gain0_db"] == pytest.approx(0.7, abs=0.02)
    assert figures["chain_gain_db"] == pytest.approx(0.7, abs=0.02)
    assert figures["gain0_error_db"] == pytest.approx(0.0, abs=0.02)


def test_p1db_small_signal_error_has_the_sign_of_the_stepped_levels(tmp_path):
    write_p1db(tmp_path / "p1db.dat",
               gain_of=lambda level: held_gain_db(level) - (0.5 if level > -40 else 0.0))
    figures = measure.p1db(str(tmp_path), P1DB_FIRST, 41, len(P1DB_LEVELS))
    assert figures["gain0_error_db"] == pytest.approx(-1.0 / 3, abs=0.02)
    assert figures["chain_gain_db"] == pytest.approx(0.7, abs=0.02)


def test_p1db_short_run_fails(tmp_path):
    write_p1db(tmp_path / "p1db.dat", stop=2e-6)
    with pytest.raises(measure.MeasureError):
        measure.p1db(str(tmp_path), P1DB_FIRST, 41, len(P1DB_LEVELS))


def test_p1db_garbled_file_fails(tmp_path):
    (tmp_path / "p1db.dat").write_text("time v(probe) v(ifout)\n0 0 0.7\n1e-9 x 0.7\n")
    with pytest.raises(measure.MeasureError):
        measure.p1db(str(tmp_path), P1DB_FIRST, 41, len(P1DB_LEVELS))


def test_tone_detrended_removes_a_dc_ramp():
    time = uneven_time(400e-9, 20e-12)
    value = 0.7 - 2e4 * time + 0.05 * np.sin(2 * math.pi * 5e6 * time)
    # the ramp leaks 2 slope / omega (1.3 mV) into the sine of the plain single bin
    leak = 2 * 2e4 / (2 * math.pi * 5e6)
    assert abs(measure.tone(time, value, 5e6, 100e-9, 300e-9) - 0.05) > leak / 4
    assert measure.tone_detrended(time, value, 5e6, 100e-9, 300e-9) == pytest.approx(0.05, rel=1e-3)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.loft(str(tmp_path), 400e-9, 1)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "loft.dat").write_text("time v(ifout)\n0 0.1\n1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.loft(str(tmp_path), 0, 1)


def test_missing_header_fails(tmp_path):
    (tmp_path / "loft.dat").write_text("0 0.1\n1e-9 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.loft(str(tmp_path), 0, 1)


def test_command_line_exit_code(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        measure.main(["measure.py", "loft", "400e-9"])
    with pytest.raises(measure.MeasureError):
        measure.main(["measure.py", "nobench", "400e-9"])


# SUPPLY RIPPLE

def ripple_waves(path, single, difference, difference_loads, idd=4.5e-3):
    """Ripple runs with known 5 MHz levels at IFOUT and in IFOUT - IFOUTN (peak volts)."""
    for case, diff in (("matched", difference), ("loads", difference_loads)):
        time = uneven_time(600e-9, 20e-12)
        common = single * np.sin(2 * math.pi * 5e6 * time + 0.2)
        lo = 0.05 * np.sin(2 * math.pi * 140e6 * time)
        write_wave(path / f"ripple_{case}.dat", time, {
            "v(vdd)": 1.8 + 0.01 * np.sin(2 * math.pi * 5e6 * time),
            "v(ifout)": 0.6 + common + lo,
            "v(ifoutn)": 0.6 + common - diff * np.sin(2 * math.pi * 5e6 * time + 0.2) + lo})
    time = uneven_time(300e-9, 20e-12)
    write_wave(path / "ripple_tied.dat", time,
               {"idd": idd + 0.4e-3 * np.sin(2 * math.pi * 140e6 * time)})


def test_ripple_rejections_and_their_difference(tmp_path):
    ripple_waves(tmp_path, single=0.008, difference=1e-4, difference_loads=2e-4)
    figures = measure.ripple(str(tmp_path), 400e-9, 1)
    assert figures["ifout_matched_db"] == pytest.approx(20 * math.log10(0.8), abs=0.02)
    assert figures["diff_matched_db"] == pytest.approx(-40.0, abs=0.05)
    assert figures["diff_loads_db"] == pytest.approx(-33.98, abs=0.05)
    assert figures["diff_gain_db"] == pytest.approx(38.06, abs=0.05)
    assert figures["idd_tied_ma"] == pytest.approx(4.5, abs=0.01)


def test_ripple_gain_falls_when_the_difference_grows(tmp_path):
    ripple_waves(tmp_path, single=0.008, difference=2e-4, difference_loads=1e-4)
    figures = measure.ripple(str(tmp_path), 400e-9, 1)
    assert figures["diff_gain_db"] == pytest.approx(32.04, abs=0.05)
    assert figures["diff_gain_loads_db"] > figures["diff_gain_db"]


def test_ripple_needs_every_run(tmp_path):
    ripple_waves(tmp_path, single=0.008, difference=1e-4, difference_loads=2e-4)
    (tmp_path / "ripple_tied.dat").unlink()
    with pytest.raises(measure.MeasureError):
        measure.ripple(str(tmp_path), 400e-9, 1)


def test_ripple_needs_ifoutn(tmp_path):
    ripple_waves(tmp_path, single=0.008, difference=1e-4, difference_loads=2e-4)
    time = uneven_time(600e-9, 20e-12)
    write_wave(tmp_path / "ripple_loads.dat", time, {"v(ifout)": 0.6 + 0 * time})
    with pytest.raises(measure.MeasureError):
        measure.ripple(str(tmp_path), 400e-9, 1)


def test_loft_dc_needs_the_probe(tmp_path):
    time = uneven_time(600e-9, 20e-12)
    write_wave(tmp_path / "loft_dc.dat", time, {"v(ifout)": 0.6 + 0 * time})
    with pytest.raises(measure.MeasureError):
        measure.loft_dc(str(tmp_path), 400e-9, 1)


# ISOLATION

def isolation_waves(folder, off_gains, stray=0.0, swap=None):
    time = np.linspace(0, 400e-9, 40001)
    rf = 2 * math.pi * 1.000e9 * time
    intermediate = 2 * math.pi * 5e6 * time
    write_wave(os.path.join(folder, "isolation_on.dat"), time,
               {"v(probe)": 0.014 * np.sin(rf), "v(ifout)": 0.7 + 0.014 * np.sin(intermediate)})
    for index, gain in zip((1, 2, 3), off_gains):
        driven = swap.get(index, index) if swap else index
        taps = {f"v(tap{k})": stray * np.sin(rf) for k in (1, 2, 3)}
        taps[f"v(tap{driven})"] = 0.14 * np.sin(rf)
        drift = 0.7 - 2e4 * time
        write_wave(os.path.join(folder, f"isolation_off{index}.dat"), time,
                   {**taps, "v(ifout)": drift + 0.14 * gain * np.sin(intermediate)})


def test_isolation_known_answer(tmp_path):
    isolation_waves(str(tmp_path), [10 ** (-70 / 20), 10 ** (-64 / 20), 10 ** (-80 / 20)])
    figures = measure.isolation(str(tmp_path), 200e-9)
    assert figures["isolation_tap1_db"] == pytest.approx(70.0, abs=0.01)
    assert figures["isolation_tap3_db"] == pytest.approx(80.0, abs=0.01)
    assert figures["isolation_db"] == pytest.approx(64.0, abs=0.01)
    assert figures["selected_gain_db"] == pytest.approx(0.0, abs=0.01)


def test_isolation_needs_the_named_tap_driven(tmp_path):
    isolation_waves(str(tmp_path), [1e-3] * 3, swap={2: 3})
    with pytest.raises(measure.MeasureError):
        measure.isolation(str(tmp_path), 200e-9)


def test_isolation_missing_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.isolation(str(tmp_path), 200e-9)
