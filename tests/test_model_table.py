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
