"""Loop gain of a feedback loop inside a cell, by Tian's double injection."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np


class LoopError(RuntimeError):
    pass


# NETLIST

def subcircuit(text, cell):
    """Lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            for stop in range(start + 1, len(lines)):
                if lines[stop].split()[:1] and lines[stop].split()[0].lower() == ".ends":
                    return lines[start:stop + 1]
            raise LoopError(f"subcircuit {cell} has no .ends")
    raise LoopError(f"no subcircuit {cell} in the netlist")


def break_loop(lines, cell, net, devices):
    """Copy of a cell whose listed MOS gates move from net to a new port LOOPB.

    The driving side keeps the name net and becomes a port too, so that a
    deck can put the probe source between them.
    """
    header = lines[0].split()
    ports = header[2:]
    params = [p for p in ports if "=" in p]
    ports = [p for p in ports if "=" not in p]
    if "LOOPB" in (p.upper() for p in ports) or net.upper() in (p.upper() for p in ports):
        raise LoopError(f"{net} is a port of {cell}, not an inner net")
    out = [" ".join([".subckt", f"{cell}_loop"] + ports + [net, "LOOPB"] + params)]
    moved = set()
    for line in lines[1:]:
        words = line.split()
        name = words[0].upper() if words else ""
        if name in devices:
            if len(words) < 5 or words[2].upper() != net.upper():
                raise LoopError(f"{words[0]} does not have its gate on {net}")
            words[2] = "LOOPB"
            moved.add(name)
            line = " ".join(words)
        out.append(line)
    missing = set(devices) - moved
    if missing:
        raise LoopError(f"devices not found in {cell}: {', '.join(sorted(missing))}")
    return out, ports


# LOOP GAIN

def tian(v_v, i_v, v_i, i_i):
    """Return ratio from the voltage-injection run (v_v, i_v) and the
    current-injection run (v_i, i_i): v is the node on the loaded side, i the
    current through the probe source from that node to the driving side."""
    d = 2 * (i_v * v_i - v_v * i_i) + v_v + i_i
    return -1 / (1 - 1 / d)


def margins(frequency, loop):
    """DC gain in dB, unity-gain frequency in Hz and phase margin in degrees."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.unwrap(np.angle(loop)) * 180 / math.pi
    if magnitude[0] <= 0:
        raise LoopError(f"loop gain {magnitude[0]:.1f} dB at {frequency[0]:g} Hz, below unity")
    below = np.nonzero(magnitude <= 0)[0]
    if len(below) == 0:
        raise LoopError("loop gain never falls to unity in the swept range")
    k = below[0]
    x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    unity = 10 ** (x0 + share * (x1 - x0))
    phase_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return magnitude[0], unity, 180 + phase_unity - 360 * round((phase[0]) / 360)


def read_columns(path, count):
    if not os.path.isfile(path):
        raise LoopError(f"missing ac data {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path}: unreadable ({error})") from error
    if data.shape[1] != count or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: expected {count} finite columns, got shape {data.shape}")
    return data


# BENCH

DECK = """* loop gain of {cell} at {net}
.include {header}
.include {netlist}
{copy}
vsupply vdd 0 {{vdd}}
x1 {nodes} {net_node} loopb {cell}_loop
{loads}
vprobe loopb {net_node} dc 0 ac 1
iprobe 0 loopb dc 0 ac 0
{nodeset}
.control
op
ac dec 40 {start} {stop}
let vv = v(loopb)
let iv = i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 {start} {stop}
let vi = v(loopb)
let ii = i(vprobe)
set wr_singlescale
wrdata loop.dat real(ac1.vv) imag(ac1.vv) real(ac1.iv) imag(ac1.iv) real(vi) imag(vi) real(ii) imag(ii)
.endc
.end
"""


def nodeset(pairs):
    """.nodeset line from NET=VALUE pairs on the cell's inner nets."""
    settings = []
    for pair in pairs:
        net, _, value = pair.partition("=")
        if not net or not value:
            raise LoopError(f"nodeset {pair!r} is not NET=VALUE")
        settings.append(f"v(x1.{net.lower()})={value}")
    return ".nodeset " + " ".join(settings) if settings else ""


def run(args):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise LoopError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    with open(netlist) as handle:
        lines = subcircuit(handle.read(), args.cell)
    copy, ports = break_loop(lines, args.cell, args.net, [d.upper() for d in args.gates])
    nodes = " ".join("vdd" if p.upper() == "VDD" else "0" if p.upper() == args.ground.upper()
                     else p.lower() for p in ports)
    deck = DECK.format(cell=args.cell, net=args.net, header=header, netlist=netlist,
                       copy="\n".join(copy), nodes=nodes, net_node="loopa",
                       loads="\n".join(args.load), nodeset=nodeset(args.nodeset),
                       start=args.start, stop=args.stop)
    path = os.path.join(folder, "loop.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "loop.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("errors: 0", ""):
        raise LoopError(f"ngspice failed, see {os.path.join(folder, 'loop.log')}")
    data = read_columns(os.path.join(folder, "loop.dat"), 9)
    frequency = data[:, 0]
    v_v, i_v, v_i, i_i = (data[:, c] + 1j * data[:, c + 1] for c in (1, 3, 5, 7))
    gain, unity, margin = margins(frequency, tian(v_v, i_v, v_i, i_i))
    print(f"loop_gain_db = {gain:.2f}")
    print(f"ugf_mhz = {unity / 1e6:.4f}")
    print(f"pm_deg = {margin:.2f}")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", required=True, help="inner net driven by the amplifier")
    parser.add_argument("--gates", required=True, nargs="+", help="devices whose gates are moved")
    parser.add_argument("--ground", default="GNDL")
    parser.add_argument("--load", action="append", default=[], help="deck line for a load")
    parser.add_argument("--nodeset", action="append", default=[], help="NET=VALUE, an inner net's start")
    parser.add_argument("--start", default="10")
    parser.add_argument("--stop", default="10g")
    run(parser.parse_args(argv))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
