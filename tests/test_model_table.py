import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from doc import model_table, results_table  # noqa: E402


def found_for(corners):
    figures = {name: float(index) for index, (name, _, _) in enumerate(model_table.FIGURES)}
    contributors = [["mixer_core tail", 0.4], ["infollow source", 0.1], ["load", 0.05]]
    return {corner: {"figures": figures, "contributors": contributors} for corner in corners}


def test_tables_list_every_figure_and_three_contributors():
    lines = model_table.tables(found_for(("tt", "ff_hot")), ("tt", "ff_hot"))
    assert lines[0] == "| Figure | tt | ff_hot |"
    assert len([line for line in lines if line.startswith("| Linear range (dB)")]) == 1
    assert lines[-1] == "| ff_hot | mixer_core tail (40.0%) | infollow source (10.0%) | load (5.0%) |"


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        model_table.load(str(tmp_path), ("tt",))


def test_too_few_contributors_fail():
    found = found_for(("tt",))
    found["tt"]["contributors"] = found["tt"]["contributors"][:2]
    with pytest.raises(results_table.TableError):
        model_table.tables(found, ("tt",))


def test_transistor_compression_stands_beside_the_model():
    found = found_for(("tt", "ff_hot"))
    for corner, value in (("tt", -14.79), ("ff_hot", -18.28)):
        found[corner]["figures"] = {**found[corner]["figures"], "ip1db_dbv": value}
    values = {"ip1db": {"tt": [-14.58], "ff_hot": [-18.45], "_unit": "dBV"},
              "lo_feedthrough": {"tt": [-107.06], "ff_hot": [-104.24], "_unit": "dBV"}}
    lines = model_table.tables(found, ("tt", "ff_hot"), values)
    at = lines.index("| Model input 1 dB compression (dBV) | -14.79 | -18.28 |")
    assert lines[at + 1] == "| Transistor input 1 dB compression, p1db row (dBV) | -14.58 | -18.45 |"
    assert lines[at + 2] == "| Model less transistor compression (dB) | -0.21 | +0.17 |"


def test_missing_transistor_row_fails():
    with pytest.raises(results_table.TableError):
        model_table.tables(found_for(("tt",)), ("tt",), {"conv_gain": {"tt": [0.7]}})
