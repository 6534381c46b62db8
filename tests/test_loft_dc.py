import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

BENCH = os.path.join(os.path.dirname(__file__), "..", "bench")
sys.path.insert(0, BENCH)
import measure  # noqa: E402

F_LO = 140e6
STEP = 40e-9
STOP = 1540e-9
SETTLE = 1340e-9
GNDL = 1.6e-3
FEEDTHROUGH = math.sqrt(2) * 10 ** (-70 / 20)  # peak of -70 dBV


def uneven_time(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((time[time < stop], [stop]))


def write_wave(path, time, columns):
    header = "time " + " ".join(columns)
    np.savetxt(path, np.column_stack([time, *columns.values()]), fmt="%.12e",
               header=header, comments="")


def stepped(time, level, rise=1e-9):
    return level * np.clip((time - STEP) / rise, 0, 1)


def recovering_wave(amplitude, tau, probe_dc=0.1, extra=None):
    """IFOUT with an exponential recovery after the step and an LO tone that decays with it."""
    time = uneven_time(STOP, 20e-12)
    after = np.maximum(time - STEP, 0)
    decay = np.where(time >= STEP, np.exp(-after / tau), 0.0)
    lo = np.sin(2 * math.pi * F_LO * time + 0.3)
    ifout = 0.75 + amplitude * decay + (FEEDTHROUGH + 5e-3 * decay) * lo
    if extra is not None:
        ifout = ifout + extra(time)
    return time, {"v(ifout)": ifout,
                  "v(probe)": GNDL + stepped(time, probe_dc),
                  "v(gndl)": np.full_like(time, GNDL),
                  "step_s": np.full_like(time, STEP)}


# KNOWN RECOVERY

@pytest.mark.parametrize("amplitude", [8e-3, -8e-3])
def test_recovery_time_and_feedthrough(tmp_path, amplitude):
    tau = 150e-9
    time, columns = recovering_wave(amplitude, tau, probe_dc=math.copysign(0.1, amplitude))
    write_wave(tmp_path / "loft_dc.dat", time, columns)
    figures = measure.loft_dc(str(tmp_path), SETTLE, 1)
    expected = tau * math.log(abs(amplitude) / 1e-3)
    assert figures["recovery_ns"] == pytest.approx(expected * 1e9, abs=2.0)
    assert figures["loft_dbv"] == pytest.approx(-70.0, abs=0.1)
    assert figures["probe_dc_mv"] == pytest.approx(math.copysign(100, amplitude), abs=0.01)


def test_recovery_scales_with_time_constant(tmp_path):
    results = []
    for tau in (100e-9, 200e-9):
        time, columns = recovering_wave(8e-3, tau)
        write_wave(tmp_path / "loft_dc.dat", time, columns)
        results.append(measure.loft_dc(str(tmp_path), SETTLE, 1)["recovery_ns"])
    assert results[1] / results[0] == pytest.approx(2.0, rel=0.01)


def test_recovery_counts_from_the_step():
    time, columns = recovering_wave(8e-3, 150e-9)
    ifout = columns["v(ifout)"]
    early = measure.recovery(time, ifout, STEP, SETTLE, STOP, 1 / F_LO)
    late = measure.recovery(time, ifout, STEP - 20e-9, SETTLE, STOP, 1 / F_LO)
    assert late - early == pytest.approx(20e-9, abs=1e-12)


def test_no_disturbance_recovers_at_once():
    time, columns = recovering_wave(0.0, 150e-9)
    value = measure.recovery(time, columns["v(ifout)"], STEP, SETTLE, STOP, 1 / F_LO)
    assert 0 <= value <= 1 / F_LO


# NO RECOVERY

def test_slow_decay_fails():
    time, columns = recovering_wave(8e-3, 3e-6)
    with pytest.raises(measure.MeasureError, match="drifts"):
        measure.recovery(time, columns["v(ifout)"], STEP, SETTLE, STOP, 1 / F_LO)


def test_ringing_that_never_dies_fails():
    def ringing(time):
        return np.where(time >= STEP, 3e-3 * np.cos(2 * math.pi * 10e6 * (time - STEP)), 0.0)

    time, columns = recovering_wave(8e-3, 150e-9, extra=ringing)
    with pytest.raises(measure.MeasureError):
        measure.recovery(time, columns["v(ifout)"], STEP, SETTLE, STOP, 1 / F_LO)


def test_late_jump_fails():
    def jump(time):
        return np.where(time >= 1530e-9, 20e-3, 0.0)

    time, columns = recovering_wave(8e-3, 150e-9, extra=jump)
    with pytest.raises(measure.MeasureError):
        measure.recovery(time, columns["v(ifout)"], STEP, SETTLE, STOP, 1 / F_LO)


# STEP AND DATA

@pytest.mark.parametrize("step", [-10e-9, 1400e-9, 2e-6])
def test_step_outside_the_run_fails(tmp_path, step):
    time, columns = recovering_wave(8e-3, 150e-9)
    columns["step_s"] = np.full_like(time, step)
    write_wave(tmp_path / "loft_dc.dat", time, columns)
    with pytest.raises(measure.MeasureError, match="step"):
        measure.loft_dc(str(tmp_path), SETTLE, 1)


def test_two_step_times_fail(tmp_path):
    time, columns = recovering_wave(8e-3, 150e-9)
    columns["step_s"][-1] = 50e-9
    write_wave(tmp_path / "loft_dc.dat", time, columns)
    with pytest.raises(measure.MeasureError):
        measure.loft_dc(str(tmp_path), SETTLE, 1)


@pytest.mark.parametrize("column", ["step_s", "v(gndl)", "v(probe)", "v(ifout)"])
def test_missing_column_fails(tmp_path, column):
    time, columns = recovering_wave(8e-3, 150e-9)
    del columns[column]
    write_wave(tmp_path / "loft_dc.dat", time, columns)
    with pytest.raises(measure.MeasureError, match=re.escape(column)):
        measure.loft_dc(str(tmp_path), SETTLE, 1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.loft_dc(str(tmp_path), SETTLE, 1)


def test_window_past_the_run_fails(tmp_path):
    time, columns = recovering_wave(8e-3, 150e-9)
    write_wave(tmp_path / "loft_dc.dat", time, columns)
    with pytest.raises(measure.MeasureError):
        measure.loft_dc(str(tmp_path), 1400e-9, 1)


# POST LINE

def test_post_prints_every_figure(tmp_path):
    time, columns = recovering_wave(8e-3, 150e-9)
    write_wave(tmp_path / "loft_dc.dat", time, columns)
    result = subprocess.run([sys.executable, os.path.join(BENCH, "measure.py"), "loft_dc",
                             "1340e-9", "1"], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["loft_dbv", "probe_dc_mv", "recovery_ns"]


def test_post_fails_without_data(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(BENCH, "measure.py"), "loft_dc",
                             "1340e-9", "1"], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
