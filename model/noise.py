"""Output noise estimate from held-state .noise runs, with the folded LO-harmonic terms."""

import math
import os
import re

import numpy as np

from bench.noise import NoiseError, band_power, elements, read_noise
from model import equations as eq

STATES = ("a", "b", "m")
TOP_INSTANCES = {"xbias": "bias", "xin": "infollow", "xmix": "mixer_core", "xout": "out_driver"}
FILTER_NETS = {"vbn", "vbp", "vbnd", "vbpd", "vbnf", "vbpf"}
OWN = ("rref",)  # the deck's reference resistor
FIXTURE_LOADS = ("rload", "cload", "rloadn", "cloadn")


# NOISE RUNS

def sideband_frequencies(f_lo, f_if, harmonics):
    """f_IF and n f_LO -/+ f_IF for each harmonic, in Hz, rounded to whole hertz.

    Each is a whole multiple of f_IF when f_LO is, so one linear sweep in steps
    of f_IF passes through all of them.
    """
    if abs(f_lo / f_if - round(f_lo / f_if)) > 1e-9:
        raise NoiseError("f_LO is not a whole multiple of f_IF")
    points = [f_if]
    for n in harmonics:
        points += [n * f_lo - f_if, n * f_lo + f_if]
    return [int(round(p)) for p in points]


def held_drops(high_drop, low_drop):
    """Drops of LOP and LON below VDD in each held state."""
    mean = (high_drop + low_drop) / 2
    return {"a": (high_drop, low_drop), "b": (low_drop, high_drop), "m": (mean, mean)}


def control_lines(band, wide, shape_frequencies, drops):
    """Control lines of the noise deck, a block a held state."""
    lines = []
    for state in STATES:
        lines += [f"* state {state}",
                  f"alter vlop dc = {drops[state][0]:.4f}",
                  f"alter vlon dc = {drops[state][1]:.4f}",
                  f"noise v(ifout) vprobe lin 21 {band[0]:g} {band[1]:g} 1",
                  "setplot previous",
                  f"wrdata band.{state}.dat all",
                  f"noise v(ifout) vprobe dec 20 {wide[0]:g} {wide[1]:g} 1",
                  "setplot previous",
                  f"wrdata wide.{state}.dat all"]
        if state != "m":
            first, last = shape_frequencies[0], shape_frequencies[-1]
            lines += [f"noise v(outp) vprobe lin {round((last - first) / first) + 1} {first} {last} 1",
                      "setplot previous",
                      f"wrdata shape.{state}.dat all"]
        lines.append("")
    return "\n".join(lines)


# DEVICES

def read_cells(netlist_path):
    """Ports, and model and nets of every instance, of every subcircuit in the netlist."""
    with open(netlist_path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    text = re.sub(r"'[^'\n]*'", "''", text)
    cells, ports, cell = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1].lower()
            cells[cell] = {}
            ports[cell] = {w.lower() for w in words[2:] if "=" not in w}
        elif keyword == ".ends":
            cell = None
        elif cell and keyword[0] in "xrcm":
            nets = [w.lower() for w in words[1:] if "=" not in w]
            if len(nets) >= 2:
                cells[cell][keyword] = (nets[-1], nets[:-1])
    return cells, ports


def instances(netlist_path):
    """Model and nets of every instance of every subcircuit in the netlist."""
    return read_cells(netlist_path)[0]


def device_label(cell, model, nets):
    model = model.replace("sky130_fd_pr__", "")
    if model.startswith(("nfet", "pfet")) and len(nets) >= 3:
        drain, gate, source = nets[0], nets[1], nets[2]
        drain, source = sorted((drain, source))
        return f"{cell} {model} g={gate} {drain}/{source}"
    return f"{cell} {model} {' '.join(nets)}"


def device(element, cells):
    """Label of the device that holds an element: cell, model and nets.

    Parallel fingers of one device share their nets, so they share a label.
    """
    parts = element.lower().split(".")
    if len(parts) < 2:
        return element
    path = parts[1:]
    if path[0] in OWN:
        return path[0]
    if path[0] not in TOP_INSTANCES or len(path) < 2:
        return ".".join(path[:-1]) if len(path) > 1 else path[0]
    cell = TOP_INSTANCES[path[0]]
    found = cells.get(cell, {}).get(path[1])
    if found is None:
        raise NoiseError(f"{element}: no instance {path[1]} in {cell}")
    return device_label(cell, *found)


def resistor_chains(cells, ports):
    """Nets at the two ends of the series chain that each poly resistor segment belongs to.

    The extraction splits a drawn resistor into segments joined at nets that
    only the two segments and parasitic capacitors touch. A segment is
    classified by the ends of its whole chain, because only the end segments
    reach the resistor's own nets.
    """
    chains = {}
    for cell, found in cells.items():
        segments = {name: nets for name, (model, nets) in found.items()
                    if model.replace("sky130_fd_pr__", "").startswith("res_")}
        ends, tied = {}, set(ports.get(cell, ()))
        for name, (model, nets) in found.items():
            if name in segments:
                for net in nets[:2]:
                    ends[net] = ends.get(net, 0) + 1
                tied.update(nets[2:])
            elif not (name.startswith("c") or "cap" in model):
                tied.update(nets)
        inner = {net for net, count in ends.items() if count == 2 and net not in tied}

        # join the segments that meet at an inner net
        parent = {name: name for name in segments}

        def root(name):
            while parent[name] != name:
                parent[name] = parent[parent[name]]
                name = parent[name]
            return name

        meeting = {}
        for name, nets in segments.items():
            for net in nets[:2]:
                if net in inner:
                    meeting.setdefault(net, []).append(name)
        for first, second in meeting.values():
            parent[root(first)] = root(second)

        outer = {}
        for name, nets in segments.items():
            outer.setdefault(root(name), set()).update(n for n in nets[:2] if n not in inner)
        for name, nets in segments.items():
            key = device_label(cell, found[name][0], nets)
            chains[key] = frozenset(chains.get(key, frozenset()) | outer[root(name)])
    return chains


def after_switch(label):
    """A source at or after the mixer outputs: the loads, the driver and the IFOUT load.

    The quad does not commutate its noise, so all of it reaches the IF
    directly, at the held states' mean.
    """
    words = label.split()
    if words[0] == "out_driver" or words[0] in FIXTURE_LOADS:
        return True
    return (words[0] == "mixer_core" and len(words) > 1 and words[1].startswith("res_")
            and "vdd" in words[2:] and bool({"outp", "outn"} & set(words[2:])))


def is_filter(label, chains=None):
    """A poly resistor of a bias-line filter, or a segment of one."""
    words = label.split()
    if len(words) < 3 or not words[1].startswith("res_"):
        return False
    nets = set(words[2:]) | set((chains or {}).get(label, ()))
    return bool(FILTER_NETS & nets)


def is_poly(label):
    words = label.split()
    return len(words) > 1 and words[1].startswith("res_") and "po" in words[1]


def band_powers(path, cells):
    """Band power (V^2) of each device and of the whole output over a noise file's sweep."""
    frequency, densities = read_noise(path)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: the sweep does not rise over three points or more")
    total = band_power(frequency, densities["onoise_spectrum"])
    powers = {}
    for element, density in elements(densities).items():
        label = device(element, cells)
        powers[label] = powers.get(label, 0.0) + band_power(frequency, density)
    summed = sum(powers.values())
    if total <= 0 or abs(summed - total) > 1e-3 * total:
        raise NoiseError(f"{path}: contributions add up to {summed:.4g} V^2, "
                         f"not the output's {total:.4g} V^2")
    return powers, total, float(frequency[-1] - frequency[0])


def point_powers(path, cells, points):
    """Density squared of each device at each of the given frequencies of a sweep."""
    frequency, densities = read_noise(path)
    rows = {}
    for point in points:
        found = np.nonzero(np.abs(frequency - point) <= 1e-6 * point)[0]
        if len(found) != 1:
            raise NoiseError(f"{path}: no single point at {point:g} Hz")
        rows[point] = found[0]
    powers = {point: {} for point in points}
    for element, density in elements(densities).items():
        label = device(element, cells)
        for point, row in rows.items():
            powers[point][label] = powers[point].get(label, 0.0) + float(density[row] ** 2)
    return powers


# ESTIMATE

def shapes(folder, cells, f_lo, f_if, harmonics):
    """Each device's folded factor, from the single points at OUTP.

    A device's density at OUTP is taken over the reference resistor's at the
    same frequency, which cancels the OUTP impedance, and then over the same
    ratio at f_IF. The held state in which the device reaches OUTP more is used.
    """
    points = sideband_frequencies(f_lo, f_if, harmonics)
    runs = {state: point_powers(os.path.join(folder, f"shape.{state}.dat"), cells, points)
            for state in ("a", "b")}
    factors = {}
    labels = set(runs["a"][points[0]]) | set(runs["b"][points[0]])
    for label in labels:
        state = eq.worst(("a", "b"), key=lambda s: runs[s][points[0]].get(label, 0.0))
        run = runs[state]
        base = run[points[0]].get(label, 0.0) / run[points[0]][OWN[0]]
        if base <= 0:
            factors[label] = 1.0
            continue
        shape = {}
        for n in harmonics:
            for sign in (-1, +1):
                p = int(round(n * f_lo + sign * f_if))
                shape[(n, sign)] = run[p].get(label, 0.0) / run[p][OWN[0]] / base
        factors[label] = eq.folded_factor(shape, harmonics)
    return factors


def estimate(folder, netlist_path, f_lo, f_if, harmonics, top=3):
    cells, ports = read_cells(netlist_path)
    chains = resistor_chains(cells, ports)
    band = {s: band_powers(os.path.join(folder, f"band.{s}.dat"), cells) for s in STATES}
    factors = shapes(folder, cells, f_lo, f_if, harmonics)
    labels = set().union(*(band[s][0] for s in STATES))
    labels.discard(OWN[0])

    per_device, direct_sum, folded_sum = {}, 0.0, 0.0
    for label in labels:
        powers = [band[s][0].get(label, 0.0) for s in STATES]
        if after_switch(label):
            powers[2] = (powers[0] + powers[1]) / 2
        total, direct, folded = eq.device_noise(*powers, factors.get(label, 1.0))
        per_device[label] = total
        direct_sum += direct
        folded_sum += folded
    estimate_power = sum(per_device.values())
    held_power = (band["a"][1] + band["b"][1]) / 2
    width = band["a"][2]

    filters = sum(p for label, p in per_device.items() if is_filter(label, chains))
    poly = sum(p for label, p in per_device.items() if is_poly(label))
    if not filters > 0:
        raise NoiseError("the bias-line filter resistors make no noise")
    if not poly > 0:
        raise NoiseError("the poly resistors make no noise")

    ranked = sorted(per_device.items(), key=lambda item: (-item[1], item[0]))[:top]
    return {
        "noise_rms": math.sqrt(estimate_power),
        "held_rms": math.sqrt(held_power),
        "direct_rms": math.sqrt(direct_sum),
        "folded_rms": math.sqrt(folded_sum),
        "filter_rms": math.sqrt(filters),
        "poly_rms": math.sqrt(poly),
        "density_at_if": math.sqrt(estimate_power / width),
        "top": [(label, power / estimate_power) for label, power in ranked],
        "wide": wide_estimate(folder, cells, factors),
    }


def wide_estimate(folder, cells, factors):
    """Held-state mean and estimate densities (V/rtHz) over the wide sweep."""
    sweeps = {}
    for state in STATES:
        frequency, densities = read_noise(os.path.join(folder, f"wide.{state}.dat"))
        per_device = {}
        for element, density in elements(densities).items():
            label = device(element, cells)
            per_device[label] = per_device.get(label, 0.0) + density ** 2
        sweeps[state] = (frequency, per_device, densities["onoise_spectrum"] ** 2)
    frequency = sweeps["a"][0]
    for state in STATES[1:]:
        if len(sweeps[state][0]) != len(frequency) or np.any(sweeps[state][0] != frequency):
            raise NoiseError("the wide sweeps of the held states differ in frequency")
    total = np.zeros_like(frequency)
    for label in set().union(*(sweeps[s][1] for s in STATES)) - set(OWN):
        a, b, m = (sweeps[s][1].get(label, np.zeros_like(frequency)) for s in STATES)
        if after_switch(label):
            m = (a + b) / 2
        commutated = np.maximum((a + b) / 2 - m, 0.0)
        total += m + commutated * factors.get(label, 1.0)
    held = (sweeps["a"][2] + sweeps["b"][2]) / 2
    return frequency, np.sqrt(held), np.sqrt(total)


def write_csv(path, wide):
    frequency, held, total = wide
    with open(path, "w") as handle:
        handle.write("frequency_hz,held_nv,estimate_nv\n")
        for f, h, t in zip(frequency, held, total):
            handle.write(f"{f:.6g},{h * 1e9:.6g},{t * 1e9:.6g}\n")
