import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import results_table  # noqa: E402

ROWS = [{"name": "gain", "figure": "chain.gain_db", "min": -6, "unit": "dB"},
        {"name": "loft", "figure": "loft.loft_dbv", "max": -40, "unit": "dBV"},
        {"name": "ratio", "figure": "startup.iref_ratio", "min": 0.95, "max": 1.05},
        {"name": "spare", "figure": "model.range_db", "min": 60, "stretch": True}]


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


# WORST PICK

@pytest.mark.parametrize("values", [[-1.0, -7.0], [-7.0, -1.0]])
def test_worst_of_a_minimum_row_in_both_orders(values):
    assert results_table.worst(ROWS[0], values) == -7.0


@pytest.mark.parametrize("values", [[-80.0, -45.0], [-45.0, -80.0]])
def test_worst_of_a_maximum_row_in_both_orders(values):
    assert results_table.worst(ROWS[1], values) == -45.0


@pytest.mark.parametrize("values", [[0.97, 1.04], [1.04, 0.97]])
def test_worst_of_a_band_in_both_orders(values):
    assert results_table.worst(ROWS[2], values) == 1.04


# TABLE

def test_table_from_known_values(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, ["gain,tt,0.45,dB,schematic", "gain,ss_cold,-7.5,dB,schematic",
                        "loft,tt sample 1,-62,dBV,schematic", "loft,tt sample 2,-90,dBV,schematic",
                        "ratio,ff_hot tramp=1m,1.0,,schematic"])
    lines = results_table.table(ROWS, results_table.read_values(str(path)))
    assert lines[2] == "| gain | ≥ -6 | dB | 0.45 | -7.5 |  | schematic | missed |"
    assert lines[3] == "| loft | ≤ -40 | dBV | -62 |  |  | schematic | met |"
    assert lines[4] == "| ratio | ≥ 0.95 and ≤ 1.05 |  |  |  | 1 | schematic | met |"
    assert lines[5] == "| spare | ≥ 60 |  |  |  |  | none | not run (stretch) |"


def test_table_takes_the_configuration_corners(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, ["gain,ss_hot,-4.9,dB,extracted", "gain,tt,0.45,dB,extracted"])
    lines = results_table.table(ROWS[:1], results_table.read_values(str(path)), ("tt", "ss_hot"))
    assert lines[0] == "| Row | Limit | Unit | tt | ss_hot | Netlist | Status |"
    assert lines[1] == "|---|---|---|---|---|---|---|"
    assert lines[2] == "| gain | ≥ -6 | dB | 0.45 | -4.9 | extracted | met |"


def test_sample_rows_read_their_corner(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, ['offset,"tt, sigma of 20 samples",18.1,mV,schematic'])
    assert results_table.read_values(str(path))["offset"]["tt"] == [18.1]


def test_deck_rows_name_the_extracted_core():
    found = {"_netlist": {"schematic"}}
    row = {"name": "gain", "figure": "chain.gain_db"}
    loop = {"name": "margin", "figure": "loop.pm_deg"}
    commands = {"loop": {"bias"}}
    assert results_table.netlist_label(row, found, ("mixer",), commands) == "extracted core"
    assert results_table.netlist_label(loop, found, ("mixer",), commands) == "schematic"
    assert results_table.netlist_label(row, found, (), commands) == "schematic"
    assert results_table.netlist_label(row, {}, ("mixer",), commands) == "none"


def test_model_rows_are_named_model():
    found = {"_netlist": {"schematic"}}
    row = {"name": "range", "figure": "model.linear_range_db"}
    commands = {"model": {"mixer", "bias"}}
    assert results_table.netlist_label(row, found, ("mixer",), commands) == \
        "model, on the extracted core"
    assert results_table.netlist_label(row, found, (), {"model": {"bias"}}) == "model, on schematic"


def test_drawn_and_command_cells(tmp_path):
    config = tmp_path / "a.toml"
    config.write_text('[[cell]]\nname = "core"\nlayout = "core.gds"\n[[cell]]\nname = "bias"\n'
                      '[[bench]]\nname = "loop"\ncell = "bias"\ncommand = "run"\n'
                      '[[bench]]\nname = "chain"\ndeck = "chain.spice"\n')
    assert results_table.drawn_cells([str(config)]) == ("core",)
    assert results_table.command_cells([str(config)]) == {"loop": {"bias"}}


def test_corners_in_file_order(tmp_path):
    first, second = tmp_path / "a.toml", tmp_path / "b.toml"
    first.write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ff_hot"\n')
    second.write_text('[[corner]]\nname = "ss_hot"\n')
    assert results_table.corners_of([str(first), str(second)]) == ("tt", "ff_hot", "ss_hot")


def test_no_corners_fails(tmp_path):
    empty = tmp_path / "a.toml"
    empty.write_text("")
    with pytest.raises(results_table.TableError):
        results_table.corners_of([str(empty)])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(tmp_path / "values.csv"))


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, ["gain,tt,oops,dB,schematic"])
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(path))
    path.write_text("row,value\ngain,1\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(path))


def test_splice_needs_markers():
    text = f"intro\n{results_table.BEGIN}\nold\n{results_table.END}\nrest\n"
    assert results_table.splice(text, "new") == f"intro\n{results_table.BEGIN}\nnew\n{results_table.END}\nrest\n"
    with pytest.raises(results_table.TableError):
        results_table.splice("no markers", "new")


def test_side_by_side_lists_both_netlists_and_the_margin():
    rows = [{"name": "gain", "figure": "chain.gain_db", "min": -6.0, "unit": "dB"}]
    extracted = {"gain": {"tt": [0.5], "ss_cold": [-7.0], "_netlist": {"schematic"}, "_unit": "dB"}}
    schematic = {"gain": {"tt": [0.7], "_netlist": {"schematic"}, "_unit": "dB"}}
    lines = results_table.side_by_side(rows, extracted, schematic, ("tt", "ss_cold"),
                                       drawn=("mixer_core",))
    assert lines[2] == "| gain | ≥ -6 dB | tt | 0.5 | 0.7 | 6.5 | met |"
    assert lines[3] == "| gain | ≥ -6 dB | ss_cold | -7 |  | -1 | missed |"


# OPEN ROWS AND THE RUN

def test_pending_row_reads_open(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, ["gain,tt,-7.5,dB,schematic", "loft,tt,-30,dBV,schematic"])
    lines = results_table.table(ROWS, results_table.read_values(str(path)), pending={"gain"})
    assert lines[2].endswith("| open (pending) |")
    assert lines[3].endswith("| missed |")


def test_pending_rows_of_this_configuration_only(tmp_path):
    path = tmp_path / "pending"
    path.write_text("submon:spec:gain  below its limit\nother:spec:loft  elsewhere\n"
                    "headroom:tt:room  a project row\n\nsubmon:lock  whole check\n")
    assert results_table.pending_rows(str(path), "submon") == {"gain"}


def test_provenance_names_the_run_commit_and_verdict(tmp_path):
    run = tmp_path / "submon"
    run.mkdir()
    (run / "report.json").write_text('{"verdict": "OPEN"}')
    (tmp_path / "submon.run").write_text("commit 1234abc\nchanges 0\nstarted 2026-01-02 03:04\n")
    text = results_table.provenance(str(run), "signoff/submon.toml")
    assert "on commit 1234abc, started 2026-01-02 03:04 UTC" in text
    assert "verdict SIGNOFF OPEN" in text
    (tmp_path / "submon.run").write_text("commit 1234abc\nchanges 3\nstarted 2026-01-02 03:04\n")
    assert "with 3 uncommitted changes" in results_table.provenance(str(run), "x.toml")


def test_provenance_without_stamp_or_verdict_fails(tmp_path):
    run = tmp_path / "submon"
    run.mkdir()
    with pytest.raises(results_table.TableError):
        results_table.provenance(str(run), "signoff/submon.toml")
    (tmp_path / "submon.run").write_text("commit 1234abc\nchanges 0\nstarted 2026-01-02 03:04\n")
    with pytest.raises(results_table.TableError):
        results_table.provenance(str(run), "signoff/submon.toml")
    (run / "report.json").write_text("{}")
    with pytest.raises(results_table.TableError):
        results_table.provenance(str(run), "signoff/submon.toml")
    (tmp_path / "submon.run").write_text("commit \nstarted 2026\n")
    (run / "report.json").write_text('{"verdict": "PASS"}')
    with pytest.raises(results_table.TableError):
        results_table.provenance(str(run), "signoff/submon.toml")
