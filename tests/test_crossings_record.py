import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import crossings_record as crossings  # noqa: E402

RULES = {(r[0], r[1]): r for r in crossings.RULES}
HEADER = """* corner ff_hot_lv for block decks
.include /pdk/combined/continuous/parameters_fet_ff.spice
.include /pdk/combined/continuous/parameters_res_low.spice
.include /pdk/combined/continuous/parameters_cap_low.spice
.temp 105
.param vdd=1.62
"""


def status(deck, figure, figures):
    return crossings.judge(RULES[(deck, figure)], figures)[0]


def write_runs(root, case, figures):
    """Run logs of every bench at one case; figures maps a bench to its printed lines."""
    for deck, lines in figures.items():
        if deck == "chain":
            path = root / "build" / "crossings" / case / "figures.log"
        else:
            path = root / "build" / "blocks" / deck / case / "run.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("Circuit: * deck\n" + "\n".join(lines) + "\n")


# RULES

@pytest.mark.parametrize("vds,expected", [(0.28, crossings.FAILS), (0.30, crossings.MET)])
def test_tail_needs_vdsat_plus_50_mv(vds, expected):
    assert status("headroom_op", "tail_vds_v", {"tail_vds_v": vds, "tail_vdsat_v": 0.24}) == expected


def test_band_that_a_failure_needed():
    rule = RULES[("headroom_op", "tail_vds_v")]
    _, band = crossings.judge(rule, {"tail_vds_v": 0.2, "tail_vdsat_v": 0.24})
    assert crossings.needed(band) == "at least 0.29"


@pytest.mark.parametrize("iref,expected", [(9.0, crossings.FAILS), (25.0, crossings.MET),
                                           (41.0, crossings.FAILS)])
def test_reference_current_band(iref, expected):
    assert status("bias_op", "iref_ua", {"iref_ua": iref}) == expected


@pytest.mark.parametrize("vsd,vdsat,expected", [(0.5, 0.6, crossings.FAILS), (0.6, 0.5, crossings.MET)])
def test_current_source_above_its_vdsat_in_both_orders(vsd, vdsat, expected):
    figures = {"src_vsd_v": vsd, "src_vdsat_v": vdsat}
    assert status("headroom_op", "src_vsd_v", figures) == expected


@pytest.mark.parametrize("gain,expected", [(-6.5, crossings.FAILS), (-5.5, crossings.MET)])
def test_chain_gain_minimum(gain, expected):
    assert status("chain", "gain_db", {"gain_db": gain, "idd_ma": 3.0}) == expected


def test_current_over_4_ma_does_not_bind():
    assert status("chain", "idd_ma", {"gain_db": 0.0, "idd_ma": 4.2}) == crossings.NOT_BINDING


def test_missing_partner_figure_is_not_run():
    assert status("headroom_op", "tail_vds_v", {"tail_vds_v": 0.3}) == crossings.NOT_RUN


# RUN FILES

def test_figures_read_from_a_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("gain_db             =  -1.25e+00\nshift_v = 1.03\nv(vdd) = 1.8\n"
                    "broken = $&value\nwarning: gain = low\n")
    assert crossings.read_figures(path) == {"gain_db": -1.25, "shift_v": 1.03}


def test_conditions_from_the_header(tmp_path):
    path = tmp_path / "ff_hot_lv.spice"
    path.write_text(HEADER)
    assert crossings.conditions(path) == {"process": "ff", "passives": "low",
                                          "vdd": "1.62", "temp": "105"}


def test_header_without_supply_fails(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text(HEADER.replace(".param vdd=1.62\n", ""))
    with pytest.raises(crossings.RecordError):
        crossings.conditions(path)


# TABLE AND RECORD

def test_failing_and_missing_cases_stay_in_the_record(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RULES", [RULES[("headroom_op", "tail_vds_v")],
                                             RULES[("chain", "gain_db")],
                                             RULES[("chain", "idd_ma")]])
    good = {"headroom_op": ["tail_vds_v = 0.35", "tail_vdsat_v = 0.2"],
            "chain": ["gain_db = -1.0", "idd_ma = 4.3"]}
    bad = {"headroom_op": ["tail_vds_v = 0.2", "tail_vdsat_v = 0.2"],
           "chain": ["gain_db = -7.0", "idd_ma = 3.0"]}
    write_runs(tmp_path, "case_good", good)
    write_runs(tmp_path, "case_bad", bad)
    cases = ["case_good", "case_bad", "case_missing"]
    runs = {case: {deck: crossings.read_figures(path)
                   for deck, path in crossings.run_files(str(tmp_path), case).items()}
            for case in cases}
    rows = crossings.table(cases, runs)
    found = crossings.failures(cases, rows)
    failing = {(case, deck, name) for case, deck, name, *_ in found}
    assert ("case_bad", "headroom_op", "tail_vds_v") in failing
    assert ("case_bad", "chain", "gain_db") in failing
    assert ("case_missing", "chain", "gain_db") in failing
    assert not any(case == "case_good" for case, *_ in failing)

    conditions = {case: {"process": "ss", "passives": "low", "vdd": "1.62", "temp": "105"}
                  for case in cases}
    text, failing_cases = crossings.record(cases, conditions, rows, "make crossings", "abc", "now")
    assert failing_cases == ["case_bad", "case_missing"]
    assert "-7 **FAILS**" in text
    assert "| case_bad | chain | gain_db | -7 | at least -6 |" in text
    assert "**NOT RUN**" in text
    assert "4.3 (over, not binding)" in text


# RULES OF THE HEADROOM TABLE

@pytest.mark.parametrize("vds,vdsat,expected", [(0.33, 0.28, crossings.FAILS),
                                                (0.40, 0.28, crossings.MET),
                                                (0.28, 0.40, crossings.FAILS)])
def test_rf_pair_needs_vdsat_plus_100_mv(vds, vdsat, expected):
    assert status("headroom_op", "rf_vds_v", {"rf_vds_v": vds, "rf_vdsat_v": vdsat}) == expected


@pytest.mark.parametrize("ifout,vdsat,expected", [(0.228, 0.1417, crossings.FAILS),
                                                  (0.30, 0.1417, crossings.MET),
                                                  (0.1417, 0.30, crossings.FAILS)])
def test_ifout_needs_the_sink_and_the_if_peak(ifout, vdsat, expected):
    figures = {"ifout_v": ifout, "sink_vdsat_v": vdsat}
    assert status("headroom_op", "ifout_v", figures) == expected


@pytest.mark.parametrize("drop,expected", [(0.69, crossings.NOT_BINDING), (0.25, crossings.MET)])
def test_quad_crest_is_recorded_not_binding(drop, expected):
    figures = {"load_drop_v": drop, "quad_vth_v": 0.45}
    assert status("headroom_op", "load_drop_v", figures) == expected


@pytest.mark.parametrize("iref,expected", [(40.96, crossings.FAILS), (38.0, crossings.MET)])
def test_reference_current_band_at_high_supply(iref, expected):
    assert status("bias_op", "iref_ua_1v98", {"iref_ua_1v98": iref}) == expected
