"""Block runs of the model: deck text, ngspice in the run folder, and the files it writes."""

import os
import re
import subprocess

import numpy as np

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ngspice reports a failed analysis in its log and may still exit 0
FAILURE = re.compile(r"^\s*error\b|error:|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|singular matrix|gmin stepping failed|"
                     r"source stepping failed|cannot open|could not find",
                     re.IGNORECASE | re.MULTILINE)


class ModelError(RuntimeError):
    pass


# DECKS

def deck_text(name, values):
    """A deck of model/decks with its @KEY@ marks filled in."""
    path = os.path.join(DECKS, f"{name}.spice")
    if not os.path.isfile(path):
        raise ModelError(f"no deck {path}")
    with open(path) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise ModelError(f"deck {name} has unfilled marks {', '.join(left)}")
    return text


def prepare(folder):
    """Run folder with the start-up file that every model run needs."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


# RUNS

class Run:
    """One ngspice batch run of a model deck, started in the background."""

    def __init__(self, folder, name, values, template=None):
        self.folder = folder
        self.name = name
        self.deck = os.path.join(folder, f"{name}.sp")
        self.log = os.path.join(folder, f"{name}.log")
        with open(self.deck, "w") as handle:
            handle.write(deck_text(template or name, values))
        self.output = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", self.deck], cwd=folder,
                                        stdout=self.output, stderr=subprocess.STDOUT)

    def wait(self):
        code = self.process.wait()
        self.output.close()
        with open(self.log) as handle:
            text = handle.read()
        if code != 0:
            raise ModelError(f"{self.name}: ngspice exited with {code}, see {self.log}")
        failure = FAILURE.search(text)
        if failure:
            line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.end())]
            raise ModelError(f"{self.name}: ngspice reported '{line.strip()}', see {self.log}")
        return text


def run(folder, name, values):
    return Run(folder, name, values).wait()


def mismatch_header(header, seed):
    """The corner header with the kit's mismatch switched on and the given seed.

    signoff writes the header of a mismatch sample the same way, so a header
    that lacks either line cannot give a sample and fails.
    """
    switched, count = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1",
                              header, flags=re.MULTILINE)
    if count != 1:
        raise ModelError(f"the corner header has {count} lines '.param MC_MM_SWITCH=0'")
    seeded, count = re.subn(r"^\.option\s+seed\s*=\s*\S+\s*$", f".option seed={seed}", switched,
                            flags=re.MULTILINE)
    if count != 1:
        raise ModelError(f"the corner header has {count} lines '.option seed='")
    return seeded


def spice_number(text):
    """A SPICE value with its scale suffix, such as 0.5n or 10k."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*",
                         text.strip().lower())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE value")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}[match.group(2)]
    return float(match.group(1)) * scale


def element_value(path, name):
    """Value of a two-terminal element, given by its name, in a SPICE file."""
    with open(path) as handle:
        found = re.findall(rf"^{re.escape(name)}\s+\S+\s+\S+\s+(\S+)\s*$", handle.read(),
                           re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ModelError(f"{path} has {len(found)} elements {name} with a plain value")
    return spice_number(found[0])


def echoed(text, name):
    """A value that a deck echoed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"the log has {len(found)} lines '{name} = number'")
    try:
        value = float(found[0])
    except ValueError as error:
        raise ModelError(f"{name} = {found[0]} is not a number") from error
    if not np.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


# DATA FILES

def read_table(path, columns=None, rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise ModelError(f"missing data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ModelError(f"{path}: unreadable data ({error})") from error
    if not header:
        raise ModelError(f"{path}: no header line")
    if data.shape[0] < rows or data.shape[1] != len(header):
        raise ModelError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns "
                         f"against a header of {len(header)}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite values")
    table = {name.lower(): data[:, column] for column, name in enumerate(header)}
    for name in columns or []:
        if name not in table:
            raise ModelError(f"{path}: no column {name}")
    return table
