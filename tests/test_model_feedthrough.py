import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from model import bench  # noqa: E402
from model import equations as eq  # noqa: E402
from model import spice  # noqa: E402

# Hand figures of the synthetic feedthrough files below.
#
#   wire      0.5 ohm + j 2 pi 140 MHz 0.5 nH = 0.5 + j0.439823 ohm, |Z| 0.665916
#   GNDL      40 uA at the LO through the transfer mean (0.3 - 0.2j + 0.1 - 0.2j) / 2
#             = 0.2 - 0.2j: 7.518584e-6 - j0.481416e-6 V
#   VDD       10 uA drawn through the transfer -0.02 in both states:
#             +0.02 Z 10 uA = 1.0e-7 + j0.879646e-7 V
#   bounce    7.618584e-6 - j0.393452e-6 V, 7.628737 uV peak, -105.361 dBV
#   quad      4e-6 at +90 degrees on 0.5 V of LO at the gates: j2.0e-6 V
#   nominal   7.618584e-6 + j1.606548e-6 V, 7.786130 uV peak, -105.184 dBV
#
#   offsets   followers +-3 mV, RF pairs +-4 mV in an independent pattern, gm 1 mS:
#             sigma of dI = 1 mS * 5 mV = 5 uA
#   steering  a square LO of +-0.5 V on tanh(v / 0.1 V): its fundamental on the
#             256-point grid is (4 / 256) / sin(pi / 256) tanh(5) = 1.273156
#   spread    80 ohm * 5 uA * 1.273156 = 509.262 uV peak, -68.871 dBV
#   rms       nominal and spread in power: -68.870 dBV
#   worst     2.701271 * 509.262 uV with the nominal in power: -60.240 dBV
WIRE = complex(0.5, 2 * math.pi * bench.F_LO * 0.5e-9)
GROUND_CURRENT = 40e-6
SUPPLY_CURRENT = 10e-6
GATE_LO = 0.5
FOLLOWER_MV = 3.0
PAIR_MV = 4.0
GM = 1e-3
REST_CURRENT = 20e-6


# SYNTHETIC FILES

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], float) for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def sample_offsets(index):
    """Follower and RF pair offsets (V) of sample index, each +-sigma, in different patterns."""
    follower = FOLLOWER_MV * 1e-3 * (1 if index % 2 == 0 else -1)
    pair = PAIR_MV * 1e-3 * (1 if index % 4 < 2 else -1)
    return follower, pair


def write_feedthrough(folder, seeds=bench.OFFSET_SEEDS):
    """Every file that the feedthrough figures read back from their block runs."""

    # run on ideal connections, LO phasors at zero phase
    time = np.arange(8001) * 10e-12
    turn = np.cos(2 * math.pi * bench.F_LO * time)
    write_table(os.path.join(folder, "supply.dat"), {
        "time": time, "lop": 1.55 + GATE_LO / 2 * turn, "lon": 1.55 - GATE_LO / 2 * turn,
        "supply": 2.5e-3 + SUPPLY_CURRENT * turn, "ground": 2.5e-3 + GROUND_CURRENT * turn})

    # transfers at the LO in the two held states
    transfers = {"ground": (0.3 - 0.2j, 0.1 - 0.2j), "supply": (-0.02, -0.02),
                 "outputs": (70 - 40j, 90 + 40j)}
    for path, states in transfers.items():
        for state, value in zip("ab", states):
            write_table(os.path.join(folder, f"coupling_{path}_{state}.dat"),
                        {"frequency": [bench.F_LO], "h_re": [complex(value).real],
                         "h_im": [complex(value).imag]})

    # mismatch samples
    vlo = np.round(np.arange(-0.6, 0.6001, 0.04), 3)
    for index, seed in enumerate(seeds):
        follower, pair = sample_offsets(index)
        imbalance = GM * (follower + pair)
        step = GM * bench.RF_STEP
        name = os.path.join(folder, f"offsets.{seed:02d}")
        with open(f"{name}.log", "w") as handle:
            handle.write(f"follower_offset = {follower:.9e}\n"
                         f"iout_high = {REST_CURRENT + imbalance:.9e}\n"
                         f"iout_low = {REST_CURRENT - imbalance:.9e}\n"
                         f"iout_high_step = {REST_CURRENT + imbalance + step:.9e}\n"
                         f"iout_low_step = {REST_CURRENT - imbalance - step:.9e}\n")
        write_table(f"{name}.dat", {"v-sweep": vlo, "v(vlo)": vlo,
                                    "iout": REST_CURRENT + imbalance * np.tanh(vlo / 0.1)})


def square_levels():
    return {"lo_wave": np.where(np.arange(256) < 128, 0.5, -0.5)}


def parameters():
    return {"lo_transfer": 4e-6, "lo_transfer_phase": math.pi / 2, "pair_gm": GM,
            "switch_knee": 0.1, "switch_cubic": 0.0, "switch_offset": 0.0}


@pytest.fixture
def run_folder(tmp_path):
    write_feedthrough(str(tmp_path))
    return str(tmp_path)


# EQUATIONS

def test_commutated_offset_reaches_ifout_through_the_transimpedance():
    """5 uA commutated by an ideal square steering into 80 ohm: 80 * 5 uA * 4/pi."""
    theta = 2 * math.pi * (np.arange(4096) + 0.5) / 4096
    steering = np.sign(np.cos(theta))
    peak = eq.lo_from_imbalance(-5e-6, steering, 80 * np.exp(1j))
    assert peak == pytest.approx(80 * 5e-6 * 4 / math.pi, rel=1e-5)
    assert eq.dbv(peak) == pytest.approx(-68.870, abs=0.01)


def test_offsets_add_in_power_through_the_pair():
    assert eq.offset_current_sigma(3e-3, 4e-3, -1e-3) == pytest.approx(5e-6)
    assert eq.pair_offset(5e-6, 1e-3, 3e-3) == pytest.approx(2e-3)


def test_bounce_of_ground_and_supply_wires():
    bounce = eq.bounce_at_ifout(40e-6, WIRE, 0.2 - 0.2j, 10e-6, WIRE, -0.02)
    assert bounce.real == pytest.approx(7.618584e-6, rel=1e-5)
    assert bounce.imag == pytest.approx(-0.393452e-6, rel=1e-4)
    assert eq.lo_state_mean(0.3 - 0.2j, 0.1 - 0.2j) == pytest.approx(0.2 - 0.2j)


def test_spread_and_worst_over_mismatch():
    """3 and 4 add to 5 in power; the worst of 100 normal draws has a median of 2.7013 sigma."""
    assert eq.rms_over_mismatch(-3e-6, 4e-6) == pytest.approx(5e-6)
    assert eq.worst_factor(100) == pytest.approx(2.7013, abs=1e-4)
    assert eq.worst_factor(1) == pytest.approx(0.6745, abs=1e-4)
    assert eq.worst_over_mismatch(0.0, 1e-3, 100) == pytest.approx(2.7013e-3, rel=1e-4)
    assert eq.rms_about_zero([3.0, -3.0, 3.0, -3.0]) == pytest.approx(3.0)


# FIGURES OF A SYNTHETIC RUN

def test_feedthrough_known_answer(run_folder):
    figures = bench.feedthrough(run_folder, square_levels(), parameters())
    assert figures["loft_bounce_dbv"] == pytest.approx(-105.361, abs=0.01)
    assert figures["loft_nominal_dbv"] == pytest.approx(-105.184, abs=0.01)
    assert figures["loft_rms_dbv"] == pytest.approx(-68.870, abs=0.01)
    assert figures["loft_worst_dbv"] == pytest.approx(-60.240, abs=0.01)
    assert figures["follower_offset_mv"] == pytest.approx(FOLLOWER_MV, rel=1e-6)
    assert figures["pair_offset_mv"] == pytest.approx(PAIR_MV, rel=1e-6)
    assert figures["offset_current_ua"] == pytest.approx(5.0, rel=1e-6)
    assert figures["loft_transimpedance_ohm"] == pytest.approx(80.0, rel=1e-9)
    assert figures["ground_current_ua"] == pytest.approx(40.0, rel=1e-4)
    assert figures["supply_current_ua"] == pytest.approx(10.0, rel=1e-4)
    assert figures["quad_offset_db"] == pytest.approx(0.0, abs=0.01)


def test_feedthrough_follows_a_larger_spread(run_folder):
    """Offsets twice as large lift the rms and the worst by 6.02 dB; the nominal stays."""
    before = bench.feedthrough(run_folder, square_levels(), parameters())
    for seed in bench.OFFSET_SEEDS:
        path = os.path.join(run_folder, f"offsets.{seed:02d}.log")
        with open(path) as handle:
            lines = [line.split(" = ") for line in handle.read().splitlines()]
        values = {name: float(value) for name, value in lines}
        step = GM * bench.RF_STEP
        imbalance = values["iout_high"] - values["iout_low"]  # twice the sample's own
        with open(path, "w") as handle:
            handle.write(f"follower_offset = {2 * values['follower_offset']:.9e}\n"
                         f"iout_high = {REST_CURRENT + imbalance:.9e}\n"
                         f"iout_low = {REST_CURRENT - imbalance:.9e}\n"
                         f"iout_high_step = {REST_CURRENT + imbalance + step:.9e}\n"
                         f"iout_low_step = {REST_CURRENT - imbalance - step:.9e}\n")
    after = bench.feedthrough(run_folder, square_levels(), parameters())
    assert after["loft_rms_dbv"] - before["loft_rms_dbv"] == pytest.approx(6.02, abs=0.02)
    assert after["loft_worst_dbv"] - before["loft_worst_dbv"] == pytest.approx(6.02, abs=0.02)
    assert after["loft_nominal_dbv"] == before["loft_nominal_dbv"]


# INPUTS THAT MUST FAIL

def test_a_missing_sample_fails(run_folder):
    os.remove(os.path.join(run_folder, "offsets.07.log"))
    with pytest.raises(spice.ModelError):
        bench.feedthrough(run_folder, square_levels(), parameters())


def test_a_garbled_sample_fails(run_folder):
    path = os.path.join(run_folder, "offsets.03.log")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("iout_low = ", "iout_low = x"))
    with pytest.raises(spice.ModelError):
        bench.feedthrough(run_folder, square_levels(), parameters())


def test_a_short_supply_run_fails(run_folder):
    path = os.path.join(run_folder, "supply.dat")
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[:300])
    with pytest.raises(spice.ModelError):
        bench.feedthrough(run_folder, square_levels(), parameters())


def test_a_transfer_off_the_lo_fails(run_folder):
    write_table(os.path.join(run_folder, "coupling_ground_b.dat"),
                {"frequency": [bench.F_IF], "h_re": [0.1], "h_im": [-0.2]})
    with pytest.raises(spice.ModelError):
        bench.feedthrough(run_folder, square_levels(), parameters())


def test_an_lo_beyond_the_sweep_fails(run_folder):
    levels = {"lo_wave": np.where(np.arange(256) < 128, 0.65, -0.65)}
    with pytest.raises(spice.ModelError):
        bench.feedthrough(run_folder, levels, parameters())


def test_too_few_samples_have_no_sigma():
    with pytest.raises(eq.FitError):
        eq.rms_about_zero([1e-3])
    with pytest.raises(eq.FitError):
        eq.rms_about_zero([1e-3, float("nan")])


def test_mismatch_header_needs_the_switch_and_the_seed():
    header = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    sample = spice.mismatch_header(header, 17)
    assert ".param MC_MM_SWITCH=1\n" in sample and ".option seed=17\n" in sample
    assert ".param MC_PR_SWITCH=0\n" in sample
    with pytest.raises(spice.ModelError):
        spice.mismatch_header(header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), 17)
    with pytest.raises(spice.ModelError):
        spice.mismatch_header(header.replace(".option seed=1 \n", ""), 17)


def test_fixture_wires_are_read_from_the_bench():
    fixture = bench.FIXTURE
    assert spice.element_value(fixture, "rgndl") == 0.5
    assert spice.element_value(fixture, "lgndl") == pytest.approx(0.5e-9)
    with pytest.raises(spice.ModelError):
        spice.element_value(fixture, "lnothing")
    with pytest.raises(spice.ModelError):
        spice.spice_number("half")
