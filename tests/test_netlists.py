import shutil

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
