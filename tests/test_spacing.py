import numpy as np
import pytest

from vibra import measure, spacing

CELLS = np.array([62.5, 62.5, 65.5, 62.5, 59.5, 62.5, 62.5, 62.5]) * 1e-12
BUFFERS = np.array([10, 10, 10, 11, 10, 10, 10, 10]) * 1e-12
EXPECTED = np.array([0, 0, 3, 1, -4, 0, 0, 0]) * 1e-12


def one_pass(start=0.0):
    taps = start + np.concatenate(([0.0], np.cumsum(CELLS)))
    return taps, taps[1:] + BUFFERS


def test_spacing_errors_known_pattern():
    taps, phases = one_pass(1e-9)
    assert np.allclose(spacing.spacing_errors(taps, phases), EXPECTED, atol=1e-16)


def test_spacing_errors_remove_common_scaling():
    stretched = np.concatenate(([0.0], np.cumsum(CELLS * 1.04)))
    wide = spacing.spacing_errors(stretched, stretched[1:] + BUFFERS)
    assert np.allclose(wide, np.array([0, 0, 3.12, 1, -4.12, 0, 0, 0]) * 1e-12, atol=1e-16)


def test_swapped_phases_are_caught():
    taps, phases = one_pass()
    swapped = phases.copy()
    swapped[[1, 2]] = swapped[[2, 1]]
    with pytest.raises(measure.MeasureError):
        spacing.spacing_errors(taps, swapped)
    edges = [np.array([t, t + 500e-12]) for t in taps]
    outputs = [np.array([t, t + 500e-12]) for t in swapped]
    outputs[1], outputs[2] = outputs[2], outputs[1]
    with pytest.raises(measure.MeasureError):
        spacing.cycle(edges, outputs[::-1], 500e-12)


def test_worst_in_either_order():
    small = EXPECTED.copy()
    large = EXPECTED.copy()
    large[6] = -4.5e-12
    small[4] = -4.4e-12
    for errors, seed in (([small, large], 1), ([large, small], 0)):
        value, found_seed, found_spacing = spacing.worst(errors)
        assert value == pytest.approx(4.5e-12, rel=1e-6, abs=1e-18)
        assert (found_seed, found_spacing) == (seed, 6)


def test_worst_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        spacing.worst([EXPECTED[:7]])
    with pytest.raises(measure.MeasureError):
        spacing.worst([np.full(8, np.nan)])


def test_cycle_takes_the_last_complete_pass():
    period = 500e-12
    taps = [np.array([0, period, 2 * period]) + t for t in one_pass()[0]]
    phases = [np.array([0, period]) + p for p in one_pass()[1]]
    found_taps, found_phases = spacing.cycle(taps, phases, period)
    assert found_taps[0] == pytest.approx(period, rel=1e-6, abs=1e-18)
    assert np.allclose(found_phases, one_pass(period)[1])


def test_cycle_fails_on_a_lost_edge():
    period = 500e-12
    taps = [np.array([0.0, period]) + t for t in one_pass()[0]]
    phases = [np.array([0.0, period]) + p for p in one_pass()[1]]
    taps[4] = taps[4][:0]
    with pytest.raises(measure.MeasureError):
        spacing.cycle(taps, phases, period)


def test_spread_known_sigma_without_the_repeated_pattern():
    random = np.array([1.0, -1.0, 1.0, -1.0, 1.0, -1.0, 1.0, -1.0]) * 1e-12
    repeated = np.array([0.5, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.5]) * 1e-12
    values = np.array([62.5e-12 + repeated + random, 70e-12 + repeated - random])
    assert spacing.spread(values) == pytest.approx(4e-12 / np.sqrt(7), rel=1e-6, abs=1e-18)
    assert spacing.spread(values[:, ::-1]) == pytest.approx(4e-12 / np.sqrt(7), rel=1e-6, abs=1e-18)


def test_pattern_takes_the_largest_mean_in_either_sign():
    errors = np.array([EXPECTED, EXPECTED * 0.5])
    assert spacing.pattern(errors) == pytest.approx(3e-12, rel=1e-6, abs=1e-18)
    assert spacing.pattern(-errors) == pytest.approx(3e-12, rel=1e-6, abs=1e-18)
    with pytest.raises(measure.MeasureError):
        spacing.pattern(errors[:, :7])


def test_read_edges_fails_on_a_garbled_table(tmp_path):
    names = ["time"] + [f"v({name})" for name in spacing.TAPS + spacing.PHASES] + ["i(vup)", "i(vdown)"]
    rows = [" ".join(names), " ".join(["0"] * len(names)), " ".join(["1e-12"] + ["0.7"] * (len(names) - 2)) + " x"]
    path = tmp_path / "spacing.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasureError):
        spacing.read_edges(path, 0.7)
    with pytest.raises(measure.MeasureError):
        spacing.read_edges(tmp_path / "missing.txt", 0.7)
