import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import noise  # noqa: E402

FREQUENCY = np.linspace(4.5e6, 5.5e6, 101)


def write_noise(path, elements, frequency=FREQUENCY, spectrum=None):
    """A wrdata file as ngspice writes a noise1 plot: each element with its generators."""
    columns = {"frequency": frequency, "inoise_spectrum": np.ones_like(frequency)}
    power = np.zeros_like(frequency)
    for name, generators in elements.items():
        total = np.zeros_like(frequency)
        for generator, density in generators.items():
            density = np.broadcast_to(np.asarray(density, float), frequency.shape)
            columns[f"onoise{name}{generator}"] = density
            total = total + density ** 2
        columns[f"onoise{name}"] = np.sqrt(total)
        power = power + total
    columns["onoise_spectrum"] = np.sqrt(power) if spectrum is None else spectrum
    with open(path, "w") as handle:
        handle.write(" ".join(["frequency"] + list(columns)) + "\n")
        for row in zip(frequency, *columns.values()):
            handle.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def circuit(load_nv, tail_nv, extra=None):
    """A load resistor (res_high_po: head and body), a MOS tail and a plain resistor."""
    elements = {
        "_r.xmix.xrlp.rbody": {"_thermal": load_nv * 0.8e-9, "_1overf": 0.0},
        "_r.xmix.xrlp.rhead": {"_thermal": load_nv * 0.6e-9, "_1overf": 0.0},
        ".m.xmix.xmt.msky130_fd_pr__nfet_01v8": {".id": tail_nv * 1e-9, ".1overf": 0.0,
                                                 ".rd": 0.0},
        "_rload": {"_thermal": 1e-9, "_1overf": 0.0},
    }
    elements.update(extra or {})
    return elements


# BAND AND DEVICES

def test_band_power_of_a_flat_density():
    # 10 nV/rtHz over 1 MHz is 10 uV rms
    assert math.sqrt(noise.band_power(FREQUENCY, np.full(101, 10e-9))) == pytest.approx(10e-6)


def test_band_power_of_a_sloped_density():
    density = 1e-9 * FREQUENCY / 5e6
    exact = 1e-18 / 25e12 * (5.5e6 ** 3 - 4.5e6 ** 3) / 3
    assert noise.band_power(FREQUENCY, density) == pytest.approx(exact, rel=1e-4)


def test_device_names():
    assert noise.device("m.xmix.xm1.msky130_fd_pr__nfet_01v8_lvt") == "xmix.xm1"
    assert noise.device("r.xmix.xrlp.rbody") == "xmix.xrlp"
    assert noise.device("d.xdps.dsky130_fd_pr__model__parasitic__diode_ps2dn") == "xdps"
    assert noise.device("rload") == "rload"


def test_generators_are_not_counted_twice(tmp_path):
    write_noise(tmp_path / "n", circuit(3, 4))
    frequency, densities = noise.read_noise(tmp_path / "n")
    powers = noise.device_powers(frequency, densities)
    assert set(powers) == {"xmix.xrlp", "xmix.xmt", "rload"}
    # head and body of one resistor add: 0.8^2 + 0.6^2 of 3 nV/rtHz is 3 nV/rtHz
    assert math.sqrt(powers["xmix.xrlp"] / 1e6) == pytest.approx(3e-9, rel=1e-6)
    assert math.sqrt(powers["xmix.xmt"] / 1e6) == pytest.approx(4e-9, rel=1e-6)


# HELD STATES

def test_shares_and_ranking(tmp_path):
    write_noise(tmp_path / "a", circuit(3, 4))
    write_noise(tmp_path / "b", circuit(3, 4))
    figures = noise.held_states([tmp_path / "a", tmp_path / "b"])
    total = 9 + 16 + 1
    assert figures["share_1_xmix_xmt_pct"] == pytest.approx(100 * 16 / total, rel=1e-6)
    assert figures["share_2_xmix_xrlp_pct"] == pytest.approx(100 * 9 / total, rel=1e-6)
    assert figures["share_3_rload_pct"] == pytest.approx(100 * 1 / total, rel=1e-6)
    assert figures["poly_uv"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("load,tail,first", [(5, 2, "xmix_xrlp"), (2, 5, "xmix_xmt")])
def test_largest_first_in_both_orders(tmp_path, load, tail, first):
    write_noise(tmp_path / "a", circuit(load, tail))
    write_noise(tmp_path / "b", circuit(load, tail))
    figures = noise.held_states([tmp_path / "a", tmp_path / "b"])
    assert f"share_1_{first}_pct" in figures


def test_states_are_averaged_in_power(tmp_path):
    # the tail makes 4 nV/rtHz in one state and nothing in the other
    write_noise(tmp_path / "a", circuit(3, 4))
    write_noise(tmp_path / "b", circuit(3, 0))
    figures = noise.held_states([tmp_path / "a", tmp_path / "b"])
    total = (26 + 10) / 2
    assert figures["share_1_xmix_xrlp_pct"] == pytest.approx(100 * 9 / total, rel=1e-6)
    assert figures["share_2_xmix_xmt_pct"] == pytest.approx(100 * 8 / total, rel=1e-6)


def test_silent_poly_resistors_fail(tmp_path):
    write_noise(tmp_path / "a", circuit(0, 4))
    with pytest.raises(noise.NoiseError):
        noise.held_states([tmp_path / "a"])


def test_contributions_that_miss_the_output_fail(tmp_path):
    write_noise(tmp_path / "a", circuit(3, 4), spectrum=np.full(101, 10e-9))
    with pytest.raises(noise.NoiseError):
        noise.held_states([tmp_path / "a"])


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.held_states([tmp_path / "a"])


def test_garbled_file_fails(tmp_path):
    (tmp_path / "a").write_text("frequency onoise_spectrum\n4.5e6 1e-9\n5e6 oops\n")
    with pytest.raises(noise.NoiseError):
        noise.read_noise(tmp_path / "a")


def test_nan_density_fails(tmp_path):
    write_noise(tmp_path / "a", circuit(3, 4, {"_rx": {"_thermal": float("nan")}}))
    with pytest.raises(noise.NoiseError):
        noise.read_noise(tmp_path / "a")


def test_file_without_header_fails(tmp_path):
    (tmp_path / "a").write_text("4.5e6 1e-9\n5e6 1e-9\n")
    with pytest.raises(noise.NoiseError):
        noise.read_noise(tmp_path / "a")


def test_command_line_needs_a_file():
    with pytest.raises(noise.NoiseError):
        noise.main(["noise.py"])
