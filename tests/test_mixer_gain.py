import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402
from measure import MeasureError, mixer_gain  # noqa: E402


def write_wave(path, columns, time):
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def core_wave(rf_pk, if_pk):
    rng = np.random.default_rng(3)
    steps = 20e-12 * (0.5 + rng.random(50000))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.concatenate((time[time < 400e-9], [400e-9]))
    rf = rf_pk * np.sin(2 * math.pi * 135e6 * time)
    outp = (1.37 + if_pk * np.sin(2 * math.pi * 5e6 * time + 0.7)
            + 0.01 * np.sin(2 * math.pi * 140e6 * time)
            + 0.004 * np.sin(2 * math.pi * 275e6 * time))
    return time, {"v(rfp)": 1.04 + rf / 2, "v(rfn)": 1.04 - rf / 2, "v(outp)": outp}


# KNOWN ANSWER

def test_gain_of_a_known_core(tmp_path):
    time, columns = core_wave(10e-3, 14.6e-3)
    write_wave(tmp_path / "mixer_gain.dat", columns, time)
    figures = mixer_gain(str(tmp_path), 200e-9)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(1.46), abs=0.02)
    assert figures["rf_mv"] == pytest.approx(10.0, rel=2e-3)


def test_single_ended_rf_reads_half_the_input(tmp_path):
    time, columns = core_wave(10e-3, 14.6e-3)
    columns["v(rfn)"] = np.full_like(time, 1.04)
    write_wave(tmp_path / "mixer_gain.dat", columns, time)
    figures = mixer_gain(str(tmp_path), 200e-9)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2.92), abs=0.02)


# BROKEN INPUTS

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        mixer_gain(str(tmp_path), 200e-9)


def test_missing_column_fails(tmp_path):
    time, columns = core_wave(10e-3, 14.6e-3)
    del columns["v(outp)"]
    write_wave(tmp_path / "mixer_gain.dat", columns, time)
    with pytest.raises(MeasureError):
        mixer_gain(str(tmp_path), 200e-9)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "mixer_gain.dat").write_text("time v(rfp) v(rfn) v(outp)\n0 1 1 nan-ish\n")
    with pytest.raises(MeasureError):
        mixer_gain(str(tmp_path), 200e-9)


def test_short_run_fails(tmp_path):
    time, columns = core_wave(10e-3, 14.6e-3)
    keep = time < 300e-9
    write_wave(tmp_path / "mixer_gain.dat", {k: v[keep] for k, v in columns.items()}, time[keep])
    with pytest.raises(MeasureError):
        mixer_gain(str(tmp_path), 200e-9)


def test_command_exits_non_zero_without_data(tmp_path):
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    try:
        with pytest.raises(MeasureError):
            measure.main(["measure.py", "mixer_gain", "200e-9", "1"])
    finally:
        del os.environ["SIGNOFF_DIR"]
