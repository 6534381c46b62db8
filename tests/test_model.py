import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from bench.noise import NoiseError  # noqa: E402
from model import bench  # noqa: E402
from model import equations as eq  # noqa: E402
from model import noise  # noqa: E402
from model import spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# LEVELS AND PICKS

def test_levels_round_trip():
    assert eq.dbv(math.sqrt(2)) == pytest.approx(0.0)
    assert eq.dbv(eq.peak_of(-37.5)) == pytest.approx(-37.5)
    assert eq.db(2.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(eq.FitError):
        eq.db(-1.0)


@pytest.mark.parametrize("values", [[0.2, -0.9, 0.5], [0.5, -0.9, 0.2], [-0.9, 0.5, 0.2]])
def test_worst_picks_largest_magnitude_in_any_order(values):
    assert eq.worst(values) == -0.9


def test_worst_with_key_both_orders():
    powers = {"a": 1.0, "b": 3.0}
    assert eq.worst(("a", "b"), key=powers.get) == "b"
    assert eq.worst(("b", "a"), key=powers.get) == "b"
    assert eq.worst((2.0, 2.0, -2.0)) == 2.0
    with pytest.raises(eq.FitError):
        eq.worst([])


# ONE-POLE STAGES

def test_one_pole_at_its_pole():
    h = eq.one_pole(10e6, 0.8, 10e6)
    assert abs(h) == pytest.approx(0.8 / math.sqrt(2))
    assert np.angle(h, deg=True) == pytest.approx(-45.0)


def test_one_pole_fit_recovers_gain_and_pole():
    frequency = np.logspace(5, 9, 60)
    gain, pole, miss = eq.fit_one_pole(frequency, eq.one_pole(frequency, 0.87, 28e6))
    assert gain == pytest.approx(0.87, rel=1e-4)
    assert pole == pytest.approx(28e6, rel=1e-4)
    assert miss < 1e-3


def test_one_pole_fit_refuses_two_poles():
    frequency = np.logspace(5, 9, 60)
    response = eq.one_pole(frequency, 1.0, 10e6) * eq.one_pole(frequency, 1.0, 12e6)
    with pytest.raises(eq.FitError):
        eq.fit_one_pole(frequency, response)


# FOLLOWER

def test_cubic_fit_and_compression():
    x = np.linspace(-0.5, 0.5, 101)
    c1, c3 = eq.fit_cubic(x + 1.0, 0.3 + 2 * x + 0.1 * x ** 2 + 0.5 * x ** 3, 1.0, 0.4)
    assert c1 == pytest.approx(2.0)
    assert c3 == pytest.approx(0.5)
    assert eq.cubic_compression(1.0, -0.1, 1.0) == pytest.approx(0.925)
    assert eq.cubic_compression(2.0, 0.0, 0.3) == 1.0


# MIXER CORE

def test_soft_clip_is_odd_and_limits():
    assert eq.soft_clip(1e-4, 0.2, 3.0) == pytest.approx(1e-4, rel=1e-6)
    assert eq.soft_clip(-0.1, 0.2, 3.0) == pytest.approx(-eq.soft_clip(0.1, 0.2, 3.0))
    assert eq.soft_clip(100.0, 0.2, 3.0) == pytest.approx(0.2, rel=1e-3)
    assert eq.soft_clip(0.1, 1e3, 3.0, 2.0) == pytest.approx(0.1 * 1.02)


def test_first_harmonic_known_answers():
    assert eq.first_harmonic(lambda v: v, 0.3) == pytest.approx(0.3)
    assert eq.first_harmonic(lambda v: 2 * v, 0.3) == pytest.approx(0.6)
    assert eq.first_harmonic(lambda v: -v, 0.3) == pytest.approx(-0.3)


def test_core_compression_of_a_hard_limiter():
    # describing function of an ideal limiter driven to twice its limit
    ratio = 0.5
    limiter = (2 / math.pi) * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2))
    assert eq.core_compression(0.4, 0.2, 50.0) == pytest.approx(limiter, rel=0.01)
    assert eq.core_compression(1e-4, 0.2, 3.0) == pytest.approx(1.0, abs=1e-6)


def test_compression_fit_recovers_limit_and_sharpness():
    peaks = 0.02 * 10 ** (np.arange(9) * 3 / 20)
    gains = [eq.core_compression(a, 0.22, 2.5) for a in peaks]
    limit, sharpness, expansion, miss = eq.fit_compression(peaks, gains)
    assert limit == pytest.approx(0.22, rel=1e-3)
    assert sharpness == pytest.approx(2.5, rel=1e-3)
    assert expansion == pytest.approx(0.0, abs=1e-3)
    assert miss < 1e-3


def test_compression_fit_follows_a_rising_gain():
    peaks = 0.02 * 10 ** (np.arange(9) * 3 / 20)
    gains = [eq.core_compression(a, 0.5, 4.0, 3.0) for a in peaks]
    assert max(gains) > 1.05
    limit, sharpness, expansion, miss = eq.fit_compression(peaks, gains)
    assert expansion == pytest.approx(3.0, rel=0.02)
    assert miss < 0.01


def test_central_slope():
    x = np.array([-0.04, -0.02, 0.0, 0.02, 0.04])
    assert eq.central_slope(x, 3 * x - 1) == pytest.approx(3.0)
    with pytest.raises(eq.FitError):
        eq.central_slope(x[2:], x[2:])


# SWITCHING

def test_switching_gain_of_a_square_wave_is_two_over_pi():
    square = np.where(np.arange(256) < 128, 1.0, -1.0)
    assert eq.fundamental(square) == pytest.approx(4 / math.pi, rel=1e-3)
    assert eq.switching_gain(square) == pytest.approx(2 / math.pi, rel=1e-3)
    assert eq.switching_gain(np.zeros(256)) == 0.0


def test_switching_function_and_fit():
    assert eq.switching_function(0.1, 0.2, 0.0, 0.0) == pytest.approx(math.tanh(0.5))
    assert eq.switching_function(0.1, 0.2, 1.0, 0.0) == pytest.approx(math.tanh(0.625))
    assert eq.switching_function(-0.1, 0.2, 1.0, 0.0) == pytest.approx(-math.tanh(0.625))
    vlo = np.linspace(-0.5, 0.5, 51)
    knee, cubic, offset, residual = eq.fit_switching(vlo, eq.switching_function(vlo, 0.3, 2.0,
                                                                                0.01))
    assert (knee, cubic, offset) == pytest.approx((0.3, 2.0, 0.01), rel=1e-3, abs=1e-5)
    assert residual < 1e-4


# LOAD

def test_mean_admittance_over_the_lo_period():
    levels = np.array([-0.5, 0.0, 0.5])
    admittance = np.array([400e-6, 800e-6, 400e-6]) + 1j * 80e-6
    assert eq.mean_admittance(levels, admittance, [0.5, -0.5]) == pytest.approx(400e-6 + 80e-6j)
    assert eq.mean_admittance(levels, admittance, [0.5, 0.0]) == pytest.approx(600e-6 + 80e-6j)
    with pytest.raises(eq.FitError):
        eq.mean_admittance(levels, admittance, [0.6, -0.5])


# CHAIN

PARAMETERS = {"follower_gain": 0.8, "follower_c1": 0.8, "follower_c3": 0.0,
              "pair_gm": 1e-3, "pair_rf_factor": 1.0, "switching_gain": 2 / math.pi,
              "output_impedance": 3000.0, "driver_gain": 0.9,
              "core_limit": 0.2, "core_sharpness": 50.0, "core_expansion": 0.0,
              "steps_top_v": 1.0}


def test_conversion_gain_is_the_product_of_the_stages():
    expected = 0.8 * 1e-3 * 3000.0 * (2 / math.pi) * 0.9
    assert eq.conversion_gain(PARAMETERS) == pytest.approx(expected)
    assert eq.core_gain(PARAMETERS) == pytest.approx(1e-3 * 3000.0 * 2 / math.pi)
    assert eq.if_amplitude(1e-4, PARAMETERS) == pytest.approx(expected * 1e-4, rel=1e-6)


def test_compression_point_of_a_hard_limit():
    # the RF at the gates reaches the core's 1 dB point of a near-hard clip
    rf = 0.2
    while eq.core_compression(rf, 0.2, 50.0) > 10 ** (-1 / 20):
        rf += 1e-4
    expected = eq.dbv(rf / 0.8)
    level, capped = eq.compression_point(PARAMETERS, -60.0, step_db=0.01)
    assert level == pytest.approx(expected, abs=0.02)
    assert not capped


def test_compression_point_stops_at_the_largest_step():
    limited = dict(PARAMETERS, steps_top_v=0.1)
    level, capped = eq.compression_point(limited, -60.0, step_db=0.01)
    assert capped
    assert level == pytest.approx(eq.dbv(0.1 / 0.8), abs=0.02)


def test_linear_range_ends():
    gain = eq.conversion_gain(PARAMETERS)
    bottom, top, span, capped = eq.linear_range(PARAMETERS, 30e-6)
    assert bottom == pytest.approx(20 * math.log10(30e-6 / gain))
    assert top == pytest.approx(eq.compression_point(PARAMETERS, bottom)[0])
    assert not capped
    assert span == pytest.approx(top - bottom)


def test_chain_refuses_to_extrapolate_past_the_steps():
    limited = dict(PARAMETERS, steps_top_v=0.05)
    with pytest.raises(eq.FitError):
        eq.if_amplitude(0.1, limited)


# NOISE

def test_fold_weights():
    assert eq.fold_weight(1) == pytest.approx(4 / math.pi ** 2)
    assert eq.fold_weight(3) == pytest.approx(4 / (9 * math.pi ** 2))
    assert eq.fold_tail((1,)) == pytest.approx(1 - 8 / math.pi ** 2)
    assert eq.fold_tail(tuple(range(1, 4001, 2))) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(eq.FitError):
        eq.fold_weight(2)


def test_folded_factor_of_white_and_shaped_sources():
    harmonics = (1, 3, 5, 7)
    white = {(n, s): 1.0 for n in harmonics for s in (-1, 1)}
    assert eq.folded_factor(white, harmonics) == pytest.approx(1.0)
    fundamental_only = {(n, s): (1.0 if n == 1 else 0.0) for n in harmonics for s in (-1, 1)}
    assert eq.folded_factor(fundamental_only, harmonics) == pytest.approx(8 / math.pi ** 2)
    halved = {(n, s): 0.5 for n in harmonics for s in (-1, 1)}
    assert eq.folded_factor(halved, harmonics) == pytest.approx(0.5)


def test_device_noise_splits_direct_and_commutated():
    total, direct, folded = eq.device_noise(4.0, 0.0, 1.0, 0.5)
    assert (total, direct, folded) == pytest.approx((1.5, 1.0, 0.5))
    total, direct, folded = eq.device_noise(1.0, 1.0, 1.5, 0.5)
    assert (total, direct, folded) == pytest.approx((1.5, 1.5, 0.0))
    assert eq.input_density(30e-9, 2.0) == pytest.approx(15e-9)


# NOISE FILES

NETLIST = os.path.join(CASES, "model_netlist.spice")


def test_device_labels_from_the_netlist():
    cells = noise.instances(NETLIST)
    assert noise.device("m.xin.xm1.msky130_fd_pr__pfet_01v8_lvt", cells) == \
        "infollow pfet_01v8_lvt g=gatep gndl/rfp"
    assert noise.device("m.xmix.x3.msky130_fd_pr__nfet_01v8", cells) == \
        noise.device("m.xmix.x4.msky130_fd_pr__nfet_01v8", cells)
    assert noise.device("r.rref", cells) == "rref"
    with pytest.raises(NoiseError):
        noise.device("m.xmix.x99.msky130_fd_pr__nfet_01v8", cells)


def test_device_classes():
    cells = noise.instances(NETLIST)
    load = noise.device("r.xmix.x5.rbody", cells)
    filter_resistor = noise.device("r.xmix.x6.rbody", cells)
    driver = noise.device("m.xout.xm1.msky130_fd_pr__nfet_01v8_lvt", cells)
    assert noise.after_switch(load) and noise.after_switch(driver)
    assert not noise.after_switch(filter_resistor)
    assert noise.is_filter(filter_resistor) and not noise.is_filter(load)
    assert noise.is_poly(load) and noise.is_poly(filter_resistor)


def write_noise(path, frequency, elements):
    """A noise1 wrdata file: each element's total and one generator, and the output."""
    columns = {}
    power = np.zeros_like(frequency)
    for name, density in elements.items():
        density = np.broadcast_to(np.asarray(density, float), frequency.shape)
        columns[f"onoise.{name}"] = density
        columns[f"onoise.{name}.id"] = density
        power = power + density ** 2
    columns["onoise_spectrum"] = np.sqrt(power)
    with open(path, "w") as handle:
        handle.write(" ".join(["frequency"] + list(columns)) + "\n")
        for row in zip(frequency, *columns.values()):
            handle.write(" ".join(f"{x:.10e}" for x in row) + "\n")


FOLLOWER = "m.xin.xm1.msky130_fd_pr__pfet_01v8_lvt"
LOAD = "r.xmix.x5.rbody"
FILTER = "r.xmix.x6.rbody"


def noise_case(folder, follower_shape=1.0):
    """Held states of a follower (commutated), a load (after the switch) and a filter resistor."""
    band = np.linspace(4.5e6, 5.5e6, 21)
    wide = np.logspace(5.7, 7.7, 20)
    held = {"a": {FOLLOWER: 3e-9, LOAD: 2e-9, FILTER: 1e-9},
            "b": {FOLLOWER: 3e-9, LOAD: 2e-9, FILTER: 1e-9},
            "m": {FOLLOWER: 0.0, LOAD: 1e-9, FILTER: 1e-9}}
    for state, elements in held.items():
        write_noise(os.path.join(folder, f"band.{state}.dat"), band, elements)
        write_noise(os.path.join(folder, f"wide.{state}.dat"), wide, elements)
    points = np.array(noise.sideband_frequencies(140e6, 5e6, (1, 3, 5, 7)), float)
    sweep = np.arange(points[0], points[-1] + 1, points[0])
    follower = np.where(sweep == points[0], 1e-9, math.sqrt(follower_shape) * 1e-9)
    for state in ("a", "b"):
        write_noise(os.path.join(folder, f"shape.{state}.dat"), sweep,
                    {FOLLOWER: follower, "r.rref": np.full_like(sweep, 1e-12),
                     LOAD: np.full_like(sweep, 1e-12)})


@pytest.mark.parametrize("shape", [1.0, 0.5])
def test_noise_estimate_known_answer(tmp_path, shape):
    noise_case(str(tmp_path), shape)
    estimate = noise.estimate(str(tmp_path), NETLIST, 140e6, 5e6, (1, 3, 5, 7))
    width = 1e6
    follower = 9e-18 * shape
    load = 4e-18  # after the switch: the held states' mean, not the balanced state
    filters = 1e-18
    expected = (follower + load + filters) * width
    assert estimate["noise_rms"] == pytest.approx(math.sqrt(expected), rel=1e-3)
    assert estimate["held_rms"] == pytest.approx(math.sqrt(14e-18 * width), rel=1e-3)
    assert estimate["filter_rms"] == pytest.approx(math.sqrt(filters * width), rel=1e-3)
    assert estimate["top"][0][0] == noise.device(FOLLOWER, noise.instances(NETLIST))


def test_noise_estimate_fails_without_filter_noise(tmp_path):
    noise_case(str(tmp_path))
    band = np.linspace(4.5e6, 5.5e6, 21)
    write_noise(os.path.join(str(tmp_path), "band.m.dat"), band,
                {FOLLOWER: 0.0, LOAD: 1e-9, FILTER: 0.0})
    for state in ("a", "b"):
        write_noise(os.path.join(str(tmp_path), f"band.{state}.dat"), band,
                    {FOLLOWER: 3e-9, LOAD: 2e-9, FILTER: 0.0})
    with pytest.raises(NoiseError):
        noise.estimate(str(tmp_path), NETLIST, 140e6, 5e6, (1, 3, 5, 7))


def test_noise_estimate_fails_on_a_missing_shape(tmp_path):
    noise_case(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "shape.b.dat"))
    with pytest.raises(NoiseError):
        noise.estimate(str(tmp_path), NETLIST, 140e6, 5e6, (1, 3, 5, 7))


def test_sideband_frequencies_and_control_lines():
    points = noise.sideband_frequencies(140e6, 5e6, (1, 3))
    assert points == [5000000, 135000000, 145000000, 415000000, 425000000]
    lines = noise.control_lines((4.5e6, 5.5e6), (0.5e6, 50e6), points,
                                noise.held_drops(0.0, 0.45))
    assert "alter vlop dc = 0.4500" in lines and "alter vlon dc = 0.2250" in lines
    assert "noise v(outp) vprobe lin 85 5000000 425000000 1" in lines
    with pytest.raises(NoiseError):
        noise.sideband_frequencies(140e6, 3e6, (1,))


# SIMULATION OUTPUT

def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(spice.ModelError):
        spice.read_table(str(tmp_path / "none.dat"))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(ifout)\n 0.0 1.0\n 1e-9 nan\n")
    with pytest.raises(spice.ModelError):
        spice.read_table(str(garbled))
    short = tmp_path / "short.dat"
    short.write_text(" time v(ifout)\n 0.0 1.0 2.0\n 1e-9 1.0 2.0\n")
    with pytest.raises(spice.ModelError):
        spice.read_table(str(short))
    text = tmp_path / "text.dat"
    text.write_text(" time v(ifout)\n 0.0 one\n")
    with pytest.raises(spice.ModelError):
        spice.read_table(str(text))
    good = tmp_path / "good.dat"
    good.write_text(" time v(ifout)\n 0.0 1.0\n 1e-9 2.0\n")
    with pytest.raises(spice.ModelError):
        spice.read_table(str(good), ["v(probe)"])


def test_echoed_value_must_be_single_and_numeric():
    assert spice.echoed("outp_rest = 1.25\n", "outp_rest") == 1.25
    with pytest.raises(spice.ModelError):
        spice.echoed("outp_rest = 1.25\noutp_rest = 1.3\n", "outp_rest")
    with pytest.raises(spice.ModelError):
        spice.echoed("outp_rest = x\n", "outp_rest")
    with pytest.raises(spice.ModelError):
        spice.echoed("", "outp_rest")


def test_unfilled_deck_marks_fail():
    with pytest.raises(spice.ModelError):
        spice.deck_text("chain", {"HEADER": "h", "NETLIST": "n"})


def test_failed_ngspice_run_fails(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.spice").write_text("* broken\nr1 a 0 1k\nx1 a 0 nokit_cell\n.end\n")
    monkeypatch.setattr(spice, "DECKS", str(decks))
    folder = tmp_path / "run"
    spice.prepare(str(folder))
    with pytest.raises(spice.ModelError):
        spice.run(str(folder), "broken", {})


STEP_FOLLOWER = 0.8  # gate RF over probe in the synthetic stepped runs


def step_levels():
    return [bench.FIRST_DBV] + [bench.JUMP_DBV + bench.STEP_DB * k for k in range(bench.LEVELS - 1)]


def write_steps(folder, gain_of):
    """A stepped run whose gate RF is STEP_FOLLOWER times the probe and whose IF over the
    gate RF is gain_of(gate RF peak)."""
    time = np.linspace(0, bench.LEVELS * bench.HOLD, bench.LEVELS * 3000 + 1)
    # a sample on a level's end belongs to that level, as its last window ends there
    level = np.clip(np.ceil(time / bench.HOLD) - 1, 0, bench.LEVELS - 1).astype(int)
    peak = np.array([eq.peak_of(value) for value in step_levels()])[level]
    probe = peak * np.sin(2 * math.pi * bench.F_RF * time)
    rf = STEP_FOLLOWER * probe
    ifout = 0.6 + gain_of(STEP_FOLLOWER * peak) * STEP_FOLLOWER * peak * \
        np.cos(2 * math.pi * bench.F_IF * time)
    with open(os.path.join(folder, "steps.dat"), "w") as handle:
        handle.write(" time v(probe) rf v(ifout)\n")
        for row in zip(time, probe, rf, ifout):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def soft_clip_gain(amplitude):
    return 1.2 * np.array([eq.core_compression(x, 0.2, 3.0) for x in np.atleast_1d(amplitude)])


def test_stepped_run_recovers_the_compression(tmp_path):
    write_steps(str(tmp_path), soft_clip_gain)
    found = bench.steps(str(tmp_path))
    assert found["core_limit"] == pytest.approx(0.2, rel=0.02)
    first = STEP_FOLLOWER * eq.peak_of(bench.FIRST_DBV)
    assert found["core_step_gain"] == pytest.approx(soft_clip_gain(first)[0], rel=1e-3)
    assert found["steps_top_v"] == pytest.approx(STEP_FOLLOWER * eq.peak_of(step_levels()[-1]),
                                                 rel=1e-3)


def test_stepped_run_reads_its_own_compression_point(tmp_path):
    write_steps(str(tmp_path), soft_clip_gain)
    found = bench.steps(str(tmp_path))
    levels = step_levels()
    moved = [20 * math.log10(soft_clip_gain(STEP_FOLLOWER * eq.peak_of(level))[0]
                             / soft_clip_gain(STEP_FOLLOWER * eq.peak_of(levels[0]))[0])
             for level in levels]
    k = next(index for index, value in enumerate(moved) if value <= -1.0)
    share = (-1.0 - moved[k - 1]) / (moved[k] - moved[k - 1])
    expected = levels[k - 1] + share * (levels[k] - levels[k - 1])
    assert found["steps_ip1db_dbv"] == pytest.approx(expected, abs=0.01)
    assert not found["steps_capped"]


def test_stepped_run_without_compression_stops_the_range_at_its_top(tmp_path):
    write_steps(str(tmp_path), lambda a: 1.2 + 0 * a)
    found = bench.steps(str(tmp_path))
    parameters = dict(PARAMETERS, core_limit=found["core_limit"],
                      core_sharpness=found["core_sharpness"],
                      core_expansion=found["core_expansion"], steps_top_v=found["steps_top_v"])
    level, capped = eq.compression_point(parameters, -60.0)
    assert capped
    assert found["steps_capped"]
    assert found["steps_ip1db_dbv"] == pytest.approx(step_levels()[-1], abs=0.01)


def test_stepped_run_with_a_missing_column_fails(tmp_path):
    (tmp_path / "steps.dat").write_text(" time v(probe) rf\n 0 0 0\n 1e-9 0 0\n")
    with pytest.raises(spice.ModelError):
        bench.steps(str(tmp_path))


def test_bench_exits_nonzero_without_its_environment():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_bench_exits_nonzero_on_a_garbled_run_folder(tmp_path):
    (tmp_path / "lo.dat").write_text(" time lop lon rfp rfn v(ifout)\n 0 garbled\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h.spice"),
               SIGNOFF_NETLIST=NETLIST, SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "model.bench", "--evaluate-only"], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "lo.dat" in result.stderr


def test_lo_feedthrough_and_gain_curve():
    assert eq.lo_feedthrough(1e-4, 0.5) == pytest.approx(20 * math.log10(5e-5 / math.sqrt(2)))
    small = eq.db(eq.conversion_gain(PARAMETERS))
    curve = eq.gain_curve(PARAMETERS, [-80.0, -60.0])
    assert curve == pytest.approx([small, small], abs=1e-4)
