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


def test_loft_dc_level_and_probe_dc(tmp_path):
    time = uneven_time(600e-9, 20e-12)
    write_wave(tmp_path / "loft_dc.dat", time, {
        "v(ifout)": 0.6 + math.sqrt(2) * 0.001 * np.sin(2 * math.pi * 140e6 * time),
        "v(probe)": -0.085 + 0.002 * np.sin(2 * math.pi * 140e6 * time),
        "v(gndl)": 0.001 + 0 * time})
    figures = measure.loft_dc(str(tmp_path), 400e-9, 1)
    assert figures["loft_dbv"] == pytest.approx(-60.0, abs=0.05)
    assert figures["probe_dc_mv"] == pytest.approx(-86.0, abs=0.05)


def test_loft_dc_needs_the_probe(tmp_path):
    time = uneven_time(600e-9, 20e-12)
    write_wave(tmp_path / "loft_dc.dat", time, {"v(ifout)": 0.6 + 0 * time})
    with pytest.raises(measure.MeasureError):
        measure.loft_dc(str(tmp_path), 400e-9, 1)
