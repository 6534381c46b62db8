import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import loop  # noqa: E402

NETLIST = """* two cells
.subckt other A B
R1 A B 1k
.ends
.subckt amp VDD GNDL OUT
XM1 N1 IN GNDL GNDL sky130_fd_pr__nfet_01v8 L=1 W=2
+ nf=1
XM2 OUT N1 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XM3 OUT OUT GNDL GNDL sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
R2 OUT IN GNDL sky130_fd_pr__res_high_po W=1 L=10
.ends amp
"""


def linear_loop(gain, z_out, z_in, v_probe, i_probe):
    """Loaded side b, driving side a, probe source v_b - v_a, current b to a."""
    matrix = np.array([[1, gain, z_out], [0, 1, -z_in], [-1, 1, 0]], complex)
    v_a, v_b, current = np.linalg.solve(matrix, np.array([0, z_in * i_probe, v_probe], complex))
    return v_b, -current


# TIAN DOUBLE INJECTION

@pytest.mark.parametrize("gain,z_out,z_in", [(300, 2e3, 1e9), (40 - 30j, 5e3 + 1e3j, 2e4 - 9e3j)])
def test_tian_recovers_loaded_loop_gain(gain, z_out, z_in):
    v_v, i_v = linear_loop(gain, z_out, z_in, 1, 0)
    v_i, i_i = linear_loop(gain, z_out, z_in, 0, 1)
    expected = gain * z_in / (z_in + z_out)
    assert loop.tian(v_v, i_v, v_i, i_i) == pytest.approx(expected, rel=1e-9)


def test_margins_of_two_pole_loop():
    frequency = np.logspace(1, 9, 3201)
    s = 2j * math.pi * frequency
    gain, unity, margin = loop.margins(frequency, 1000 / ((1 + s * 1e-3) * (1 + s * 1e-6)))
    # analytic unity-gain frequency and phase margin of the same loop
    w = np.logspace(3, 8, 200001)
    magnitude = 1000 / np.sqrt((1 + (w * 1e-3) ** 2) * (1 + (w * 1e-6) ** 2))
    w_unity = w[np.argmin(abs(magnitude - 1))]
    expected = 180 - math.degrees(math.atan(w_unity * 1e-3) + math.atan(w_unity * 1e-6))
    assert gain == pytest.approx(60.0, abs=0.05)
    assert unity == pytest.approx(w_unity / (2 * math.pi), rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 40 < margin < 60


def test_margins_sign_of_a_phase_lag():
    frequency = np.logspace(1, 9, 801)
    s = 2j * math.pi * frequency
    slow = loop.margins(frequency, 1000 / ((1 + s * 1e-3) * (1 + s * 1e-6)))[2]
    fast = loop.margins(frequency, 1000 / ((1 + s * 1e-3) * (1 + s * 1e-8)))[2]
    assert fast > slow + 20


def test_margins_need_a_crossing():
    frequency = np.logspace(1, 3, 50)
    with pytest.raises(loop.LoopError):
        loop.margins(frequency, np.full(50, 100.0 + 0j))
    with pytest.raises(loop.LoopError):
        loop.margins(frequency, np.full(50, 0.5 + 0j))


# LOOP BREAK IN THE NETLIST

def test_break_moves_only_the_listed_gate():
    lines = loop.subcircuit(NETLIST, "amp")
    copy, ports = loop.break_loop(lines, "amp", "N1", ["XM2"])
    assert ports == ["VDD", "GNDL", "OUT"]
    assert copy[0] == ".subckt amp_loop VDD GNDL OUT N1 LOOPB"
    assert any(line.startswith("XM2 OUT LOOPB VDD VDD") for line in copy)
    assert any(line.startswith("XM1 N1 IN GNDL GNDL") and "nf=1" in line for line in copy)


def test_break_refuses_wrong_gate_and_missing_device():
    lines = loop.subcircuit(NETLIST, "amp")
    with pytest.raises(loop.LoopError):
        loop.break_loop(lines, "amp", "N1", ["XM3"])
    with pytest.raises(loop.LoopError):
        loop.break_loop(lines, "amp", "N1", ["XM9"])
    with pytest.raises(loop.LoopError):
        loop.break_loop(lines, "amp", "OUT", ["XM3"])


def test_missing_cell_fails():
    with pytest.raises(loop.LoopError):
        loop.subcircuit(NETLIST, "bias")


def test_garbled_ac_data_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("1 2 3\n4 5 x\n")
    with pytest.raises(loop.LoopError):
        loop.read_columns(str(path), 9)
    with pytest.raises(loop.LoopError):
        loop.read_columns(str(tmp_path / "none.dat"), 9)


def test_bad_nodeset_fails():
    with pytest.raises(loop.LoopError):
        loop.nodeset(["ncore"])
    assert loop.nodeset(["ncore=0.95"]) == ".nodeset v(x1.ncore)=0.95"
