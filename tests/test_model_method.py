from pathlib import Path

import numpy as np
import pytest

from vibra import model, model_method

HEADER = (Path(__file__).parent / "cases" / "header_ss_hot.spice").read_text()


def run_folder(tmp_path, header=HEADER):
    folder = tmp_path / "ss_hot"
    folder.mkdir()
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text("* cells\n")
    return folder


def test_corner_env_from_the_run_folder(tmp_path):
    env = model_method.corner_env(run_folder(tmp_path))
    assert env["corner"] == "ss_hot" and env["vdd"] == 0.665 and env["temp"] == 125.0
    assert env["cscale"] == 1.2 and env["wire"] == 1.5e-16
    assert env["header"].endswith("ss_hot/header.spice") and env["netlist"].endswith("ss_hot/cells.spice")


@pytest.mark.parametrize("header", [HEADER.replace(".temp 125\n", ""), HEADER.replace(".param vdd=0.665\n", ""),
                                    HEADER + ".param vdd=0.7\n"])
def test_corner_env_fails_on_a_garbled_header(tmp_path, header):
    with pytest.raises(model_method.MethodError):
        model_method.corner_env(run_folder(tmp_path, header))


def test_corner_env_fails_without_a_model_run(tmp_path):
    with pytest.raises(model_method.MethodError):
        model_method.corner_env(tmp_path)


def result(**changes):
    same = {"corner": "tt", "arbiter": ((0.25e-12, 4.75e-12, -5.25e-12), (0.25e-12, 4.75e-12, -5.25e-12)),
            "cell": (0.05, 40), "gain": (1.085, 1.0855), "offset": (1.08e-12, 1.09e-12),
            "overlap": (26.2e-12, 26.2e-12), "motion": (108.5e-15, 108.6e-15), "factors": 0.0005}
    return same | changes


def test_misses_pass_small_differences_and_catch_each_figure():
    assert model_method.misses(result()) == []
    one_point = ((0.25e-12, 4.75e-12, -5.25e-12), (0.25e-12, 5.25e-12, -5.25e-12))
    assert model_method.misses(result(arbiter=one_point)) == []
    two_points = ((0.25e-12, 4.75e-12, -5.25e-12), (0.25e-12, 4.75e-12, -4.25e-12))
    assert "arbiter threshold moves by 1.00 ps" in model_method.misses(result(arbiter=two_points))[0]
    for cell in (0.2, -0.2):
        assert "cell delay" in model_method.misses(result(cell=(cell, 40)))[0]
    for gain in ((1.085, 1.09), (1.09, 1.085)):
        assert "gain" in model_method.misses(result(gain=gain))[0]
    assert "offset" in model_method.misses(result(offset=(1.0e-12, 1.1e-12)))[0]
    assert "motion" in model_method.misses(result(motion=(108.5e-15, 2 * 108.5e-15)))[0]
    assert "factor" in model_method.misses(result(factors=0.01))[0]


def test_bench_delays_read_each_band_at_each_point(tmp_path):
    points = [0.3, 0.5]
    for index in range(2):
        edges, period, launch, stop = model.cell_timing(index)
        time = np.arange(0, stop, 1e-12)
        for band in range(model.BANDS):
            delay = (20 + 10 * band + 5 * index) * 1e-12

            def ramp(start):
                return np.clip((time - start) / 15e-12, 0, 1) * 0.7

            signal_in = 0.7 - ramp(edges[0]) + sum(ramp(edge + period / 2) - ramp(edge + period) for edge in edges)
            signal_out = 0.7 - ramp(edges[0] + delay) + sum(ramp(edge + period / 2 + delay)
                                                             - ramp(edge + period + delay) for edge in edges)
            folder = tmp_path / "cell" / f"point{index + 1}" / f"band{band}"
            folder.mkdir(parents=True)
            rows = ["time v(in) v(out)"]
            rows += [f"{t:.6e} {a:.6e} {b:.6e}" for t, a, b in zip(time, signal_in, signal_out)]
            (folder / "model_cell.txt").write_text("\n".join(rows) + "\n")
    delays = model_method.bench_delays(tmp_path, points)
    expected = np.array([[(20 + 10 * band + 5 * index) * 1e-12 for index in range(2)] for band in range(8)])
    assert delays == pytest.approx(expected, abs=0.05e-12)


def test_render_names_the_runs_and_what_lies_outside_its_tolerance():
    full = result(arbiter_cpu=(50.0, 100.0), cell_cpu=(80.0, 180.0), charge_cpu=(70.0, 120.0), run="build/x/tt")
    text = model_method.render([full], "build/x")
    assert "under build/x" in text and "build/x/tt" in text and "inside the tolerances" in text
    text = model_method.render([full | {"gain": (1.085, 1.095)}], "build/x")
    assert "Outside its tolerance: tt: the pump's gain moves by" in text
