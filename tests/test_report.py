import json
import os
import shutil
from pathlib import Path

import pytest

from vibra import report

CASE = Path(__file__).parent / "cases" / "cpu_run"
START = 1_700_000_000


@pytest.fixture
def run(tmp_path):
    """A copy of the made-up run, with the logic fault's files 95 s apart."""
    shutil.copytree(CASE, tmp_path / "case")
    folder = tmp_path / "case" / "run" / "faults" / "logic_fault"
    os.utime(folder / "patch.log.cmd", (START, START))
    os.utime(folder / "run.log", (START + 95, START + 95))
    return tmp_path / "case"


def tables(path):
    """Each simple table of an rst file as rows of cells, header first, cut at the columns of its rules."""
    found, lines = [], Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        rule = lines[index]
        if set(rule) != {"=", " "}:
            index += 1
            continue
        spans, start = [], 0
        for word in rule.split():
            start = rule.index(word, start)
            spans.append((start, start + len(word)))
            start += len(word)
        assert lines[index + 2] == rule
        body = [lines[index + 1]]
        index += 3
        while lines[index] != rule:
            body.append(lines[index])
            index += 1
        found.append([[row[begin:end if column < len(spans) - 1 else None].strip()
                       for column, (begin, end) in enumerate(spans)] for row in body])
        index += 1
    return found


def write(run):
    report.write(run / "run", run, "a made-up run", run / "vibra.toml")
    return tables(run / "cpu.rst")


def test_figures_are_read_and_other_lines_skipped(tmp_path):
    log = tmp_path / "spec" / "loop" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("locked = 1\nstatic_error_ps = 4.25\nloop: word 00001111\nloop_cpu_s = 1.2e3\n"
                   "window_ps = 5.5\nwindow_ps = 6.75\n")
    found = report.figures(tmp_path)
    assert found["loop", "tt"] == {"locked": [1.0], "static_error_ps": [4.25], "loop_cpu_s": [1200.0],
                                   "window_ps": [5.5, 6.75]}


def test_figures_fail_without_logs(tmp_path):
    with pytest.raises(SystemExit):
        report.figures(tmp_path)


def test_cpu_table_known_answer(run):
    totals, benches, faults = write(run)
    assert totals[1:] == [["spec part, CPU", "79.4 core-minutes", "200 core-minutes", "within"],
                          ["spec part, wall time", "23.1 minutes", "25 minutes", "within"],
                          ["faults, wall time", "7.7 minutes", "8 minutes", "within"],
                          ["faults, CPU", "9.1 core-minutes", "none", ""]]
    assert benches[1:] == [["loop", "tt", "25.0", "20", "over"], ["loop", "ss_hot", "19.0", "20", ""],
                           ["loop", "ff_cold", "20.0", "20", ""], ["pump", "tt", "5.0", "6", ""],
                           ["pump", "ss_hot", "6.2", "6", "over"], ["pump", "ff_cold", "4.0", "6", ""],
                           ["logic", "tt", "0.2", "6", ""]]
    assert faults[1:] == [["pump_fault", "pump", "2", "tt 3.0, ss_hot 2.5, ff_cold 3.5", "7.3", "", "caught"],
                          ["logic_fault", "logic", "2", "tt 0.1", "1.6 (file times)", "", "not caught (fail)"]]


def test_cpu_table_counts_cpu_s_alone(run):
    log = run / "run" / "spec" / "loop" / "tt" / "command.log"
    log.write_text(log.read_text().replace("loop_cpu_s = 900.0", "loop_cpu_s = 1900.0"))
    _, benches, _ = write(run)
    assert benches[1] == ["loop", "tt", "25.0", "20", "over"]


def test_spec_part_over_its_cpu_budget(run):
    log = run / "run" / "spec" / "loop" / "tt" / "command.log"
    log.write_text(log.read_text().replace("cpu_s = 1500.0", "cpu_s = 9000.0"))
    totals, _, _ = write(run)
    assert totals[1] == ["spec part, CPU", "204.4 core-minutes", "200 core-minutes", "over"]


def test_walls_over_their_limits(run):
    path = run / "run" / "report.json"
    data = json.loads(path.read_text())
    data["checks"]["spec"]["seconds"] = 1506.0
    data["checks"]["faults"]["seconds"] = 540.0
    path.write_text(json.dumps(data))
    inner = run / "run" / "faults" / "pump_fault" / "run" / "report.json"
    inner.write_text(inner.read_text().replace("441.0", "500.0"))
    totals, _, faults = write(run)
    assert totals[2] == ["spec part, wall time", "25.1 minutes", "25 minutes", "over"]
    assert totals[3] == ["faults, wall time", "9.0 minutes", "8 minutes", "over"]
    assert faults[1][4:6] == ["8.3", "over"]


def test_a_run_without_cpu_s_leaves_the_total_incomplete(run):
    log = run / "run" / "spec" / "pump" / "ff_cold" / "command.log"
    log.write_text("pump: the held run failed\n")
    totals, benches, _ = write(run)
    assert benches[6] == ["pump", "ff_cold", "printed no cpu_s", "6", "no figure"]
    assert totals[1] == ["spec part, CPU", "75.4 core-minutes or more", "200 core-minutes", "incomplete"]


def test_a_missing_run_leaves_the_total_incomplete(run):
    shutil.rmtree(run / "run" / "spec" / "pump" / "ss_hot")
    shutil.rmtree(run / "run" / "spec" / "logic")
    totals, benches, _ = write(run)
    assert benches[5] == ["pump", "ss_hot", "no run", "6", "no figure"]
    assert benches[7] == ["logic", "-", "no run", "6", "no figure"]
    assert totals[1][-1] == "incomplete"


def test_a_fault_without_a_run(run):
    config = run / "vibra.toml"
    config.write_text(config.read_text() + '\n[[fault]]\nname = "lost"\npatch = "x.patch"\nfails = "spec:row"\n')
    shutil.rmtree(run / "run" / "faults" / "pump_fault" / "run" / "spec" / "pump" / "tt")
    totals, _, faults = write(run)
    assert faults[1][3] == "ss_hot 2.5, ff_cold 3.5"
    assert faults[3] == ["lost", "-", "-", "no run", "no run", "", "not judged"]
    assert totals[4] == ["faults, CPU", "6.1 core-minutes or more", "none", ""]


def test_a_fault_with_neither_time_is_not_measured(run):
    (run / "run" / "faults" / "logic_fault" / "run.log").unlink()
    _, _, faults = write(run)
    assert faults[2][4:6] == ["not measured", ""]


@pytest.mark.parametrize("text", [None, "{", '{"checks": {"lock": {"seconds": 1}}}', '{"checks": {"spec": {}}}'])
def test_a_missing_or_garbled_report_fails(run, text):
    path = run / "run" / "report.json"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(SystemExit):
        write(run)


def test_a_bench_the_configuration_does_not_list_fails(run):
    shutil.copytree(run / "run" / "spec" / "pump", run / "run" / "spec" / "selftest")
    with pytest.raises(SystemExit, match="selftest"):
        write(run)


def test_a_bench_without_corners_held_at_two_fails(run):
    shutil.copytree(run / "run" / "spec" / "logic" / "tt", run / "run" / "spec" / "logic" / "ss_hot")
    with pytest.raises(SystemExit, match="logic"):
        write(run)


def test_the_project_configuration_is_read():
    corners, benches, faults = report.configuration(report.CONFIG)
    assert corners == ["tt", "ss_hot", "ff_cold"]
    assert benches["loop"] and not benches["logic"] and not benches["flow"]
    assert faults["pump_fixed_group_one_unit"] == ("spec", "bandwidth")


def test_a_garbled_configuration_fails(tmp_path):
    (tmp_path / "vibra.toml").write_text("[[bench]\n")
    with pytest.raises(SystemExit):
        report.configuration(tmp_path / "vibra.toml")
