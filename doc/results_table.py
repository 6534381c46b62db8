"""Results table of the README, written from a signoff run's spec/values.csv."""

import csv
import json
import os
import sys
import tomllib

BEGIN = "<!-- results table: written by doc/results_table.py -->"
END = "<!-- end of results table -->"
SHEET_BEGIN = "<!-- corner table: written by doc/results_table.py -->"
SHEET_END = "<!-- end of corner table -->"
CORNERS = ("tt", "ss_cold", "ff_hot")
SCHEMATIC_CONFIG = "build/submon_schematic.toml"
MODEL_BENCHES = ("model",)  # figures of the error model, fitted to block runs


class TableError(RuntimeError):
    pass


# LIMITS

def rows_of(paths):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    if not rows:
        raise TableError("no [[spec]] rows in " + ", ".join(paths))
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def margin(row, value):
    """Distance inside the row's limits; negative when outside."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


# VALUES

def read_values(path):
    if not os.path.isfile(path):
        raise TableError(f"missing {path}; run signoff first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise TableError(f"{path}: unreadable value in {line}") from error
            corner = line["where"].replace(",", " ").split()[0]
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
            values[line["row"]].setdefault("_netlist", set()).add(line["netlist"])
            values[line["row"]]["_unit"] = line["unit"]
    if not values:
        raise TableError(f"{path}: no values")
    return values


# TABLE

def corners_of(paths):
    """Corner names in the order the configuration files give them."""
    names = []
    for path in paths:
        with open(path, "rb") as handle:
            names += [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not names:
        raise TableError("no [[corner]] in " + ", ".join(paths))
    return tuple(names)


def drawn_cells(paths):
    """Cells that the configuration simulates from their extracted layouts."""
    cells = []
    for path in paths:
        with open(path, "rb") as handle:
            cells += [cell["name"] for cell in tomllib.load(handle).get("cell", []) if cell.get("layout")]
    return tuple(cells)


def command_cells(paths):
    """Command benches and the cells that each one simulates."""
    benches = {}
    for path in paths:
        with open(path, "rb") as handle:
            for bench in tomllib.load(handle).get("bench", []):
                if "command" in bench:
                    cell = bench.get("cell", "")
                    names = cell if isinstance(cell, list) else cell.replace(",", " ").split()
                    benches[bench["name"]] = set(names)
    return benches


def netlist_label(row, found, drawn=(), commands=None):
    """signoff names a run with any schematic leaf 'schematic'; a deck bench
    takes the whole top level, so it holds the drawn cells extracted."""
    labels = sorted(found.get("_netlist", []))
    if not labels:
        return "none"
    bench = row["figure"].split(".")[0]
    commands = commands or {}
    covered = set(drawn) & commands[bench] if bench in commands else set(drawn)
    core = "extracted core" if covered and labels == ["schematic"] else ", ".join(labels)
    if bench in MODEL_BENCHES:
        return f"model, on the {core}" if core == "extracted core" else f"model, on {core}"
    return core


def missed_status(row, pending):
    return "open (pending)" if row["name"] in pending else "missed"


def table(rows, values, corners=CORNERS, drawn=(), commands=None, pending=()):
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | Netlist | Status |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in rows:
        found = values.get(row["name"], {})
        cells, status = [], "met"
        for corner in corners:
            if corner in found:
                value = worst(row, found[corner])
                cells.append(f"{value:.4g}")
                if margin(row, value) < 0:
                    status = missed_status(row, pending)
            else:
                cells.append("")
        if not any(cells):
            status = "not run"
        if row.get("stretch"):
            status += " (stretch)"
        netlist = netlist_label(row, found, drawn, commands)
        unit = found.get("_unit", row.get("unit", ""))
        lines.append(f"| {row['name']} | {limit_text(row)} | {unit} | " + " | ".join(cells)
                     + f" | {netlist} | {status} |")
    return lines


def side_by_side(rows, extracted, schematic, corners=CORNERS, drawn=(), commands=None,
                 pending=()):
    """A line a row and corner: extracted and schematic figures and the margin of the first."""
    lines = ["| Row | Limit | Corner | Extracted core | Schematic | Margin | Status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        found = extracted.get(row["name"], {})
        reference = schematic.get(row["name"], {})
        netlist = netlist_label(row, found, drawn, commands)
        for corner in corners:
            if corner not in found and corner not in reference:
                continue
            cells = []
            for values in (found, reference):
                cells.append(f"{worst(row, values[corner]):.4g}" if corner in values else "")
            judged = found if corner in found else reference
            value = worst(row, judged[corner])
            status = "met" if margin(row, value) >= 0 else missed_status(row, pending)
            if row.get("stretch"):
                status += " (stretch)"
            if netlist != "extracted core" and corner in found:
                cells[0] += f" ({netlist})"
            unit = found.get("_unit", reference.get("_unit", row.get("unit", "")))
            lines.append(f"| {row['name']} | {limit_text(row)} {unit} | {corner} | {cells[0]} | "
                         f"{cells[1]} | {margin(row, value):.3g} | {status} |")
    return lines


def pending_rows(path, name):
    """Rows that signoff/pending lists as NAME:spec:ROW."""
    if not os.path.isfile(path):
        raise TableError(f"missing {path}")
    rows = set()
    with open(path) as handle:
        for line in handle:
            key = line.split(maxsplit=1)[0] if line.strip() else ""
            parts = key.split(":")
            if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
                rows.add(parts[2])
    return rows


def read_stamp(path):
    """The commit, the count of uncommitted changes and the start of a run, as the
    Makefile writes them beside the run's folder."""
    if not os.path.isfile(path):
        raise TableError(f"missing {path}; start the run with make signoff_run")
    stamp = {}
    with open(path) as handle:
        for line in handle:
            if line.strip():
                key, _, value = line.strip().partition(" ")
                stamp[key] = value.strip()
    missing = {"commit", "changes", "started"} - set(stamp)
    if missing or not stamp["commit"] or not stamp["changes"].isdigit():
        raise TableError(f"{path} does not name the run's commit, changes and start")
    return stamp


def read_verdict(path):
    if not os.path.isfile(path):
        raise TableError(f"missing {path}; the run did not finish")
    try:
        with open(path) as handle:
            verdict = json.load(handle)["verdict"]
    except (ValueError, KeyError) as error:
        raise TableError(f"{path} has no verdict ({error})") from error
    return f"SIGNOFF {verdict}"


def run_text(run_folder, config):
    stamp = read_stamp(run_folder + ".run")
    state = "" if stamp["changes"] == "0" else f" with {stamp['changes']} uncommitted changes"
    return f"`signoff run {config}` on commit {stamp['commit']}{state}, started {stamp['started']} UTC"


def provenance(run_folder, config):
    verdict = read_verdict(os.path.join(run_folder, "report.json"))
    return (f"From {run_text(run_folder, config)}, verdict {verdict}. Worst value at each "
            "corner over its runs (ramps, mismatch samples).")


def splice(readme, block, begin=BEGIN, end=END):
    if readme.count(begin) != 1 or readme.count(end) != 1:
        raise TableError("the file must hold the table markers once each")
    head, rest = readme.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + block + "\n" + end + tail


def main(argv):
    """results_table.py [CONFIG] writes the README table; with --datasheet SCHEMATIC_VALUES
    it writes the side-by-side table of doc/datasheet.md instead."""
    arguments = list(argv[1:])
    schematic_path = None
    if "--datasheet" in arguments:
        at = arguments.index("--datasheet")
        if at + 1 >= len(arguments):
            raise TableError("--datasheet needs the schematic run's values.csv")
        schematic_path = arguments[at + 1]
        del arguments[at:at + 2]
    config = arguments[0] if arguments else "signoff/submon.toml"
    name = os.path.splitext(os.path.basename(config))[0]
    run_folder = os.path.join("build", "signoff", name)
    values_path = os.path.join(run_folder, "spec", "values.csv")
    paths = [os.path.join(os.path.dirname(config), f"{name}.limits.toml"), config]
    pending = pending_rows(os.path.join(os.path.dirname(config), "pending"), name)
    extracted = read_values(values_path)
    if schematic_path is None:
        lines = table(rows_of(paths), extracted, corners_of(paths), drawn_cells(paths),
                      command_cells(paths), pending)
        target, begin, end = "README.md", BEGIN, END
        head = provenance(run_folder, config)
    else:
        schematic_folder = os.path.dirname(os.path.dirname(schematic_path))
        lines = side_by_side(rows_of(paths), extracted, read_values(schematic_path),
                             corners_of(paths), drawn_cells(paths), command_cells(paths),
                             pending)
        target, begin, end = os.path.join("doc", "datasheet.md"), SHEET_BEGIN, SHEET_END
        head = (provenance(run_folder, config) + " Schematic column from "
                + run_text(schematic_folder, SCHEMATIC_CONFIG + " --only spec") + ".")
    block = head + "\n\n" + "\n".join(lines)
    with open(target) as handle:
        text = handle.read()
    with open(target, "w") as handle:
        handle.write(splice(text, block, begin, end))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
