from pathlib import Path

import pytest

from vibra import diffusion

CASES = Path(__file__).parent / "cases"
CELL = CASES / "diffusion_cell.sp"
NAME = "INVx1_case"


def parse(text=None):
    return diffusion.Cell(NAME, diffusion.subcircuits(text or CELL.read_text()))


def variant(old, new):
    text = CELL.read_text()
    assert old in text
    return text.replace(old, new, 1)


def test_known_cell():
    cell = parse()
    assert cell.fins() == 5
    ground, coupling = cell.output_load()
    assert ground == pytest.approx(0.0255e-15, rel=1e-9)
    assert coupling == pytest.approx(0.042e-15, rel=1e-9)


def test_extracted_copy_is_named_for_osdi():
    text = parse().extracted()
    lines = text.splitlines()
    assert "NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3" in lines
    assert "NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2" in lines
    assert "r1 1 3 10.0" in lines
    assert "x_PM_INVx1_case%Y vss Y N_M0_d N_M1_d N_Y_2 PM_INVx1_case%Y" in lines
    assert "cc_4 N_Y_2 N_M1_d 0.3f" in lines
    assert "W=" not in text and "$" not in text
    assert [line.split()[1] for line in lines if line.startswith(".subckt")] == [
        "PM_INVx1_case%A", "PM_INVx1_case%Y", NAME]


def test_schematic_copies():
    cell = parse()
    with_figure = cell.schematic().splitlines()
    assert with_figure[0] == ".subckt INVx1_case_schematic VSS VDD A Y"
    assert with_figure[1] == ("NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3 asej={3*fin_area} adej={3*fin_area} "
                              "psej={3*fin_perimeter} pdej={3*fin_perimeter}")
    assert with_figure[2].startswith("NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2 asej={2*fin_area}")
    bare = cell.schematic(diffusion=False).splitlines()
    assert bare[0] == ".subckt INVx1_case_bare VSS VDD A Y"
    assert bare[1:3] == ["NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3", "NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2"]


def test_garbled_netlist_fails():
    with pytest.raises(diffusion.DiffusionError, match="no .ends"):
        parse((CASES / "diffusion_garbled.sp").read_text())


@pytest.mark.parametrize("old, new, complaint", [
    ("nfin=2 $X", "nfin=2 AD=1e-15 $X", "cannot read the device"),
    ("nfin=2 $X", "nf $X", "cannot read the device"),
    ("M1 N_M1_d N_M1_g VDD VDD", "M1 N_M1_d N_M1_g VSS VDD", "not tied to VDD"),
    ("M0 N_M0_d N_M0_g", "M0 N_M0_g N_M0_d", "not driven from A onto Y"),
    ("c3 6 vss 500a", "c3 6 vss 500z", "cannot read the value"),
    ("r3 2 6 0.2", "l3 2 6 1n", "cannot read l3"),
    ("+ PM_INVx1_case%Y\n", "+ PM_INVx1_case%Z\n", "unexpected instance"),
    (".subckt INVx1_case VSS VDD A Y", ".subckt INVx1_case VDD VSS A Y", "are not VSS VDD A Y"),
    ("r3 2 6 0.2 $layer=N_src_drn\n.ends", "r3 2 6 0.2 $layer=N_src_drn", "opens inside"),
])
def test_broken_cell_fails(old, new, complaint):
    with pytest.raises(diffusion.DiffusionError, match=complaint):
        parse(variant(old, new))


def test_missing_cell_fails():
    with pytest.raises(diffusion.DiffusionError, match="not in the library"):
        diffusion.Cell("INVx2_nokit", diffusion.subcircuits(CELL.read_text()))


def test_kit_inverter_load():
    cell = diffusion.Cell("INVx2_ASAP7_75t_R", diffusion.subcircuits(diffusion.LIBRARY.read_text()))
    ground, coupling = cell.output_load()
    assert cell.fins() == 12
    assert ground == pytest.approx(0.0460e-15, abs=0.0005e-15)
    assert coupling == pytest.approx(0.1462e-15, abs=0.0005e-15)


def measured(text=None):
    log = text or (CASES / "diffusion_measure.log").read_text()
    return diffusion.delays(log, cells=("INVx1_case",), loads=(1e-15,))


def test_known_delays():
    found = measured()
    assert found["INVx1_case", 1e-15, "extracted"] == pytest.approx(7e-12, rel=1e-9)
    assert found["INVx1_case", 1e-15, "schematic"] == pytest.approx(7.5e-12, rel=1e-9)
    assert found["INVx1_case", 1e-15, "bare"] == pytest.approx(5.5e-12, rel=1e-9)
    [row] = diffusion.table(found, cells=("INVx1_case",), loads=(1e-15,))
    assert row[5] == pytest.approx(100 * 0.5 / 7, rel=1e-9)


@pytest.mark.parametrize("old, new, complaint", [
    ("rise_x1_bare_1      =  6.000000e-12", "", "no fall and rise delay for x1_bare_1"),
    ("6.500000e-12", "6.5000O0e-12", "not a number"),
    ("=  6.000000e-12", "=  failed", "not a number"),
    ("5.000000e-12", "-5.000000e-12", "out of range"),
])
def test_broken_log_fails(old, new, complaint):
    text = (CASES / "diffusion_measure.log").read_text()
    assert old in text
    with pytest.raises(diffusion.DiffusionError, match=complaint):
        measured(text.replace(old, new, 1))


def test_bench_files(tmp_path):
    diffusion.write(tmp_path, CELL, cells=(NAME,))
    include = (tmp_path / "include.sp").read_text().splitlines()
    assert f".include {diffusion.spice.ROOT / 'circuits' / 'diffusion.inc'}" in include
    assert ".param load1=1.44e-15" in include and ".param load2=5.76e-15" in include
    names = [line.split()[1] for line in (tmp_path / "cells.sp").read_text().splitlines()
             if line.startswith(".subckt")]
    assert names[-3:] == [NAME, NAME + "_schematic", NAME + "_bare"]
    with pytest.raises(diffusion.DiffusionError, match="missing"):
        diffusion.write(tmp_path, CASES / "diffusion_nokit.sp", cells=(NAME,))
