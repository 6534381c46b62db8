"""Model tables of doc/datasheet.md, written from the model bench's files of a whole run."""

import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from doc import results_table  # noqa: E402

BEGIN = "<!-- model table: written by doc/model_table.py -->"
END = "<!-- end of model table -->"

# transistor row of the same run set beside a model figure:
# model figure, row of values.csv, label, label of the difference
MEASURED = (
    ("ip1db_dbv", "ip1db", "Transistor input 1 dB compression, p1db row (dBV)",
     "Model less transistor compression (dB)"),
    ("loft_nominal_dbv", "lo_feedthrough", "Transistor LO at IFOUT, loft row (dBV)",
     "Model less transistor feedthrough (dB)"),
)

# figure of model.json, label, format
FIGURES = (
    ("follower_gain_db", "Follower gain at 135 MHz (dB)", ".2f"),
    ("follower_pole_mhz", "Follower pole (MHz)", ".0f"),
    ("pair_gm_ms", "RF pair transconductance, commutated (mS)", ".3f"),
    ("switching_gain", "Switching gain (2/pi = 0.637 ideal)", ".4f"),
    ("load_kohm", "Output load over the LO period (kohm)", ".3f"),
    ("output_if_pole_mhz", "Output pole over the LO period (MHz)", ".1f"),
    ("core_gain_db", "Core gain, RF at the gates to OUTP (dB)", ".2f"),
    ("driver_gain_db", "Driver gain at 5 MHz (dB)", ".2f"),
    ("core_limit_v", "Core and driver clip level, RF peak (V)", ".3f"),
    ("model_gain_db", "Model conversion gain (dB)", ".3f"),
    ("chain_gain_db", "Transistor chain gain, own run (dB)", ".3f"),
    ("gain_error_db", "Gain error (dB), limit 1", ".3f"),
    ("ip1db_dbv", "Model input 1 dB compression (dBV)", ".2f"),
    ("steps_ip1db_dbv", "Stepped run's own 1 dB point, probe to IFOUT (dBV)", ".2f"),
    ("noise_uv", "Output noise in 4.5 to 5.5 MHz, estimate (uV rms)", ".1f"),
    ("held_noise_uv", "Output noise, mean of the held states (uV rms)", ".1f"),
    ("folded_noise_uv", "of which folded from the LO harmonics (uV rms)", ".1f"),
    ("direct_noise_uv", "of which at 5 MHz directly (uV rms)", ".1f"),
    ("input_density_nv", "Input-referred density at PROBE (nV/rtHz)", ".1f"),
    ("range_bottom_dbv", "Linear range, bottom (dBV)", ".2f"),
    ("range_top_dbv", "Linear range, top (dBV)", ".2f"),
    ("linear_range_db", "Linear range (dB), limit 60, stretch 70", ".2f"),
    ("loft_dbv", "LO at IFOUT, whole-IP LO path run (dBV)", ".1f"),
    ("loft_quad_dbv", "LO at IFOUT, quad at the crossing, AC run (dBV)", ".1f"),
    ("loft_bounce_dbv", "LO at IFOUT, LO currents in the GNDL and VDD wires (dBV)", ".1f"),
    ("loft_nominal_dbv", "Model nominal LO at IFOUT, both paths (dBV)", ".1f"),
    ("follower_offset_mv", "Follower pair offset, sigma of 20 samples (mV)", ".2f"),
    ("pair_offset_mv", "RF pair offset, sigma of 20 samples (mV)", ".2f"),
    ("offset_current_ua", "RF pair current imbalance, sigma (uA)", ".2f"),
    ("loft_transimpedance_ohm", "Output transimpedance at the LO (ohm)", ".1f"),
    ("loft_rms_dbv", "Model LO at IFOUT, rms over mismatch (dBV)", ".1f"),
    ("loft_worst_dbv", "Model LO at IFOUT, worst of 100 samples (dBV)", ".1f"),
)


def load(run, corners):
    found = {}
    for corner in corners:
        path = os.path.join(run, "model", corner, "model.json")
        if not os.path.isfile(path):
            raise results_table.TableError(f"missing {path}")
        with open(path) as handle:
            found[corner] = json.load(handle)
        missing = [name for name, _, _ in FIGURES if name not in found[corner]["figures"]]
        if missing:
            raise results_table.TableError(f"{path}: no {', '.join(missing)}")
    return found


def measured_lines(found, values, corners, figure):
    """Rows of the transistor run beside one model figure, and their difference."""
    lines = []
    for name, row, label, difference in MEASURED:
        if name != figure:
            continue
        if row not in values:
            raise results_table.TableError(f"the run has no row {row}")
        measured = []
        for corner in corners:
            if corner not in values[row] or len(values[row][corner]) != 1:
                raise results_table.TableError(f"row {row} has no single value at {corner}")
            measured.append(values[row][corner][0])
        model = [found[c]["figures"][name] for c in corners]
        lines.append(f"| {label} | " + " | ".join(f"{v:.2f}" for v in measured) + " |")
        lines.append(f"| {difference} | "
                     + " | ".join(f"{m - v:+.2f}" for m, v in zip(model, measured)) + " |")
    return lines


def tables(found, corners, values=None):
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name, label, style in FIGURES:
        cells = [format(found[c]["figures"][name], style) for c in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
        if values is not None:
            lines += measured_lines(found, values, corners, name)
    lines += ["", "| Corner | Largest | Second | Third |", "|---|---|---|---|"]
    for corner in corners:
        ranked = found[corner]["contributors"]
        if len(ranked) < 3:
            raise results_table.TableError(f"{corner}: fewer than three contributors")
        cells = [f"{label} ({100 * share:.1f}%)" for label, share in ranked[:3]]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def main(argv):
    config = argv[1] if len(argv) > 1 else "signoff/submon.toml"
    name = os.path.splitext(os.path.basename(config))[0]
    run = os.path.join("build", "signoff", name, "spec")
    paths = [os.path.join(os.path.dirname(config), f"{name}.limits.toml"), config]
    corners = results_table.corners_of(paths)
    values = results_table.read_values(os.path.join(run, "values.csv"))
    lines = tables(load(run, corners), corners, values)
    stamp = ("From " + results_table.run_text(os.path.dirname(run), config)
             + "; model bench, built on the extracted core.")
    target = os.path.join("doc", "datasheet.md")
    with open(target) as handle:
        text = handle.read()
    with open(target, "w") as handle:
        handle.write(results_table.splice(text, stamp + "\n\n" + "\n".join(lines), BEGIN, END))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except results_table.TableError as error:
        print(f"model_table: {error}", file=sys.stderr)
        sys.exit(1)
