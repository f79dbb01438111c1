"""Crossings table tests"""

from pathlib import Path

from upmixer.crossings import CONFIG, bench_rows, cell, gaps, limit, list_table, read_run, spec_rows

CASE = Path(__file__).resolve().parent / "cases" / "crossings"
NAMES = ("function", "cg_lp", "power_hl", "lo_tail_grounded_source")
ROWS = [
    {"name": "function", "figure": "conversion.cg_min_db", "min": -3},
    {"name": "cg_lp", "figure": "conversion.cg_lp_db", "min": -3},
    {"name": "power_hl", "figure": "conversion.power_hl_mw", "max": 75},
    {"name": "lo_tail_grounded_source", "figure": "conversion.lo_tail_lp_ma", "min": 3},
]


def test_run_gives_figures_and_verdicts():
    found = read_run(CASE, NAMES)
    assert found["function"] == (3.5013, "met")
    assert found["cg_lp"] == (-3.25, "missed")


def test_lost_figure_is_never_met():
    found = read_run(CASE, NAMES)

    # met in the log, absent from values.csv
    assert found["power_hl"] == (None, "met")
    assert cell(*found["power_hl"]) == "no figure"

    # nan in values.csv, not measured in the log
    assert found["lo_tail_grounded_source"] == (None, "not measured")
    assert cell(*found["lo_tail_grounded_source"]) == "no figure"

    problems = gaps("conversion", "cold_high", found)
    assert len(problems) == 2
    assert "power_hl" in problems[0] and "lo_tail_grounded_source" in problems[1]


def test_missing_run_has_no_figures():
    found = read_run(CASE / "absent", NAMES)
    assert all(cell(*pair) == "no figure" for pair in found.values())
    assert len(gaps("conversion", "ss_bcs", found)) == len(NAMES)


def test_list_table_has_a_line_per_row_and_a_column_per_crossing():
    results = {("conversion", "cold_high"): read_run(CASE, NAMES)}
    text = list_table("Test", {"conversion": ROWS}, results, ("cold_high", "hot_low"))
    lines = text.splitlines()
    assert lines[0] == ".. list-table:: Test"
    assert sum(line.startswith("   * - ") for line in lines) == 1 + len(ROWS)
    assert sum(line.startswith("     - ") for line in lines) == (1 + len(ROWS)) * 5

    # the cg_lp line, crossing by crossing
    start = lines.index("     - cg_lp")
    assert lines[start + 1:start + 5] == ["     - cg_lp_db", "     - at least -3", "     - -3.25 missed", "     - no figure"]


def test_limits_read_through_both_includes():
    rows = spec_rows(CONFIG)
    names = [row["name"] for row in bench_rows(rows, "mode_pin")]
    assert names == ["mode_low", "mode_open", "mode_high"]
    assert limit({"min": 14}) == "at least 14"
    assert limit({"min": 2, "stretch": True}) == "at least 2 (stretch)"


def test_mismatch_rows_stay_out_of_the_crossings():
    rows = spec_rows(CONFIG)
    names = [row["name"] for row in bench_rows(rows, "trim_dac")]
    print("trim_dac rows at the crossings:", names)
    assert "iq_dac_dnl" in names
    assert "iq_dac_dnl_mismatch" not in names
