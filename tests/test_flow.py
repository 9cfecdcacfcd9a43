import re
import shutil
from pathlib import Path

import pytest

from vibra import flow

CASES = Path(__file__).parent / "cases" / "flow"


def work(tmp_path, edit=None):
    logs = tmp_path / "logs" / flow.DESIGN
    logs.mkdir(parents=True)
    for name in ("report_1818.log", "report_1667.log", "5_2_route.log"):
        shutil.copy(CASES / name, logs / name)
    if edit:
        edit(logs)
    return tmp_path


def test_known_answer(tmp_path):
    result = flow.figures(work(tmp_path))
    assert result["setup_slack_ps"] == (41.25, "slow")
    assert result["hold_slack_ps"] == (18.6, "fast")
    assert result["setup_slack_ps_600"] == (-12.5, "slow")
    assert result["hold_slack_ps_600"] == (18.1, "fast")
    assert result["route_violations"] == (3, None)
    assert result["cells"] == (1014, None)
    assert result["cell_area_um2"] == (127.5, None)
    assert result["power_uw"] == (527.4, None)
    assert result["power_clock_uw"] == (74.87, None)
    assert result["slew_violations"] == (0, None) and result["capacitance_violations"] == (0, None)


@pytest.mark.parametrize("at_550, at_600", [(3, 0), (0, 3)])
def test_violations_take_the_worse_clock_in_either_order(tmp_path, at_550, at_600):
    edit_550 = replace("report_1818.log", "slew_violations 0", f"slew_violations {at_550}")
    edit_600 = replace("report_1667.log", "slew_violations 0", f"slew_violations {at_600}")
    result = flow.figures(work(tmp_path, lambda logs: (edit_550(logs), edit_600(logs))))
    assert result["slew_violations"] == (3, None)
    assert result["capacitance_violations"] == (0, None)


@pytest.mark.parametrize("slow, fast, corner", [(-5.0, 7.0, "slow"), (7.0, -5.0, "fast")])
def test_worst_in_both_orders(slow, fast, corner):
    figures = {("hold_slack_ps", "slow"): slow, ("hold_slack_ps", "fast"): fast}
    assert flow.worst(figures, "hold_slack_ps") == (-5.0, corner)


def test_last_router_count_counts(tmp_path):
    path = tmp_path / "route.log"
    path.write_text("[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 12.\n")
    assert flow.route_violations(path) == 12


def replace(name, old, new):
    def edit(logs):
        path = logs / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return edit


@pytest.mark.parametrize("edit, message", [
    (lambda logs: (logs / "report_1667.log").unlink(), "missing"),
    (lambda logs: (logs / "5_2_route.log").unlink(), "missing"),
    (replace("5_2_route.log", "Number of violations", "violations"), "no count"),
    (replace("report_1818.log", "vibra hold_slack_ps fast 18.60\n", ""), "lacks hold_slack_ps fast"),
    (replace("report_1818.log", "fast 18.60", "fast 18.6 ps"), "unparsed"),
    (replace("report_1818.log", "fast 18.60", "fast nan"), "finite"),
    (replace("report_1818.log", "fast 18.60", "fast -"), "not a number"),
    (replace("report_1818.log", "vibra cells 1014\n", "vibra cells 1014\nvibra cells 1015\n"), "twice"),
    (replace("report_1667.log", "1667.000000", "1818.000000"), "timed a clock"),
    (replace("report_1818.log", "fast 18.60", "fast 1000000000000000019884624838656.00"), "nothing was timed"),
    (replace("report_1667.log", "slow -12.50", "slow -1700.00"), "nothing was timed"),
    (replace("report_1818.log", "vibra slew_violations 0\n", ""), "lacks slew_violations"),
    (replace("report_1818.log", "capacitance_violations 0", "capacitance_violations 1.5"), "not a count"),
])
def test_bad_input_fails(tmp_path, edit, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.figures(work(tmp_path, edit))


@pytest.mark.parametrize("body", ["exit 3", "true"])
def test_failed_or_empty_flow_fails(tmp_path, monkeypatch, capsys, body):
    script = tmp_path / "run.sh"
    script.write_text(body + "\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main([]) == 1
    assert "slack" not in capsys.readouterr().out


def test_datasheet_table(tmp_path):
    text = flow.datasheet(work(tmp_path), "a run")
    assert "a run, layout" in text
    assert re.search(r"setup slack, slow corner \(ps\) +41\.[23] +-12\.5", text)
    assert re.search(r"hold slack, fast corner \(ps\) +18\.6 +18\.1", text)
    assert re.search(r"route violations +3\b", text) and re.search(r"cells\D+1014", text)
