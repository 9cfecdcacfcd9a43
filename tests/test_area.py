import subprocess
import sys
from pathlib import Path

import pytest

from vibra import area, spice

CASES = Path(__file__).parent / "cases"
TOP = CASES / "area_top.sp"
LEAF_UM2 = 10 * 0.027 * (0.054 + 0.092) * 2 + 20 / 2


def figures(capsys, path):
    area.main(path)
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            found[name] = float(number)
    return found


def variant(tmp_path, old, new, name="area_top.sp"):
    text = TOP.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def test_known_answer(capsys):
    found = figures(capsys, TOP)
    assert found["transistors"] == 4
    assert found["fins"] == 20
    assert found["capacitance_pf"] == pytest.approx(1.04, rel=1e-6)
    assert found["resistors"] == 2
    assert found["resistance_kohm"] == pytest.approx(5.0, rel=1e-6)
    assert found["transistor_area_um2"] == pytest.approx(20 * 0.007884, rel=1e-4)
    assert found["capacitor_area_um2"] == pytest.approx(520.0, rel=1e-6)
    assert found["area_um2"] == pytest.approx(500.0 + 2 * LEAF_UM2, rel=1e-6)


def test_blocks_and_instances():
    blocks = {block.name: block for block in area.estimate(TOP)}
    assert blocks["area_top"].instances == 1
    assert blocks["area_leaf"].instances == 2
    assert blocks["area_leaf"].area() == pytest.approx(LEAF_UM2, rel=1e-6)
    assert blocks["area_top"].area() == pytest.approx(500.0, rel=1e-6)


def test_instances_multiply_through_levels(capsys):
    blocks = {block.name: block for block in area.estimate(CASES / "area_nested.sp")}
    assert [blocks[name].instances for name in ("area_nested", "area_pair", "area_unit")] == [1, 2, 6]
    found = figures(capsys, CASES / "area_nested.sp")
    assert found["transistors"] == 14
    assert found["fins"] == 64


def test_project_divider_holds_nine_flops():
    blocks = {block.name: block for block in area.estimate("circuits/dll.sp")}
    assert blocks["retime_flop"].instances == 9
    assert blocks["retime_flop"].transistors == 11
    assert blocks["divider"].transistors + 9 * blocks["retime_flop"].transistors == 125


def test_wire_load_left_out_by_name(tmp_path, capsys):
    path = variant(tmp_path, "Cw_a a vss {wire*cscale}", "Cw_a a vss {5p*cscale}")
    found = figures(capsys, path)
    assert found["capacitance_pf"] == pytest.approx(1.04, rel=1e-6)
    assert found["wire_capacitors_left_out"] == 3

    path = variant(tmp_path, "Cw_a a vss {wire*cscale}", "Ca a vss {5p*cscale}")
    assert figures(capsys, path)["capacitance_pf"] == pytest.approx(6.04, rel=1e-6)


def test_leaf_read_from_its_own_file(tmp_path, capsys):
    top, leaf = TOP.read_text().split(".ends area_top\n")
    (tmp_path / "area_top.sp").write_text(top + ".ends area_top\n")
    (tmp_path / "area_leaf.sp").write_text(leaf)
    assert figures(capsys, tmp_path / "area_top.sp")["fins"] == 20


@pytest.mark.parametrize("old, new, complaint", [
    ("x2 a out vdd vss area_leaf", "x2 a out vdd vss area_leaf m=2", "m="),
    ("nfin=6 delvtrand", "nfin=6 m=2 delvtrand", "m="),
    ("x2 a out vdd vss area_leaf", "x2 a out vdd vss area_nothing", "area_nothing is not defined"),
    ("Rk out vss {2.5k*rscale}", "Eamp out vss in vss 10", "not a transistor"),
    ("Cu out vss {20f*cscale}", "Cu out vss {c_unit*cscale}", "cannot read"),
    ("nfin=4 delvtrand", "delvtrand", "unreadable transistor"),
    (".ends area_leaf", "", "no .ends"),
])
def test_broken_netlist_fails(tmp_path, old, new, complaint):
    with pytest.raises(area.AreaError, match=complaint):
        area.main(variant(tmp_path, old, new))


def test_missing_file_fails(tmp_path):
    with pytest.raises(area.AreaError, match="missing"):
        area.estimate(tmp_path / "nothing.sp")
    result = subprocess.run([sys.executable, "-m", "vibra.area", str(tmp_path / "nothing.sp")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "area_um2" not in result.stdout


def test_project_count_matches_the_bench_count(tmp_path):
    ports = Path("circuits/dll.sp").read_text().split("\n")[0].split()[2:]
    lines = [f".include {path.resolve()}" for path in sorted(Path("circuits").glob("*.sp"))]
    (tmp_path / "deck.sp").write_text("* count\n" + "\n".join(lines) + f"\nxdll {' '.join(ports)} dll\n.end\n")
    blocks = area.estimate("circuits/dll.sp")
    assert sum(block.transistors * block.instances for block in blocks) == spice.device_count(tmp_path / "deck.sp")
