import math
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from model import bench  # noqa: E402
from model import noise  # noqa: E402
from test_model_feedthrough import write_feedthrough, write_table  # noqa: E402

NETLIST = os.path.join(ROOT, "tests", "cases", "segmented_netlist.spice")
HARMONICS = (1, 3, 5, 7)
PERIOD = 1 / bench.F_LO

# Hand figures of the synthetic run below, from the block equations of the
# error and noise model.
#
#   follower  0.9 / |1 + j 135/1350|               = 0.895533
#   RF pair   gm 1 mS, pole factor 1 / |1 + j 135/675| = 0.980581
#   switching a square LO of +-0.5 V on tanh(v / 0.1 V) steers +-1, so 2/pi
#   load      Y = 1/3 kohm + j 2 pi 5 MHz 2 pF at both LO levels, |1/Y| = 2948.08 ohm
#   driver    0.8 / |1 + j 5/50|                   = 0.796030
#   G = 0.895533 * 1e-3 * 0.980581 * 0.636620 * 2948.08 * 0.796030 = 1.311941 (2.3583 dB)
FOLLOWER_GAIN = 0.895533
RF_FACTOR = 0.980581
OUTPUT_IMPEDANCE = 2948.08
DRIVER_GAIN = 0.796030
GAIN = 1.311941
CHAIN_EXCESS_DB = 0.25  # the chain's own gain sits this far above the model's

# Noise densities (nV/rtHz) in the held states a, b and m, flat over every sweep
FOLLOWER = "m.xin.x37.msky130_fd_pr__pfet_01v8_lvt"
TAIL = "m.xmix.x1.msky130_fd_pr__nfet_01v8"
LOAD = "r.xmix.x34.rbody"
DRIVER = "m.xout.xm1.msky130_fd_pr__nfet_01v8_lvt"
BIAS_FILTER = "r.xbias.xrfn.rbody"
FILTER_SEGMENTS = [f"r.xmix.x{n}.rbody" for n in (84, 42, 5, 95, 85, 16, 6, 96)]
GATE_SEGMENTS = [f"r.xin.x{n}.rbody" for n in (34, 21, 54, 39, 33, 60, 59, 38)]
HELD = {FOLLOWER: (4.0, 2.0, 1.0), TAIL: (5.0, 5.0, 5.0), LOAD: (6.0, 2.0, 0.5),
        DRIVER: (2.0, 2.0, 1.0), BIAS_FILTER: (1.0, 1.0, 1.0)}
HELD.update({name: (0.5, 0.5, 0.5) for name in FILTER_SEGMENTS + GATE_SEGMENTS})

# Folded factors seen at OUTP. The follower reaches OUTP more in state a,
# where its sidebands carry half its density squared at f_IF, and is white in
# state b. The load is after the switch and shaped in both states.
FOLLOWER_SHAPE = {"a": 0.5, "b": 1.0}
LOAD_SHAPE = 0.3


# RUN FOLDER

def one_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def lo_square(time):
    # edges half a step of the 256-point period grid away from its points
    phase = (bench.F_LO * time - 1 / 512) % 1
    return np.where(phase < 0.5, 1.0, -1.0)


def write_noise(path, frequency, densities):
    """A noise1 wrdata file: each element's total and one generator, and the output."""
    columns = {"frequency": frequency}
    power = np.zeros_like(frequency)
    for name, density in densities.items():
        density = np.broadcast_to(np.asarray(density, float), frequency.shape)
        columns[f"onoise.{name}"] = density
        columns[f"onoise.{name}.id"] = density
        power = power + density ** 2
    columns["onoise_spectrum"] = np.sqrt(power)
    write_table(path, columns)


def write_noise_runs(folder, swapped=False):
    order = {"a": "b", "b": "a", "m": "m"} if swapped else {"a": "a", "b": "b", "m": "m"}
    band = np.linspace(4.5e6, 5.5e6, 21)
    wide = np.logspace(math.log10(0.5e6), math.log10(50e6), 41)
    for index, state in enumerate(noise.STATES):
        densities = {name: levels[index] * 1e-9 for name, levels in HELD.items()}
        write_noise(os.path.join(folder, f"band.{order[state]}.dat"), band, densities)
        write_noise(os.path.join(folder, f"wide.{order[state]}.dat"), wide, densities)

    points = noise.sideband_frequencies(bench.F_LO, bench.F_IF, HARMONICS)
    sweep = np.arange(points[0], points[-1] + 1, points[0], dtype=float)
    at_if = sweep == points[0]
    for state, follower_at_if, load_at_if in (("a", 1e-9, 2e-12), ("b", 0.5e-9, 1e-12)):
        follower = np.where(at_if, 1.0, math.sqrt(FOLLOWER_SHAPE[state])) * follower_at_if
        load = np.where(at_if, 1.0, math.sqrt(LOAD_SHAPE)) * load_at_if
        write_noise(os.path.join(folder, f"shape.{order[state]}.dat"), sweep,
                    {FOLLOWER: follower, LOAD: load, "r.rref": np.full_like(sweep, 1e-12)})


def write_run(folder, swapped=False):
    """Every file that the bench reads back from its block runs at one corner."""

    # LO path run
    time = np.arange(6001) * PERIOD / 1000
    square = lo_square(time)
    write_table(os.path.join(folder, "lo.dat"), {
        "time": time, "lop": 1.55 + 0.25 * square, "lon": 1.55 - 0.25 * square,
        "rfp": np.full_like(time, 0.9), "rfn": np.full_like(time, 0.9),
        "v(ifout)": 0.7 + 1e-4 * np.sin(2 * math.pi * bench.F_LO * time)})

    # follower
    frequency = np.logspace(6, 9.3, 61)
    gain = one_pole(frequency, 0.9, 1.35e9)
    write_table(os.path.join(folder, "follower_ac.dat"),
                {"frequency": frequency, "gain_re": gain.real, "gain_im": gain.imag})
    gate = np.linspace(-0.5, 0.5, 101)
    write_table(os.path.join(folder, "follower_dc.dat"),
                {"gate": gate, "rf": 0.3 + gate - 3.0 * gate ** 3})

    # mixer core and driver
    with open(os.path.join(folder, "mixer.log"), "w") as handle:
        handle.write("outp_rest = 1.2000\n")
    frequency = np.logspace(5, 8, 31)
    outp = one_pole(frequency, 2.0, 20e6)
    ifout = outp * one_pole(frequency, 0.8, 50e6)
    write_table(os.path.join(folder, "mixer_ac.dat"),
                {"frequency": frequency, "outp_re": outp.real, "outp_im": outp.imag,
                 "ifout_re": ifout.real, "ifout_im": ifout.imag})
    write_table(os.path.join(folder, "mixer_lo.dat"),
                {"frequency": [bench.F_LO], "lo_ifout_re": [1e-5], "lo_ifout_im": [0.0],
                 "lo_gate_re": [1.0], "lo_gate_im": [0.0]})

    # RF pair
    vd = np.array([-0.02, -0.01, 0.0, 0.01, 0.02])
    write_table(os.path.join(folder, "pair_vd_a.dat"), {"v(vd)": vd, "iout": 50e-6 + 1e-3 * vd})
    write_table(os.path.join(folder, "pair_vd_b.dat"), {"v(vd)": vd, "iout": 50e-6 - 1e-3 * vd})
    vlo = np.linspace(-0.6, 0.6, 61)
    steered = bench.RF_STEP * 0.9e-3 * np.tanh(vlo / 0.1)
    write_table(os.path.join(folder, "pair_vlo_p.dat"), {"v(vlo)": vlo, "iout": 50e-6 + steered})
    write_table(os.path.join(folder, "pair_vlo_n.dat"), {"v(vlo)": vlo, "iout": 50e-6 - steered})
    frequency = np.logspace(6, 9.3, 61)
    gm = one_pole(frequency, 1e-3, 675e6)
    write_table(os.path.join(folder, "pair_ac.dat"),
                {"frequency": frequency, "gm_re": gm.real, "gm_im": gm.imag})

    # Both quad pairs conduct near a zero LO, which a square LO never reaches.
    for index, level in enumerate(bench.lo_admittance_levels()):
        conductance = 1 / 3000 + 2e-4 * max(0.0, 1 - abs(level) / 0.2)
        write_table(os.path.join(folder, f"admittance.{index:02d}.dat"),
                    {"frequency": [bench.F_IF], "y_re": [conductance],
                     "y_im": [2 * math.pi * bench.F_IF * 2e-12]})

    # stepped run with the follower's cubic alone, the core flat
    time = np.linspace(0, bench.LEVELS * bench.HOLD, bench.LEVELS * 3000 + 1)
    levels = [bench.FIRST_DBV] + [bench.JUMP_DBV + bench.STEP_DB * k
                                  for k in range(bench.LEVELS - 1)]
    index = np.clip(np.ceil(time / bench.HOLD) - 1, 0, bench.LEVELS - 1).astype(int)
    probe_peak = np.array([math.sqrt(2) * 10 ** (level / 20) for level in levels])[index]
    amplitude = FOLLOWER_GAIN * probe_peak * (1 - 0.75 * 3 * probe_peak ** 2)
    write_table(os.path.join(folder, "steps.dat"), {
        "time": time, "v(probe)": probe_peak * np.sin(2 * math.pi * bench.F_RF * time),
        "rf": amplitude * np.sin(2 * math.pi * bench.F_RF * time),
        "v(ifout)": 0.6 + 1.2 * amplitude * np.cos(2 * math.pi * bench.F_IF * time)})

    # whole chain at 10 mV peak
    time = np.linspace(0, 650e-9, 6501)
    chain_gain = GAIN * 10 ** (CHAIN_EXCESS_DB / 20)
    write_table(os.path.join(folder, "chain.dat"), {
        "time": time, "v(probe)": 0.01 * np.sin(2 * math.pi * bench.F_RF * time),
        "v(ifout)": 0.7 + 0.01 * chain_gain * np.cos(2 * math.pi * bench.F_IF * time),
        "idd": np.full_like(time, 2.5e-3)})

    write_noise_runs(folder, swapped)
    write_feedthrough(folder)


@pytest.fixture
def run_folder(tmp_path):
    write_run(str(tmp_path))
    return str(tmp_path)


# BLOCK FITS

def test_lo_levels_of_a_square_lo(run_folder):
    levels = bench.lo_levels(run_folder)
    assert levels["lo_peak"] == pytest.approx(0.5, abs=1e-9)
    assert levels["lo_fundamental"] == pytest.approx(4 / math.pi * 0.5, rel=1e-4)
    assert (levels["lo_high"], levels["lo_low"], levels["lo_mean"]) == \
        pytest.approx((1.8, 1.3, 1.55), abs=1e-9)
    assert levels["rf_cm"] == pytest.approx(0.9)
    assert levels["lo_at_ifout"] == pytest.approx(1e-4, rel=1e-3)
    assert sorted(set(np.round(levels["lo_wave"], 9))) == [-0.5, 0.5]


def test_follower_gain_and_cubic(run_folder):
    found = bench.follower(run_folder)
    assert found["follower_gain"] == pytest.approx(FOLLOWER_GAIN, rel=1e-5)
    assert found["follower_pole"] == pytest.approx(1.35e9, rel=1e-4)
    assert found["follower_dc_gain"] == pytest.approx(0.9, rel=1e-5)
    assert (found["follower_c1"], found["follower_c3"]) == pytest.approx((1.0, -3.0), rel=1e-6)


def test_mixer_load_and_driver(run_folder):
    with open(os.path.join(run_folder, "mixer.log")) as handle:
        found = bench.mixer(run_folder, handle.read())
    assert found["outp_rest"] == 1.2
    assert (found["load_gain"], found["if_pole"]) == pytest.approx((2.0, 20e6), rel=1e-4)
    assert found["driver_gain"] == pytest.approx(DRIVER_GAIN, rel=1e-5)
    assert found["driver_pole"] == pytest.approx(50e6, rel=1e-4)
    assert found["lo_transfer"] == pytest.approx(1e-5)


def test_pair_gm_switching_and_load(run_folder):
    found = bench.pair(run_folder, bench.lo_levels(run_folder))
    assert found["pair_gm"] == pytest.approx(1e-3, rel=1e-9)
    assert found["pair_rf_factor"] == pytest.approx(RF_FACTOR, rel=1e-5)
    assert found["switching_gain"] == pytest.approx(2 / math.pi, rel=1e-3)
    assert found["switch_knee"] == pytest.approx(0.1, rel=0.02)
    assert found["output_impedance"] == pytest.approx(OUTPUT_IMPEDANCE, rel=1e-5)
    assert found["load_kohm_avg"] == pytest.approx(3.0, rel=1e-6)
    assert found["if_pole_avg"] == pytest.approx(26.526e6, rel=1e-4)


# LINEAR RANGE

def test_linear_range_known_answer(run_folder):
    """Range of the synthetic run from its hand figures.

    The output noise of the noise runs is sqrt(59.5e-12) = 7.7136 uV rms
    (see the noise test below), so the bottom is
    20 log10(7.7136e-6 / 1.311941) = -104.613 dBV.

    The core does not compress in the stepped run, so the top is set by the
    follower's cubic, y = u - 3 u^3. Its gain falls by 0.75 * 3 * A^2, which
    reaches 1 dB (1 - 10^(-1/20) = 0.108749) at A^2 = 0.108749 / 2.25, so
    A = 0.219847 V peak and the top is 20 log10(A / sqrt(2)) = -16.168 dBV.
    The RF at the gates is then 0.18 V, well inside the stepped run's 0.45 V.
    The soft clip fitted to the flat stepped run moves the top by less than
    0.01 dB.

    The range is 88.445 dB. At the chain's 10 mV peak the model gain is
    2.3583 dB less 0.75 * 3 * 1e-4 of the cubic (0.0020 dB), so its gain
    error against the chain's is 0.2520 dB.
    """
    parameters, figures, estimate = bench.evaluate(run_folder, NETLIST)
    assert figures["range_bottom_dbv"] == pytest.approx(-104.613, abs=0.02)
    assert figures["range_top_dbv"] == pytest.approx(-16.168, abs=0.02)
    assert figures["linear_range_db"] == pytest.approx(88.445, abs=0.05)
    assert figures["top_at_last_step"] == 0.0
    assert figures["ip1db_dbv"] == pytest.approx(-16.168, abs=0.02)

    assert figures["model_gain_db"] == pytest.approx(2.3583 - 0.0020, abs=0.005)
    assert figures["chain_gain_db"] == pytest.approx(2.3583 + CHAIN_EXCESS_DB, abs=0.005)
    assert figures["gain_error_db"] == pytest.approx(0.2520, abs=0.005)
    assert figures["chain_probe_dbv"] == pytest.approx(20 * math.log10(0.01 / math.sqrt(2)),
                                                       abs=0.01)

    assert figures["follower_gain_db"] == pytest.approx(-0.9584, abs=0.001)
    assert figures["pair_gm_ms"] == pytest.approx(1.0, rel=1e-6)
    assert figures["driver_gain_db"] == pytest.approx(-1.9814, abs=0.001)
    assert figures["loft_dbv"] == pytest.approx(-83.010, abs=0.01)
    assert figures["loft_quad_dbv"] == pytest.approx(-106.933, abs=0.01)
    assert figures["lo_peak_v"] == pytest.approx(0.5)


def test_feedthrough_of_the_whole_run(run_folder):
    """The feedthrough files of the synthetic run, as in the feedthrough tests, beside a quad
    transfer of 1e-5 at zero phase on 0.5 V of LO: 5 uV adds to the bounce of
    7.618584 - j0.393452 uV, so the nominal is 12.624716 uV peak (-100.986 dBV).
    The spread of 509.26 uV is unchanged, so the rms is -68.869 dBV."""
    _, figures, _ = bench.evaluate(run_folder, NETLIST)
    assert figures["loft_nominal_dbv"] == pytest.approx(-100.986, abs=0.01)
    assert figures["loft_bounce_dbv"] == pytest.approx(-105.361, abs=0.01)
    assert figures["loft_rms_dbv"] == pytest.approx(-68.869, abs=0.02)
    assert figures["offset_current_ua"] == pytest.approx(5.0, rel=1e-6)


# NOISE

@pytest.mark.parametrize("swapped", [False, True], ids=["a_then_b", "b_then_a"])
def test_noise_known_answer(tmp_path, swapped):
    """Noise of the synthetic run in powers of 1e-18 V^2/Hz over the 1 MHz band.

    follower   held 16 and 4, balanced 1: direct 1, commutated 10 - 1 = 9,
               folded with the state a shape 0.5, so 1 + 4.5 = 5.5
    tail       25 in every state, all direct
    load       after the switch, held 36 and 4: their mean 20, unfolded
    driver     after the switch, held 4 and 4: 4
    filters    bias resistor 1, eight mixer core segments of 0.25: 3
    gate       eight follower gate resistor segments of 0.25: 2, direct

    The estimate is 59.5 (7.7136 uV), the held mean (86 + 42) / 2 = 64
    (8.0 uV), direct 55 (7.4162 uV), folded 4.5 (2.1213 uV), filters 3
    (1.7321 uV) and poly resistors 20 + 1 + 2 + 2 = 25 (5.0 uV). Swapping
    states a and b leaves every figure where it is.
    """
    write_run(str(tmp_path), swapped)
    _, figures, estimate = bench.evaluate(str(tmp_path), NETLIST)
    assert figures["noise_uv"] == pytest.approx(7.7136, rel=1e-3)
    assert figures["held_noise_uv"] == pytest.approx(8.0, rel=1e-3)
    assert figures["direct_noise_uv"] == pytest.approx(7.4162, rel=1e-3)
    assert figures["folded_noise_uv"] == pytest.approx(2.1213, rel=1e-3)
    assert figures["filter_noise_uv"] == pytest.approx(1.7321, rel=1e-3)
    assert figures["poly_noise_uv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["input_density_nv"] == pytest.approx(7.7136 / GAIN, rel=1e-3)
    assert figures["range_bottom_dbv"] == pytest.approx(-104.613, abs=0.02)

    cells = noise.instances(NETLIST)
    shares = dict(estimate["top"])
    assert list(shares) == [noise.device(name, cells) for name in (TAIL, LOAD, FOLLOWER)]
    assert list(shares.values()) == pytest.approx([25 / 59.5, 20 / 59.5, 5.5 / 59.5], rel=1e-3)


@pytest.mark.parametrize("swapped", [False, True], ids=["a_then_b", "b_then_a"])
def test_wide_noise_known_answer(tmp_path, swapped):
    # flat densities: 59.5 and 64 of 1e-18 V^2/Hz at every frequency, as in the band
    write_run(str(tmp_path), swapped)
    _, _, estimate = bench.evaluate(str(tmp_path), NETLIST)
    frequency, held, total = estimate["wide"]
    assert len(frequency) == 41
    assert held == pytest.approx(np.full(41, 8.0e-9), rel=1e-6)
    assert total == pytest.approx(np.full(41, math.sqrt(59.5) * 1e-9), rel=1e-6)


def test_bench_runs_the_noise_over_one_megahertz_at_the_if(tmp_path, monkeypatch):
    """The deck lines that simulate() hands to the noise run, with ngspice left out."""
    write_run(str(tmp_path))
    runs = {}

    class RecordedRun:
        def __init__(self, folder, name, values, template=None):
            runs[name] = {**values, "template": template or name}

        def wait(self):
            return "outp_rest = 1.2000\nvbn_rest = 0.6576\nvbp_drop = 0.7582\n"

    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    monkeypatch.setattr(bench, "Run", RecordedRun)
    bench.simulate(str(tmp_path), {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": NETLIST,
                                   "SIGNOFF_VDD": "1.8"})
    lines = runs["noise"]["NOISE_RUNS"]

    bands = re.findall(r"noise v\(ifout\) vprobe lin (\d+) (\S+) (\S+) 1\nsetplot previous\n"
                       r"wrdata band\.(\w)\.dat", lines)
    assert [state for *_, state in bands] == ["a", "b", "m"]
    for points, start, stop, _ in bands:
        assert (float(start), float(stop)) == (4.5e6, 5.5e6)
        assert int(points) >= 3

    # LOP at VDD and LON 0.5 V below it, then the reverse, then both at the mean
    assert "alter vlop dc = 0.0000\nalter vlon dc = 0.5000" in lines
    assert "alter vlop dc = 0.5000\nalter vlon dc = 0.0000" in lines
    assert "alter vlop dc = 0.2500\nalter vlon dc = 0.2500" in lines
    assert lines.count("noise v(outp) vprobe lin 197 5000000 985000000 1") == 2
    assert runs["pair"]["LO_SWING"] == "0.5000"
    assert runs["pair"]["OUT_REST"] == "1.2000"
    assert runs["steps"]["HOLD"] == f"{bench.HOLD:.6e}"

    # one offsets run a seed, each on its own mismatch header
    samples = [name for name in runs if name.startswith("offsets.")]
    assert samples == [f"offsets.{seed:02d}" for seed in range(1, 21)]
    sample = runs["offsets.07"]
    assert sample["template"] == "offsets"
    assert (sample["VBN_REST"], sample["VBP_DROP"], sample["OUT_REST"]) == \
        ("0.65760", "0.75820", "1.2000")
    with open(sample["SAMPLE_HEADER"]) as handle:
        text = handle.read()
    assert ".param MC_MM_SWITCH=1\n" in text and ".option seed=7\n" in text
    assert "supply" in runs and "coupling" in runs


# FILTER SEGMENTS

def test_filter_segments_follow_their_chain():
    cells, ports = noise.read_cells(NETLIST)
    chains = noise.resistor_chains(cells, ports)
    filters = [noise.device(name, cells) for name in FILTER_SEGMENTS]
    gate = [noise.device(name, cells) for name in GATE_SEGMENTS]
    assert len(set(filters)) == 8 and len(set(gate)) == 8
    for segment in filters:
        assert chains[segment] == {"vbn", "vbnf"}
        assert noise.is_filter(segment, chains)
    for segment in gate:
        assert chains[segment] == {"gatep", "gndl"}
        assert not noise.is_filter(segment, chains)
    assert noise.is_filter(noise.device(BIAS_FILTER, cells), chains)
    load = noise.device(LOAD, cells)
    assert chains[load] == {"vdd", "outp"} and not noise.is_filter(load, chains)


def test_a_tapped_net_ends_a_chain(tmp_path):
    netlist = tmp_path / "tapped.spice"
    netlist.write_text("* a filter resistor with a gate on its middle net\n"
                       ".subckt mixer_core VDD GNDL VBN OUTP\n"
                       "X1 VBN mid GNDL sky130_fd_pr__res_high_po_0p35 l=25\n"
                       "X2 mid far GNDL sky130_fd_pr__res_high_po_0p35 l=25\n"
                       "X3 far vbnf GNDL sky130_fd_pr__res_high_po_0p35 l=25\n"
                       "X4 OUTP mid GNDL GNDL sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                       "C1 mid GNDL 1e-15\n"
                       ".ends\n")
    cells, ports = noise.read_cells(str(netlist))
    chains = noise.resistor_chains(cells, ports)
    assert chains["mixer_core res_high_po_0p35 vbn mid gndl"] == {"vbn", "mid"}
    assert chains["mixer_core res_high_po_0p35 mid far gndl"] == {"mid", "vbnf"}
    assert chains["mixer_core res_high_po_0p35 far vbnf gndl"] == {"mid", "vbnf"}
