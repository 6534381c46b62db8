import argparse
import csv
import io
import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

CONFIG = ROOT / "signoff" / "submon.toml"
LIMITS = ROOT / "signoff" / "submon.limits.toml"
DRAWN = ("infollow", "mixer_core")
CORNER_ORDER = ("tt", "ss_cold", "ff_hot", "ss_hot_lv_rlow")
SIZE = (7.0, 4.2)  # inches at 100 dpi
DPI = 100
BOX = {"facecolor": "white", "edgecolor": "none", "alpha": 0.85}
NOISE_COLUMNS = ("frequency_hz", "held_nv", "estimate_nv")


class PlotError(RuntimeError):
    pass


# CONFIGURATION AND LIMITS

def bench_post(bench):
    """The numbers after the bench's name in its post line in submon.toml: the first
    window's settle or stop time, then whole numbers (windows, periods)."""
    with open(CONFIG, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    for entry in benches:
        if entry.get("name") == bench:
            words = shlex.split(entry.get("post", ""))
            if bench not in words or len(words) < words.index(bench) + 3:
                raise PlotError(f"{CONFIG}: no settle time and count in the {bench} post line")
            position = words.index(bench)
            return (float(words[position + 1]),
                    *(int(word) for word in words[position + 2:]))
    raise PlotError(f"{CONFIG}: no bench {bench}")


def limit(row, key):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for entry in rows:
        if entry.get("name") == row and key in entry:
            return float(entry[key])
    raise PlotError(f"{LIMITS}: row {row} has no {key}")


# RUN FOLDERS

def bench_folder(run, bench):
    """A whole run's spec folder holds BENCH/ directly, signoff sim's --out folder under spec/."""
    run = Path(run)
    for folder in (run / bench, run / "spec" / bench):
        if folder.is_dir():
            return folder
    raise PlotError(f"{run} holds no {bench} folder (looked in {run / bench} and {run / 'spec' / bench})")


def corner_key(name):
    if name in CORNER_ORDER:
        return (CORNER_ORDER.index(name), name)
    return (len(CORNER_ORDER), name)


def corner_files(run, bench):
    """Every corner folder of a bench and its waveform file; each folder must have one."""
    folder = bench_folder(run, bench)
    corners = sorted((entry.name for entry in folder.iterdir() if entry.is_dir()), key=corner_key)
    if not corners:
        raise PlotError(f"{folder} has no corner folders")
    files = {}
    for corner in corners:
        path = folder / corner / f"{bench}.dat"
        if not path.is_file():
            raise PlotError(f"missing {path}")
        files[corner] = path
    return files


def netlist_of(corner_folder):
    """Which cells a run simulated from their extraction, read from signoff's cells.spice."""
    path = Path(corner_folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"missing {path}, so the netlist of the run is unknown")
    extracted = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("* ") and line.rstrip().endswith(", extracted by Magic"):
                extracted.append(line[2:].split(",")[0])
    if not extracted:
        return "schematic"
    if sorted(extracted) == sorted(DRAWN):
        return "extracted core"
    return "extracted " + " and ".join(sorted(extracted))


def read_wave(path, columns):
    try:
        wave = measure.read_wrdata(str(path))
    except measure.MeasureError as error:
        raise PlotError(str(error)) from error
    missing = [name for name in columns if name not in wave]
    if missing:
        raise PlotError(f"{path} has no {', '.join(missing)}")
    return wave


# P1DB SWEEP

def compression_curve(path, first_stop, hold_periods, count):
    """Probe level and conversion gain at each held level, and the input P1dB."""
    wave = read_wave(path, ("v(probe)", "v(ifout)"))
    try:
        levels, gains = measure.held_levels(wave, first_stop, hold_periods, count)
        ip1db = measure.compression(levels, gains)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from error
    return np.array(levels), np.array(gains), ip1db, float(np.mean(gains[:3])) - 1.0


# MISMATCH RECORD

def mismatch_samples(path):
    """Sample, seed and LO feedthrough of every row of the Samples table."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    lines = path.read_text().splitlines()
    try:
        start = lines.index("## Samples")
    except ValueError:
        raise PlotError(f"{path}: no '## Samples' section") from None

    table = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.strip():
            table.append(line.strip())
        elif table:
            break
    if len(table) < 3:
        raise PlotError(f"{path}: the Samples table has no rows")
    header = [cell.strip() for cell in table[0].strip("|").split("|")]
    if header != ["Sample", "Seed", "LO feedthrough (dBV)"]:
        raise PlotError(f"{path}: unexpected Samples header {table[0]}")

    samples = []
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        try:
            if len(cells) != 3 or not line.startswith("|") or not line.endswith("|"):
                raise ValueError
            sample, seed, value = int(cells[0]), int(cells[1]), float(cells[2])
        except ValueError:
            raise PlotError(f"{path}: unparsed Samples row {line}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: unparsed Samples row {line}")
        samples.append({"sample": sample, "seed": seed, "value": value})
    return samples


def mismatch_commit(path):
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 2 and cells[0] == "Commit" and cells[1]:
            return cells[1]
    raise PlotError(f"{path}: no Commit row, so the run is unknown")


def mismatch_netlist(path):
    """Netlist of the mismatch run, from the line of signoff's summary that names the schematic cells."""
    match = re.search(r"Schematic of ([\w, ]+);", Path(path).read_text())
    if not match:
        raise PlotError(f"{path}: signoff's summary names no schematic cells, so the netlist is unknown")
    schematic = {name.strip() for name in match.group(1).split(",")}
    extracted = set(DRAWN) - schematic
    if not extracted:
        return "schematic"
    if extracted == set(DRAWN):
        return "extracted core"
    return "extracted " + " and ".join(sorted(extracted))


# NOISE ESTIMATE

def read_noise(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in NOISE_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for line in reader:
            try:
                values = [float(line[name]) for name in NOISE_COLUMNS]
            except (TypeError, ValueError):
                raise PlotError(f"{path}: unreadable line {reader.line_num}") from None
            if not all(math.isfinite(value) and value > 0 for value in values):
                raise PlotError(f"{path}: line {reader.line_num} is not a positive number")
            rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two frequencies")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: frequencies do not rise")
    return {name: table[:, column] for column, name in enumerate(NOISE_COLUMNS)}


# PLOTS

def pyplot():
    # matplotlib is imported only when drawing, so the parsers run where it is not installed
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8})
    return plt


def plot_p1db(options):
    first_stop, hold_periods, count = bench_post("p1db")
    files = corner_files(options.run, "p1db")
    netlists = sorted({netlist_of(path.parent) for path in files.values()})
    bound = limit("ip1db", "min")
    curves = {corner: compression_curve(path, first_stop, hold_periods, count)
              for corner, path in files.items()}

    plt = pyplot()

    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (levels, gains, ip1db, gain_at) in curves.items():
        line, = axes.plot(levels, gains, marker=".", markersize=4,
                          label=f"{corner}, input P1dB {ip1db:.1f} dBV")
        axes.plot(ip1db, gain_at, "o", markersize=8, markerfacecolor="none", color=line.get_color())
    axes.axvline(bound, color="grey", linestyle="--", linewidth=1)
    axes.text(bound, 0.98, f" P1dB limit {bound:g} dBV", transform=axes.get_xaxis_transform(),
              va="top", fontsize=8, color="grey")
    axes.set_xlabel("Probe level (dBV rms at 135 MHz)")
    axes.set_ylabel("Conversion gain, probe to IFOUT (dB)")
    axes.set_title(f"Gain through compression, circles at input P1dB\n"
                   f"p1db bench, {', '.join(netlists)}, {options.label}")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    return figure


def plot_if_waveform(options):
    settle, count = bench_post("chain")
    path = bench_folder(options.run, "chain") / "tt" / "chain.dat"
    wave = read_wave(path, ("v(probe)", "v(ifout)"))
    start, stop = settle, settle + count * measure.IF_WINDOW
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 100:
        raise PlotError(f"{path}: too few samples in {start:g} to {stop:g} s")
    try:
        figures = measure.chain(str(path.parent), settle, count)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from error

    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    nanoseconds = time[inside] * 1e9
    top.plot(nanoseconds, wave["v(ifout)"][inside], linewidth=0.8)
    top.set_ylabel("v(ifout) (V)")
    top.text(0.01, 0.95, f"IF {figures['if_dbv']:.1f} dBV, gain {figures['gain_db']:.2f} dB",
             transform=top.transAxes, va="top", fontsize=8, bbox=BOX)
    bottom.plot(nanoseconds, wave["v(probe)"][inside] * 1e3, linewidth=0.6, color="tab:orange")
    bottom.set_ylabel("v(probe) (mV)")
    bottom.text(0.01, 0.95, f"probe {figures['probe_dbv']:.1f} dBV at 135 MHz",
                transform=bottom.transAxes, va="top", fontsize=8, bbox=BOX)
    bottom.set_xlabel("Time (ns)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    top.set_title(f"IFOUT and probe over the measured IF window at tt\n"
                  f"chain bench, {netlist_of(path.parent)}, {options.label}")
    figure.tight_layout()
    return figure


def plot_loft_mismatch(options):
    samples = mismatch_samples(options.mismatch)
    commit = mismatch_commit(options.mismatch)
    netlist = mismatch_netlist(options.mismatch)
    bound = limit("lo_feedthrough_mismatch", "max")
    ordered = sorted(samples, key=lambda sample: sample["value"])
    worst = ordered[-1]

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    rank = np.arange(1, len(ordered) + 1)
    axes.plot(rank, [sample["value"] for sample in ordered], ".", markersize=5)
    axes.axhline(bound, color="tab:red", linestyle="--", linewidth=1)
    axes.text(1, bound - 1, f"limit {bound:g} dBV", color="tab:red", va="top", fontsize=8)
    axes.plot(rank[-1], worst["value"], "o", markersize=9, markerfacecolor="none", color="black")
    axes.annotate(f"worst {worst['value']:.1f} dBV, seed {worst['seed']}",
                  (rank[-1], worst["value"]), xytext=(-10, -4), textcoords="offset points",
                  ha="right", va="top", fontsize=8)
    axes.set_xlabel("Mismatch sample, sorted by feedthrough")
    axes.set_ylabel("LO feedthrough at IFOUT (dBV rms at 140 MHz)")
    axes.set_ylim(min(ordered[0]["value"], bound) - 5, max(worst["value"], bound) + 5)
    axes.set_title(f"LO feedthrough over {len(ordered)} mismatch samples at tt\n"
                   f"loft bench, {netlist}, make mismatch, commit {commit}")
    axes.grid(True, alpha=0.3)
    return figure


def plot_noise_estimate(options):
    if options.noise is None:
        raise PlotError("noise_estimate needs --noise FILE")
    noise = read_noise(options.noise)

    plt = pyplot()
    from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter

    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(noise["frequency_hz"], noise["held_nv"], label="LO held, average of both states")
    axes.loglog(noise["frequency_hz"], noise["estimate_nv"],
                label="estimate with folded LO harmonics")
    axes.axvline(5e6, color="grey", linestyle=":", linewidth=1)
    axes.text(5e6, 0.97, " IF 5 MHz", transform=axes.get_xaxis_transform(), va="top", fontsize=8,
              color="grey")
    axes.yaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise density at IFOUT (nV/√Hz)")
    corner = Path(options.noise).parent.name
    axes.set_title(f"Output noise estimate at {corner} from .noise with the LO held\n"
                   f"{options.label}, model bench")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    return figure


def render_cell(cell, folder):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise PlotError("PYTHON_EXE is not set, so KLayout's Python is not found")
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        raise PlotError(f"missing {gds}; run make layout first")
    png = Path(folder) / f"{cell}.png"
    result = subprocess.run([python, str(ROOT / "layout" / "png.py"), cell, str(png)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not png.is_file():
        raise PlotError(f"layout/png.py {cell} failed: {result.stderr.strip() or result.stdout.strip()}")
    return png


def plot_drawn_cells(options):
    with tempfile.TemporaryDirectory() as folder:
        pictures = {cell: render_cell(cell, folder) for cell in DRAWN}
        plt = pyplot()
        images = {cell: plt.imread(path) for cell, path in pictures.items()}

    figure, panels = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [1, 1.6]})
    for axes, (cell, image) in zip(panels, images.items()):
        axes.imshow(image, interpolation="antialiased")
        axes.set_title(cell)
        axes.axis("off")
    figure.suptitle(f"Drawn cells from make layout, not to the same scale\n{options.label}",
                    fontsize=10)
    figure.tight_layout()
    return figure


def plot_block_diagram(options):
    plt = pyplot()
    from matplotlib.patches import FancyBboxPatch

    figure, axes = plt.subplots(figsize=SIZE)
    axes.set_xlim(-11, 101)
    axes.set_ylim(0, 60)
    axes.axis("off")

    def block(x, y, width, height, title, text=""):
        axes.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.4",
                                      facecolor="#e8eef7", edgecolor="#2b4a7a"))
        axes.text(x + width / 2, y + height - 2, title, ha="center", va="top", weight="bold",
                  fontsize=8.5)
        if text:
            axes.text(x + width / 2, y + height / 2 - 2, text, ha="center", va="center", fontsize=6.5)

    def arrow(start, end, label="", offset=(0, 1.2), **style):
        axes.annotate("", end, start, arrowprops=dict(arrowstyle="->", color="black", lw=1, **style))
        if label:
            axes.text((start[0] + end[0]) / 2 + offset[0], (start[1] + end[1]) / 2 + offset[1],
                      label, ha="center", va="bottom", fontsize=8)

    def pin(x, y, name, align="right"):
        axes.text(x, y, name, ha=align, va="center", weight="bold", fontsize=8.5)

    block(1, 38, 13, 16, "probe_mux", "T-switches,\nreference\nswitch on")
    block(23, 38, 11, 16, "infollow", "PMOS\nfollowers,\nAC coupled")
    block(40, 33, 18, 21, "mixer_core", "RF pair, tail,\nbleeds, LO quad,\nloads, IF caps")
    block(40, 13, 12, 10, "lo_buffer", "five-stage\nlimiting CML")
    block(71, 38, 18, 16, "out_driver", "two NMOS\nfollowers,\n300 ohm each")
    block(1, 2, 88, 5, "bias: beta multiplier, start-up, V/R leg")

    pin(-2.5, 49, "PROBE0..3")
    pin(-2.5, 43, "GNDL")
    arrow((-2, 49), (0.6, 49))
    arrow((-2, 43), (0.6, 43))
    arrow((14.4, 49), (22.6, 49), "PSEL")
    arrow((14.4, 43), (22.6, 43), "PREF")
    arrow((34.4, 49), (39.6, 49), "RFP")
    arrow((34.4, 43), (39.6, 43), "RFN")

    pin(-2.5, 18, "LO")
    arrow((-2, 18), (39.6, 18), "50 ohm to LOGND, MIM")
    arrow((43.5, 23.4), (43.5, 32.6), "LOP", offset=(-2.5, -1))
    arrow((48.5, 23.4), (48.5, 32.6), "LON", offset=(2.5, -1))

    arrow((58.4, 48), (70.6, 48), "OUTP")
    arrow((58.4, 40), (70.6, 40), "OUTN")
    arrow((89.4, 48), (101, 48))
    pin(101, 50.5, "IFOUT")
    arrow((89.4, 42), (101, 42))
    pin(101, 44.5, "IFOUTN")

    # bias lines rise from the bias bar to the blocks that mirror them
    for x, top, name in ((28.5, 37.6, "VBP"), (46, 12.6, "VBR"), (55, 32.6, "VBN, VBP"),
                         (84, 37.6, "VBN")):
        axes.annotate("", (x, top), (x, 7.4), arrowprops=dict(arrowstyle="->", color="#7a2b2b",
                                                                lw=0.9, linestyle="--"))
        axes.text(x + 0.8, 9, name, fontsize=7.5, color="#7a2b2b", va="bottom")

    axes.set_title("Substrate coupling monitor, block diagram (VDD and ground returns not drawn)")
    return figure


PLOTS = {
    "p1db_gain": (plot_p1db, ("run", "label")),
    "if_waveform": (plot_if_waveform, ("run", "label")),
    "loft_mismatch": (plot_loft_mismatch, ()),
    "noise_estimate": (plot_noise_estimate, ("noise", "label")),
    "drawn_cells": (plot_drawn_cells, ("label",)),
    "block_diagram": (plot_block_diagram, ()),
}
PALETTE = {"drawn_cells"}


# MAIN

def save(figure, path, palette=False):
    plt = pyplot()
    if not palette:
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        return

    # The layout's stipples make a PNG of over 200 kB in full colour, so the
    # image is cut to a 256-colour palette with Pillow, which matplotlib needs anyway.
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)


def arguments(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots into doc/plots")
    parser.add_argument("--run", help="a whole run's spec folder or a signoff sim --out folder")
    parser.add_argument("--label", help="names the run in the titles; a whole run's stamp gives it by default")
    parser.add_argument("--noise", help="CSV of frequency_hz, held_nv, estimate_nv")
    parser.add_argument("--mismatch", default=str(ROOT / "doc" / "mismatch.md"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), metavar="NAME",
                        help="some of: " + ", ".join(PLOTS))
    return parser.parse_args(argv)


def stamped_label(run):
    """Names a whole run in the titles from the stamp that make signoff_run left beside it."""
    sys.path.insert(0, str(ROOT))
    from doc import results_table

    try:
        stamp = results_table.read_stamp(str(Path(run).resolve().parent) + ".run")
    except results_table.TableError as error:
        raise PlotError(f"{error}; or name the run with --label") from error
    changes = "" if stamp["changes"] == "0" else f" with {stamp['changes']} uncommitted changes"
    return f"whole run, commit {stamp['commit']}{changes}, started {stamp['started']} UTC"


def main(argv):
    options = arguments(argv)
    names = options.only or list(PLOTS)
    if options.label is None and options.run is not None:
        options.label = stamped_label(options.run)
    for name in names:
        missing = [f"--{needed}" for needed in PLOTS[name][1] if getattr(options, needed) is None]
        if missing:
            raise PlotError(f"{name} needs {' and '.join(missing)}")

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        figure = PLOTS[name][0](options)
        path = out / f"{name}.png"
        save(figure, path, palette=name in PALETTE)
        print(f"wrote {os.path.relpath(path)} ({path.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
