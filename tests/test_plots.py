from pathlib import Path

import pytest

from vibra import plots

CASES = Path(__file__).parent / "cases"
TUNING = CASES / "plots_tuning.csv"
SPECTRA = CASES / "plots_spectra.csv"
LOCK = CASES / "plots_lock.txt"
PNG = b"\x89PNG\r\n\x1a\n"


def written(path):
    data = Path(path).read_bytes()
    assert data.startswith(PNG)
    assert 1000 < len(data) < 80_000


def variant(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def test_tuning_curves_known_answer():
    curves = plots.tuning_curves(TUNING)
    assert list(curves) == ["band0", "band1"]
    assert curves["band0"][0] == [0.25, 0.3]
    assert curves["band0"][1] == pytest.approx([2.0, 2.5], rel=1e-9)
    assert curves["band1"][0] == [0.2, 0.25, 0.3]
    assert curves["band1"][1] == pytest.approx([0.5, 1.25, 1.6], rel=1e-9)


def test_tuning_three_corners_and_one(tmp_path):
    sources = {corner: TUNING for corner in plots.CORNERS}
    plots.tuning(tmp_path / "three.png", "tuning, test run, schematic", sources)
    written(tmp_path / "three.png")
    plots.main(["tuning", str(tmp_path / "one.png"), "tuning, test run, schematic", f"tt={TUNING}"])
    written(tmp_path / "one.png")


@pytest.mark.parametrize("old, new, complaint", [
    ("0.250,500.00", "0.250,5OO.00", "not a number"),
    ("0.250,500.00,800.00", "0.250,500.00", "cells under"),
    ("vctrl_v,", "vdd_v,", "header"),
    ("0.250,500.00", "0.250,-500.00", "not positive"),
    ("0.200,,2000.00", "0.200,,nan", "finite"),
])
def test_tuning_garbled_fails(tmp_path, old, new, complaint):
    with pytest.raises(plots.PlotError, match=complaint):
        plots.tuning(tmp_path / "out.png", "tuning, test run, schematic", {"tt": variant(tmp_path, TUNING, old, new)})
    assert not (tmp_path / "out.png").exists()


def test_tuning_refusals(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.tuning(tmp_path / "out.png", "schematic", {"tt": tmp_path / "none.csv"})
    with pytest.raises(plots.PlotError, match="schematic"):
        plots.tuning(tmp_path / "out.png", "tuning, test run", {"tt": TUNING})
    for words in (["typ=" + str(TUNING)], [str(TUNING)], [f"tt={TUNING}", f"tt={TUNING}"]):
        with pytest.raises(SystemExit) as stop:
            plots.main(["tuning", str(tmp_path / "out.png"), "schematic", *words])
        assert stop.value.code
    assert not (tmp_path / "out.png").exists()


def test_oversized_plot_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "LARGEST_BYTES", 2000)
    with pytest.raises(plots.PlotError, match="over 2000"):
        plots.tuning(tmp_path / "big.png", "tuning, test run, schematic", {"tt": TUNING})
    assert not (tmp_path / "big.png").exists()


def test_phase_spectra_known_answer():
    frequency, spectra = plots.phase_spectra(SPECTRA)
    assert list(frequency) == [1e4, 1e5, 1e6, 1e7]
    assert spectra["cells"][0] == -140.0
    assert spectra["bias"][1] == -135.0
    assert spectra["pump"][2] == -138.0
    assert spectra["sum"][3] == pytest.approx(-150 + 4.7712, abs=1e-3)
    assert spectra["sum"][0] == pytest.approx(-126.778, abs=1e-3)


def test_phase_sum_without_total_column(tmp_path):
    rows = [line.rsplit(",", 1)[0] for line in SPECTRA.read_text().splitlines()]
    path = tmp_path / "spectra.csv"
    path.write_text("\n".join(rows) + "\n")
    _, spectra = plots.phase_spectra(path)
    assert spectra["sum"][1] == pytest.approx(-130.09, abs=0.01)


def test_phase_plot(tmp_path):
    plots.main(["phase", str(tmp_path / "phase.png"), "phase noise, test run, estimate", str(SPECTRA)])
    written(tmp_path / "phase.png")
    with pytest.raises(plots.PlotError, match="estimate"):
        plots.phase(tmp_path / "bare.png", "phase noise, test run, model", SPECTRA)


@pytest.mark.parametrize("old, new, complaint", [
    ("pump_dbc_hz", "pmp_dbc_hz", "no column pump_dbc_hz"),
    ("-135.00,-132.00", "-135.00,", "empty cell"),
    ("1e+06,", "1e+04,", "rising"),
    ("-126.78", "-125.78", "off the sum"),
    ("-150.00,-150.00,-150.00", "-150.00,-150.00 -150.00", "cells under"),
])
def test_phase_garbled_fails(tmp_path, old, new, complaint):
    with pytest.raises(plots.PlotError, match=complaint):
        plots.phase(tmp_path / "out.png", "estimate", variant(tmp_path, SPECTRA, old, new))
    with pytest.raises(SystemExit) as stop:
        plots.main(["phase", str(tmp_path / "out.png"), "estimate", str(tmp_path / "none.csv")])
    assert stop.value.code
    assert not (tmp_path / "out.png").exists()


def test_lock_plot(tmp_path):
    plots.main(["lock", str(LOCK), str(tmp_path / "lock.png")])
    written(tmp_path / "lock.png")
    with pytest.raises(plots.PlotError):
        plots.lock(variant(tmp_path, LOCK, "-8.0e-12", "-8.0e-1x"), tmp_path / "bad.png")
    with pytest.raises(plots.PlotError):
        plots.lock(tmp_path / "none.txt", tmp_path / "bad.png")
    assert not (tmp_path / "bad.png").exists()


def small_gds(path, layers):
    import klayout.db as db

    chip = db.Layout()
    chip.dbu = 0.001
    top = chip.create_cell("controller")
    for number in layers:
        index = chip.layer(number, 0)
        top.shapes(index).insert(db.Box(0, number * 10, 5000, number * 10 + 100))
    chip.write(str(path))
    return path


def test_layout_plot(tmp_path):
    gds = small_gds(tmp_path / "block.gds", (20, 30))
    target = tmp_path / "block.png"
    plots.layout(gds, target, "routed block, a run, layout")
    written(target)


@pytest.mark.parametrize("layers, title, message", [
    ((20,), "routed block, a run", "must say layout"),
    ((19, 1), "routed block, a run, layout", "no routing shapes"),
])
def test_layout_plot_refuses(tmp_path, layers, title, message):
    gds = small_gds(tmp_path / "block.gds", layers)
    with pytest.raises(plots.PlotError, match=message):
        plots.layout(gds, tmp_path / "block.png", title)


def test_layout_plot_missing_gds(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.layout(tmp_path / "none.gds", tmp_path / "block.png", "routed block, a run, layout")
