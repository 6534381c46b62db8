"""Write doc/mismatch.md from a mismatch run of the LO feedthrough bench."""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib

FIGURE = "loft_dbv"
ROW = "lo_feedthrough_mismatch"


class RecordError(RuntimeError):
    pass


# SAMPLES

def read_sample(folder):
    """Seed and figure of one sample folder; the figure is None when the run failed."""
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        return None, None, "no run"
    with open(deck) as handle:
        match = re.search(r"^\.option\s+seed=(\d+)", handle.read(), re.M)
    seed = int(match.group(1)) if match else None
    post = os.path.join(folder, "post.log")
    if not os.path.isfile(post):
        return seed, None, "no figure (the deck or its post script failed)"
    with open(post) as handle:
        text = handle.read()
    match = re.search(rf"^{FIGURE}\s*=\s*(\S+)\s*$", text, re.M)
    if not match:
        return seed, None, f"no {FIGURE} in post.log"
    try:
        value = float(match.group(1))
    except ValueError:
        return seed, None, f"{FIGURE} is not a number ({match.group(1)})"
    if not math.isfinite(value):
        return seed, None, f"{FIGURE} is not finite"
    return seed, value, ""


def collect(run, count):
    """Every sample 1..count, failed ones included, in sample order."""
    bench = os.path.join(run, "spec", "loft")
    if not os.path.isdir(bench):
        raise RecordError(f"no loft runs under {run}")
    samples = []
    for number in range(1, count + 1):
        seed, value, problem = read_sample(os.path.join(bench, f"tt_sample_{number}"))
        samples.append({"sample": number, "seed": seed, "value": value, "problem": problem})
    return samples


def statistics(samples):
    """Mean, sigma (n - 1) and the worst (highest) sample of those that ran."""
    ran = [s for s in samples if s["value"] is not None]
    if not ran:
        raise RecordError("no sample gave a figure")
    values = [s["value"] for s in ran]
    mean = sum(values) / len(values)
    sigma = (math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
             if len(values) > 1 else float("nan"))
    worst = max(ran, key=lambda s: (s["value"], -s["sample"]))
    return mean, sigma, worst


def limit(limits_path):
    with open(limits_path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == ROW:
            if "max" not in row:
                raise RecordError(f"row {ROW} has no max")
            return float(row["max"])
    raise RecordError(f"no row {ROW} in {limits_path}")


# RECORD

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def summary_lines(log):
    if not os.path.isfile(log):
        return ["(no log of the run)"]
    with open(log) as handle:
        return [line.rstrip() for line in handle
                if line.startswith(("loft ", "row ", "Not a sign-off"))]


def record(samples, bound, command, revision, date, signoff_lines):
    mean, sigma, worst = statistics(samples)
    failed = [s for s in samples if s["value"] is None]
    over = [s for s in samples if s["value"] is not None and s["value"] > bound]
    lines = [
        "# LO feedthrough over mismatch",
        "",
        f"The LO feedthrough bench (loft) was run on {len(samples)} fixed-seed mismatch "
        "samples at tt, with the LO at 0 dBm and the probe idle. Each sample is one "
        "draw of the kit's mismatch models, selected by its seed. The figure is the "
        "140 MHz level at IFOUT in dBV rms, held to at most "
        f"{bound:g} dBV by the specification's row {ROW}. signoff's summary at the end "
        "names the netlists that were simulated.",
        "",
        "This file is written by doc/mismatch_record.py from the run.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Command | `{command}` |",
        f"| Commit | {revision} |",
        f"| Date | {date} |",
        f"| Seeds | {seed_list(samples)} |",
        f"| Samples with a figure | {len(samples) - len(failed)} of {len(samples)} |",
        f"| Mean | {mean:.2f} dBV |",
        f"| Sigma | {sigma:.2f} dB |",
        f"| Worst | {worst['value']:.2f} dBV, sample {worst['sample']}, seed {worst['seed']} |",
        f"| Over {bound:g} dBV | {len(over)} |",
        "",
    ]
    if failed or over:
        lines += ["## Failed samples", "",
                  "These samples stay in the record and count as failures.", "",
                  "| Sample | Seed | Result |", "|---|---|---|"]
        for s in failed:
            lines.append(f"| {s['sample']} | {s['seed']} | {s['problem']} |")
        for s in over:
            lines.append(f"| {s['sample']} | {s['seed']} | {s['value']:.2f} dBV, over {bound:g} dBV |")
        lines.append("")
    else:
        lines += ["Every sample ran and met the row.", ""]
    lines += ["## Samples", "", "| Sample | Seed | LO feedthrough (dBV) |", "|---|---|---|"]
    for s in samples:
        value = f"{s['value']:.2f}" if s["value"] is not None else f"failed: {s['problem']}"
        lines.append(f"| {s['sample']} | {s['seed']} | {value} |")
    lines += ["", "## signoff's summary", "", "```"] + signoff_lines + ["```", ""]
    return "\n".join(lines)


def seed_list(samples):
    seeds = [s["seed"] for s in samples]
    if None not in seeds and seeds == list(range(seeds[0], seeds[0] + len(seeds))):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join("?" if s is None else str(s) for s in seeds)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="signoff sim --out folder")
    parser.add_argument("--log", required=True, help="what signoff sim printed")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--limits", default="signoff/submon.limits.toml")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv[1:])
    if args.samples < 1:
        raise RecordError("at least one sample")
    samples = collect(args.run, args.samples)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = record(samples, limit(args.limits), args.command, commit(), date,
                  summary_lines(args.log))
    with open(args.out, "w") as handle:
        handle.write(text)
    failures = sum(1 for s in samples if s["value"] is None)
    if failures:
        print(f"mismatch_record: {failures} samples gave no figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RecordError as error:
        print(f"mismatch_record: {error}", file=sys.stderr)
        sys.exit(1)
