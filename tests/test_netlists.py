import shutil
from pathlib import Path

import pytest

from vibra import netlists

GOOD = "tests/cases/netlist_good.sp"


def variant(tmp_path, old, new):
    text = open(GOOD).read()
    assert old in text
    path = tmp_path / "netlist_good.sp"
    path.write_text(text.replace(old, new, 1))
    return path


def test_good_netlist_passes(tmp_path):
    path = tmp_path / "netlist_good.sp"
    shutil.copy(GOOD, path)
    netlists.check(path)


@pytest.mark.parametrize("old, new, complaint", [
    ("sqrt(4), 1)} $ drives", "sqrt(2), 1)} $ drives", "mismatch must follow"),
    (" $ light load\nNp1", "\nNp1", "no reason"),
    ("pdej={4*fin_perimeter}", "pdej={2*fin_perimeter}", "diffusion must follow"),
    (" asej={2*fin_area}", "", "diffusion must follow"),
    ("adej={4*fin_area}", "adej={4*fin_perimeter}", "diffusion must follow"),
    ("Cw_mid mid vss {wire*cscale}\n", "", "mid has no wire load"),
    ("Cw_mid mid vss {wire*cscale}\n", "Cw_mid mid vss {wire*cscale}\nCbig mid vss 10f\n", "not scaled"),
    (".subckt netlist_good", ".subckt other", "first subcircuit"),
])
def test_broken_netlist_fails(tmp_path, old, new, complaint):
    with pytest.raises(netlists.NetlistError, match=complaint):
        netlists.check(variant(tmp_path, old, new))


def test_every_leaf_follows_the_rules():
    netlists.main("circuits")


COUNT = "tests/cases/count"


def copy_count(tmp_path):
    folder = tmp_path / "count"
    shutil.copytree(COUNT, folder)
    return folder


def test_device_count_known_answer():
    counts = netlists.device_counts(COUNT)
    assert counts == {"count_pair": 5, "count_unit": 2, "dll": 13}
    assert list(counts)[-1] == "dll"


def test_device_count_fails_without_the_top_level(tmp_path):
    folder = copy_count(tmp_path)
    (folder / "dll.sp").unlink()
    with pytest.raises(netlists.NetlistError, match="no top level"):
        netlists.device_counts(folder)


def test_device_count_fails_on_an_undefined_subcircuit(tmp_path):
    folder = copy_count(tmp_path)
    (folder / "count_unit.sp").unlink()
    with pytest.raises(netlists.NetlistError, match="count_unit is not defined"):
        netlists.device_counts(folder)


def test_device_count_fails_on_a_behavioural_element(tmp_path):
    folder = copy_count(tmp_path)
    path = folder / "count_pair.sp"
    path.write_text(path.read_text().replace("Rdrop mid out", "Bdrop mid out v=0\n* Rdrop mid out"))
    with pytest.raises(netlists.NetlistError, match="not a transistor-level element"):
        netlists.device_counts(folder)


def test_device_count_fails_on_a_misnamed_netlist(tmp_path):
    folder = copy_count(tmp_path)
    path = folder / "count_unit.sp"
    path.write_text(path.read_text().replace(".subckt count_unit", ".subckt other_unit"))
    with pytest.raises(netlists.NetlistError, match="first subcircuit"):
        netlists.device_counts(folder)


def test_top_level_leaves_room_for_ten_interpolators():
    counts = netlists.device_counts("circuits")
    assert counts["dll"] + 10 * 60 < 2000


def test_main_prints_every_count(capsys):
    netlists.main("circuits")
    rows = dict(line.split() for line in capsys.readouterr().out.splitlines()[2:])
    assert set(rows) == {path.stem for path in Path("circuits").glob("*.sp")}
    assert int(rows["dll"]) == netlists.device_counts("circuits")["dll"]
