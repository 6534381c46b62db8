import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402

CASES = Path(__file__).parent / "cases"
MISMATCH = CASES / "mismatch_case.md"
NOISE = CASES / "noise_estimate_case.csv"


# MISMATCH TABLE

def test_mismatch_case_rows():
    samples = plots.mismatch_samples(MISMATCH)
    assert [s["sample"] for s in samples] == [1, 2, 3, 4, 5]
    assert [s["seed"] for s in samples] == [1, 2, 3, 4, 7]
    assert samples[1]["value"] == -61.50
    assert max(samples, key=lambda s: s["value"])["seed"] == 2
    assert plots.mismatch_commit(MISMATCH) == "1234abc"
    assert plots.mismatch_netlist(MISMATCH) == "extracted core"


@pytest.mark.parametrize("row", ["| 3 | 3 | failed: no figure (the deck or its post script failed) |",
                                 "| 3 | 3 |", "| 3 | three | -70.25 |", "3 | 3 | -70.25"])
def test_unparsed_mismatch_row_fails(tmp_path, row):
    text = MISMATCH.read_text().replace("| 3 | 3 | -70.25 |", row)
    path = tmp_path / "mismatch.md"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match="unparsed"):
        plots.mismatch_samples(path)


def test_mismatch_without_samples_table_fails(tmp_path):
    path = tmp_path / "mismatch.md"
    path.write_text(MISMATCH.read_text().split("## Samples")[0])
    with pytest.raises(plots.PlotError, match="Samples"):
        plots.mismatch_samples(path)


# NOISE CSV

def test_noise_case_columns():
    noise = plots.read_noise(NOISE)
    assert len(noise["frequency_hz"]) == 13
    assert noise["frequency_hz"][4] == 1e6
    assert noise["held_nv"][4] == pytest.approx(26.276)
    assert noise["estimate_nv"][4] == pytest.approx(33.233)


def test_noise_missing_column_fails(tmp_path):
    path = tmp_path / "noise.csv"
    path.write_text("frequency_hz,held_nv\n1e6,20\n2e6,21\n")
    with pytest.raises(plots.PlotError, match="estimate_nv"):
        plots.read_noise(path)


@pytest.mark.parametrize("line", ["2e6,21,abc", "2e6,21", "2e6,nan,30", "2e6,-21,30"])
def test_noise_unreadable_line_fails(tmp_path, line):
    path = tmp_path / "noise.csv"
    path.write_text(f"frequency_hz,held_nv,estimate_nv\n1e6,20,25\n{line}\n3e6,22,27\n")
    with pytest.raises(plots.PlotError, match="line 3"):
        plots.read_noise(path)


# MISSING FILES

def test_missing_files_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_noise(tmp_path / "none.csv")
    with pytest.raises(plots.PlotError, match="missing"):
        plots.mismatch_samples(tmp_path / "none.md")
    with pytest.raises(plots.PlotError, match="no p1db folder"):
        plots.corner_files(tmp_path, "p1db")


def test_script_exits_non_zero_on_a_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.main(["--only", "noise_estimate", "--noise", str(tmp_path / "none.csv"),
                    "--label", "case", "--out", str(tmp_path)])
    with pytest.raises(plots.PlotError, match="needs --noise"):
        plots.main(["--only", "noise_estimate", "--label", "case", "--out", str(tmp_path)])


# RUN FOLDERS

@pytest.mark.parametrize("layout", ["p1db", "spec/p1db"])
def test_run_folder_of_whole_run_and_of_sim(tmp_path, layout):
    for corner in ("ss_cold", "tt", "ff_hot"):
        folder = tmp_path / layout / corner
        folder.mkdir(parents=True)
        (folder / "p1db.dat").write_text("time v(probe) v(ifout)\n")
    assert list(plots.corner_files(tmp_path, "p1db")) == ["tt", "ss_cold", "ff_hot"]


def test_corner_without_waveform_fails(tmp_path):
    (tmp_path / "p1db" / "tt").mkdir(parents=True)
    (tmp_path / "p1db" / "tt" / "p1db.dat").write_text("time v(probe) v(ifout)\n")
    (tmp_path / "p1db" / "ss_cold").mkdir()
    with pytest.raises(plots.PlotError, match="ss_cold"):
        plots.corner_files(tmp_path, "p1db")


def test_netlist_from_cells_file(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells\n* infollow, extracted by Magic\n"
                                          "* mixer_core, extracted by Magic\n* bias\n")
    assert plots.netlist_of(tmp_path) == "extracted core"
    (tmp_path / "cells.spice").write_text("* The cells\n* infollow\n* mixer_core\n* bias\n")
    assert plots.netlist_of(tmp_path) == "schematic"


# COMPRESSION CURVE

def test_compression_of_a_clipped_tone(tmp_path):
    # the probe rises 1 dB a level, each level held 41 RF periods after a
    # first level of 600 ns; the IF follows with unit gain up to the level of
    # the fifth and is held there, so the gain is down 1 dB at the sixth
    step = 50e-12
    hold = 41 / 135e6
    time = np.arange(0, 600e-9 + 7 * hold + 1e-9, step)
    level = np.clip(np.floor((time - 600e-9) / hold) + 1, 0, 7)
    probe_peak = 0.01 * 10 ** (level / 20)
    if_peak = np.minimum(probe_peak, 0.01 * 10 ** (4 / 20))
    probe = probe_peak * np.sin(2 * math.pi * 135e6 * time)
    ifout = 0.6 + if_peak * np.sin(2 * math.pi * 5e6 * time)
    path = tmp_path / "p1db.dat"
    np.savetxt(path, np.column_stack([time, probe, ifout]), header="time v(probe) v(ifout)",
               comments="")

    levels, gains, ip1db, gain_at = plots.compression_curve(path, 600e-9, 41, 8)
    assert gains[:5] == pytest.approx([0] * 5, abs=0.05)
    assert gains[5:] == pytest.approx([-1, -2, -3], abs=0.05)
    assert ip1db == pytest.approx(20 * math.log10(0.01 * 10 ** (5 / 20) / math.sqrt(2)), abs=0.05)
    assert gain_at == pytest.approx(-1, abs=0.05)


def test_titles_name_the_run_from_its_stamp(tmp_path):
    run = tmp_path / "submon" / "spec"
    run.mkdir(parents=True)
    (tmp_path / "submon.run").write_text("commit abc1234\nchanges 2\nstarted 2026-12-23 22:50\n")
    assert plots.stamped_label(str(run)) == \
        "whole run, commit abc1234 with 2 uncommitted changes, started 2026-12-23 22:50 UTC"


def test_a_run_without_a_stamp_needs_a_label(tmp_path):
    run = tmp_path / "submon" / "spec"
    run.mkdir(parents=True)
    with pytest.raises(plots.PlotError):
        plots.stamped_label(str(run))
