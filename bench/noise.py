"""Output noise contributors from ngspice .noise densities written by wrdata."""

import math
import os
import re
import sys

import numpy as np

# Kit resistor elements: res_high_po's head and body, res_generic_po's single R.
POLY_ELEMENTS = re.compile(r"^(rhead|rbody|rsky130_fd_pr__res_\w*po)$")


class NoiseError(RuntimeError):
    pass


# DENSITY FILES

def read_noise(path):
    """Frequency and every output density (V/rtHz) of a wrdata file of a noise1 plot."""
    if not os.path.isfile(path):
        raise NoiseError(f"missing noise file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "frequency":
            raise NoiseError(f"{path}: no 'frequency' header line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise NoiseError(f"{path}: unreadable data ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise NoiseError(f"{path}: {data.shape} does not match its header")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency does not rise")
    densities = {}
    for column, name in enumerate(header):
        if name.startswith("onoise"):
            values = data[:, column]
            if not np.all(np.isfinite(values)) or np.any(values < 0):
                raise NoiseError(f"{path}: {name} is negative or not finite")
            densities[name] = values
    if "onoise_spectrum" not in densities:
        raise NoiseError(f"{path}: no onoise_spectrum")
    return frequency, densities


def band_power(frequency, density):
    """Integral of density squared over the sweep, in V^2."""
    return float(np.trapezoid(np.asarray(density) ** 2, frequency))


# ELEMENTS AND DEVICES

def elements(densities):
    """Each noisy element's total density, leaving out its single generators.

    ngspice names an element's total onoise.NAME or onoise_NAME and each of
    its generators the same with .GEN or _GEN appended.
    """
    names = [n for n in densities if n != "onoise_spectrum"]
    found = {}
    for name in names:
        generator = any(other != name and name.startswith(other) and name[len(other)] in "._"
                        for other in names)
        if not generator:
            found[name[len("onoise") + 1:]] = densities[name]
    if not found:
        raise NoiseError("no noise contributions in the file")
    return found


def device(element):
    """The instance that holds an element: m.xmix.xm1.msky130_... gives xmix.xm1."""
    parts = element.split(".")
    if len(parts) == 1:
        return element
    path = parts[1:]
    return ".".join(path[:-1]) if len(path) > 1 else path[0]


def device_powers(frequency, densities):
    powers = {}
    for element, density in elements(densities).items():
        name = device(element)
        powers[name] = powers.get(name, 0.0) + band_power(frequency, density)
    return powers


def poly_power(frequency, densities):
    """Band power of the kit's poly resistor elements."""
    return sum(band_power(frequency, density) for element, density in elements(densities).items()
               if POLY_ELEMENTS.match(element.split(".")[-1]))


# FIGURES

def held_states(paths, top=3):
    """Contributors averaged over the held LO states, as shares of output noise power."""
    totals, devices, poly = [], [], []
    for path in paths:
        frequency, densities = read_noise(path)
        total = band_power(frequency, densities["onoise_spectrum"])
        powers = device_powers(frequency, densities)
        summed = sum(powers.values())
        if total <= 0 or abs(summed - total) > 1e-3 * total:
            raise NoiseError(f"{path}: contributions add up to {summed:.4g} V^2, "
                             f"not the output's {total:.4g} V^2")
        totals.append(total)
        devices.append(powers)
        poly.append(poly_power(frequency, densities))
    names = set().union(*devices)
    mean_total = sum(totals) / len(totals)
    shares = {name: sum(p.get(name, 0.0) for p in devices) / len(devices) / mean_total
              for name in names}
    ranked = sorted(shares.items(), key=lambda item: (-item[1], item[0]))[:top]
    poly_uv = math.sqrt(sum(poly) / len(poly)) * 1e6
    if not poly_uv > 0:
        raise NoiseError("the poly resistors make no noise")
    figures = {}
    for rank, (name, share) in enumerate(ranked, 1):
        label = re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
        figures[f"share_{rank}_{label}_pct"] = 100 * share
    figures["poly_uv"] = poly_uv
    figures["poly_share_pct"] = 100 * sum(poly) / sum(totals)
    return figures


def main(argv):
    if len(argv) < 2:
        raise NoiseError("usage: noise.py NOISE_FILE [NOISE_FILE ...]")
    for name, value in held_states(argv[1:]).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
