"""Write doc/crossings.md from the crossing runs of make crossings."""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys

FIGURE = re.compile(r"^([a-z_0-9]+)\s+=\s+(\S+)\s*$")
DECKS = ["bias_op", "infollow_ac", "lo_buffer_tran", "out_driver_ac", "headroom_op", "chain"]

MET, FAILS, NOT_BINDING, NOT_RUN, RECORDED = "met", "fails", "not binding", "not run", ""


class RecordError(RuntimeError):
    pass


# RULES
# Each rule gives the band (low, high) that one figure of one bench must lie
# in, from that bench's figures; None leaves a side open.

def at_least(bound):
    return lambda figures: (bound, None)


def at_most(bound):
    return lambda figures: (None, bound)


def within(low, high):
    return lambda figures: (low, high)


def above(other, margin=0.0):
    return lambda figures: (figures[other] + margin, None)


def below(other, margin=0.0):
    return lambda figures: (None, figures[other] - margin)


def saturation(deck, vds, vdsat, device):
    return (deck, vds, f"{device}: at least {vdsat}", above(vdsat), True)


# The IF peak at IFOUT near P1dB, about 0.15 V, sets the room that IFOUT and
# the quad need above their own limits.
IF_PEAK_V = 0.15

RULES = [
    ("bias_op", "iref_ua", "10 to 40 uA, the band of the bias_reference_running row",
     within(10, 40), True),
    ("bias_op", "iref_ua_1v80", "10 to 40 uA at 1.80 V", within(10, 40), True),
    ("bias_op", "iref_ua_1v98", "10 to 40 uA at 1.98 V", within(10, 40), True),
    saturation("infollow_ac", "vsd_src_v", "vdsat_src_v", "follower current source"),
    ("out_driver_ac", "swing_ok_v", "sink Vds (IFOUT) less its Vdsat: at least 0",
     at_least(0), True),
    ("headroom_op", "tail_vds_v", "mixer tail: at least tail_vdsat_v + 0.05 V",
     above("tail_vdsat_v", 0.05), True),
    saturation("headroom_op", "src_vsd_v", "src_vdsat_v", "follower current source"),
    ("headroom_op", "rf_vds_v", "RF pair at the LO crossing: at least rf_vdsat_v + 0.1 V",
     above("rf_vdsat_v", 0.1), True),
    ("headroom_op", "load_drop_v",
     "quad at the LO crest: load drop at most quad_vth_v less the IF peak (triode allowed "
     "where p1db holds)", below("quad_vth_v", IF_PEAK_V), False),
    ("headroom_op", "ifout_v", "IFOUT: at least sink_vdsat_v plus the IF peak at P1dB",
     above("sink_vdsat_v", IF_PEAK_V), True),
    saturation("headroom_op", "bleed_vsd_v", "bleed_vdsat_v", "mixer bleed source"),
    saturation("headroom_op", "lo_tail1_vds_v", "lo_tail1_vdsat_v", "LO buffer first tail"),
    saturation("headroom_op", "lo_tail5_vds_v", "lo_tail5_vdsat_v", "LO buffer output tail"),
    saturation("headroom_op", "sink_vds_v", "sink_vdsat_v", "driver sink"),
    saturation("headroom_op", "core_vds_v", "core_vdsat_v", "bias core ratioed NMOS"),
    saturation("headroom_op", "mirror_vsd_v", "mirror_vdsat_v", "bias core PMOS mirror"),
    saturation("headroom_op", "vbn_leg_vsd_v", "vbn_leg_vdsat_v", "VBN leg PMOS mirror"),
    saturation("headroom_op", "vbp_sink_vds_v", "vbp_sink_vdsat_v", "VBP sink"),
    saturation("headroom_op", "vbr_leg_vsd_v", "vbr_leg_vdsat_v", "VBR leg PMOS mirror"),
    ("chain", "gain_db", "at least -6 dB (conv_gain)", at_least(-6), True),
    ("chain", "idd_ma", "at most 4 mA (supply_current, which binds at tt only)",
     at_most(4), False),
]


# RUN FILES

def read_figures(path):
    """Figures printed as name = number; later lines win. None if the file is missing."""
    if not os.path.isfile(path):
        return None
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                figures[match.group(1)] = value
    return figures


def run_files(root, case):
    files = {deck: os.path.join(root, "build", "blocks", deck, case, "run.log")
             for deck in DECKS if deck != "chain"}
    files["chain"] = os.path.join(root, "build", "crossings", case, "figures.log")
    return files


def conditions(path):
    """Process, passives, supply and temperature from a corner header."""
    if not os.path.isfile(path):
        raise RecordError(f"missing corner header {path}")
    with open(path) as handle:
        text = handle.read()
    fet = re.search(r"parameters_fet_(\w+)\.spice", text)
    res = re.search(r"parameters_res_(\w+)\.spice", text)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    vdd = re.search(r"^\.param\s+vdd=(\S+)", text, re.M)
    if not (fet and res and temp and vdd):
        raise RecordError(f"{path} does not name process, passives, temperature and supply")
    return {"process": fet.group(1), "passives": res.group(1).replace("res_", ""),
            "vdd": vdd.group(1), "temp": temp.group(1)}


# JUDGING

def judge(rule, figures):
    """Status of one rule on one bench's figures, and the band that it needs."""
    deck, figure, text, band, binding = rule
    if figures is None:
        return NOT_RUN, None
    try:
        value = figures[figure]
        low, high = band(figures)
    except KeyError:
        return NOT_RUN, None
    if (low is None or value >= low) and (high is None or value <= high):
        return MET, (low, high)
    return (FAILS if binding else NOT_BINDING), (low, high)


def needed(band):
    if band is None:
        return ""
    low, high = band
    if low is not None and high is not None:
        return f"{low:.4g} to {high:.4g}"
    return f"at least {low:.4g}" if low is not None else f"at most {high:.4g}"


def table(cases, runs):
    """Rows of (deck, figure, rule text, [(value, status) per case])."""
    rules = {(r[0], r[1]): r for r in RULES}
    rows = []
    for deck in DECKS:
        names = []
        for case in cases:
            for name in runs[case][deck] or {}:
                if name not in names:
                    names.append(name)
        for deck_rule, figure, *_ in RULES:
            if deck_rule == deck and figure not in names:
                names.append(figure)
        for name in names:
            rule = rules.get((deck, name))
            cells = []
            for case in cases:
                figures = runs[case][deck]
                value = None if figures is None else figures.get(name)
                if rule:
                    status, band = judge(rule, figures)
                else:
                    status, band = (NOT_RUN if value is None else RECORDED), None
                cells.append((value, status, band))
            rows.append((deck, name, rule[2] if rule else "", cells))
    return rows


def failures(cases, rows):
    found = []
    for index, case in enumerate(cases):
        for deck, name, text, cells in rows:
            value, status, band = cells[index]
            if status in (FAILS, NOT_RUN):
                found.append((case, deck, name, value, text or "printed", needed(band), status))
    return found


# RECORD

def cell(value, status):
    text = "" if value is None else f"{value:.4g}"
    if status in (FAILS, NOT_RUN):
        return f"{text} **{status.upper()}**".strip()
    if status == NOT_BINDING:
        return f"{text} (over, not binding)"
    return text


def commit(root):
    def git(*args):
        return subprocess.run(["git", "-C", root, *args], capture_output=True, text=True,
                              check=True).stdout.strip()
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return git("rev-parse", "--short", "HEAD") + (" with uncommitted changes" if dirty else "")


def record(cases, corner_conditions, rows, command, revision, date):
    found = failures(cases, rows)
    failing_cases = [c for c in cases if any(f[0] == c for f in found)]
    lines = [
        "# Crossing runs",
        "",
        "The signoff corners pair slow devices with cold and fast devices with hot. "
        "These runs take each block's shortest bench, and the chain bench for the whole "
        "function, once at the crossings that the specification's supply and temperature "
        "ranges allow, with the passives against the transistors. They run outside CI. "
        "The block decks run through the block runner and the chain bench through a "
        "wrapper in build/crossings that includes the corner header and the netlists. "
        "The chain takes the follower pair and the mixer core from their extraction "
        "(capacitance only), as the signoff runs do, and the other blocks from xschem. "
        "The block decks read device parameters by schematic name, so they take every "
        "block from xschem. The follower deck adds the extracted wiring on RFP and RFN "
        "(35 fF each), and the operating-point decks need no wire loads.",
        "",
        "This file is written by doc/crossings_record.py from the run.",
        "",
        f"From `{command}` on commit {revision}, {date}.",
        "",
        "| Case | Transistors | Passives | Supply (V) | Temperature (C) |",
        "|---|---|---|---|---|",
    ]
    for case in cases:
        c = corner_conditions[case]
        lines.append(f"| {case} | {c['process']} | {c['passives']} | {c['vdd']} | {c['temp']} |")
    lines += ["", "## Failing cases", ""]
    if found:
        lines += [f"Failing: {', '.join(failing_cases)}. Every failure also stays marked "
                  "in the table below.", "",
                  "| Case | Bench | Figure | Value | Needed | Rule | Status |",
                  "|---|---|---|---|---|---|---|"]
        for case, deck, name, value, text, band, status in found:
            shown = "" if value is None else f"{value:.4g}"
            lines.append(f"| {case} | {deck} | {name} | {shown} | {band} | {text} | {status} |")
    else:
        lines.append("Every rule is met at every crossing.")
    lines += ["", "## Figures", "",
              "A figure with a rule is judged by it. The others are recorded for comparison "
              "with the signoff corners.", "",
              "| Bench | Figure | Rule | " + " | ".join(cases) + " |",
              "|---|---|---|" + "---|" * len(cases)]
    for deck, name, text, cells in rows:
        lines.append(f"| {deck} | {name} | {text} | "
                     + " | ".join(cell(value, status) for value, status, _ in cells) + " |")
    lines.append("")
    return "\n".join(lines), failing_cases


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="+")
    parser.add_argument("--root", default=".")
    parser.add_argument("--command", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv[1:])
    runs = {case: {deck: read_figures(path) for deck, path in run_files(args.root, case).items()}
            for case in args.cases}
    corner_conditions = {case: conditions(os.path.join(args.root, "build", "corners", f"{case}.spice"))
                         for case in args.cases}
    rows = table(args.cases, runs)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text, failing = record(args.cases, corner_conditions, rows, args.command,
                           commit(args.root), date)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"failing cases: {', '.join(failing) if failing else 'none'}", file=sys.stderr)
    not_run = [f for f in failures(args.cases, rows) if f[-1] == NOT_RUN]
    return 1 if not_run else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RecordError as error:
        print(f"crossings_record: {error}", file=sys.stderr)
        sys.exit(1)
