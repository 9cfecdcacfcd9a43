import pytest

from vibra import margins


def test_margin_known_answers():
    assert margins.margin([1.5], high=2) == pytest.approx(0.5)
    assert margins.margin([2.5], high=2) == pytest.approx(-0.5)
    assert margins.margin([36.6], low=30, high=60) == pytest.approx(6.6)
    assert margins.margin([5.5], low=5, high=7) == pytest.approx(0.5)


def test_margin_takes_the_worst_value_in_either_order():
    assert margins.margin([4.6, 7.8], low=5, high=7) == pytest.approx(-0.8)
    assert margins.margin([7.8, 4.6], low=5, high=7) == pytest.approx(-0.8)
    assert margins.margin([12.0, 14.0], low=10) == margins.margin([14.0, 12.0], low=10) == pytest.approx(2.0)


def test_margin_needs_values_and_a_limit():
    with pytest.raises(margins.MarginError):
        margins.margin([], high=2)
    with pytest.raises(margins.MarginError):
        margins.margin([1.0])


def test_values_read_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nbandwidth,tt,39.5,MHz,schematic\nbandwidth,tt,41.9,MHz,schematic\n"
                    "bandwidth,ss_hot,36.6,MHz,schematic\n")
    values = margins.read_values(path)
    assert values[("bandwidth", "tt")] == [39.5, 41.9]
    assert values[("bandwidth", "ss_hot")] == [36.6]


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(margins.MarginError, match="missing"):
        margins.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\njitter,tt,0.6x\n")
    with pytest.raises(margins.MarginError, match="unparsed"):
        margins.read_values(path)
    path.write_text("name,value\njitter,0.6\n")
    with pytest.raises(margins.MarginError, match="columns"):
        margins.read_values(path)


def test_table_marks_a_row_without_a_figure_as_failing():
    rows = [{"name": "jitter", "figure": "model.jitter_ps", "min": None, "max": 4, "unit": "ps", "corners": ("tt",)}]
    text = margins.table(rows, {("jitter", "tt"): [0.68]}, {})
    assert "     - 0.68\n     - +3.32\n     - no figure\n     - fails\n     - model" in text


def test_binding_rows_leave_stretch_rows_out(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "jitter"\nfigure = "model.jitter_ps"\nmax = 4\n\n'
                    '[[spec]]\nname = "jitter_goal"\nfigure = "model.jitter_ps"\nmax = 0.5\nstretch = true\n')
    assert [row["name"] for row in margins.binding_rows(path)] == ["jitter"]
    path.write_text("")
    with pytest.raises(margins.MarginError):
        margins.binding_rows(path)


def test_study_table_shows_each_case_a_missed_row_and_a_failed_bench():
    rows = [{"name": "selftest_margin", "figure": "selftest.sample_margin_ps", "min": 10, "max": None, "unit": "ps",
             "corners": ("tt",)}]
    values = {("selftest_margin", "cold"): [7.6], ("selftest_margin", "hot"): [12.5]}
    ran = {("cold", "selftest"), ("hot", "selftest"), ("broken", "selftest")}
    text = margins.study_table(rows, values, ["cold", "hot", "broken", "other"], ran)
    assert "     - 7.6 (-2.4)\n     - 12.5 (+2.5)\n     - no figure\n     - -" in text
