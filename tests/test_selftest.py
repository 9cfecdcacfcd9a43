import re
from pathlib import Path

import numpy as np
import pytest

from vibra import measure, selftest

VDD = 0.7
PERIOD = 500e-12
CELL = PERIOD / 8
LAG = 70e-12
CASES = Path(__file__).parent / "cases"
CIRCUITS = Path(__file__).parent.parent / "circuits"


def wave(t, rises, falls, ramp=10e-12):
    """Logic wave with linear edges centred on the given times, high before a first falling edge."""
    edges = sorted([(r, 1) for r in rises] + [(f, -1) for f in falls])
    level = np.full_like(t, 1.0 if edges and edges[0][1] < 0 else 0.0)
    for moment, sign in edges:
        step = np.clip((t - moment) / ramp + 0.5, 0, 1)
        level = level + sign * step
    return VDD * np.clip(level, 0, 1)


def line_table(duties, offset, order=None, late=0.0):
    """Taps, sampling clock and words of a line in lock, every cell CELL long; late delays ck360 only."""
    rising = selftest.LEAD + PERIOD * np.arange(len(duties))
    t = np.arange(0, rising[-1] + 2 * PERIOD, 0.5e-12)
    falling = rising + np.array(duties) * PERIOD
    table = {"time": t}
    taps = []
    for k in range(9):
        shift = LAG + k * CELL + (late if k == 8 else 0)
        rises = np.concatenate(([rising[0] - PERIOD + shift] if k else [], rising + shift))
        falls = np.concatenate(([falling[0] - PERIOD + shift] if k else [], falling + shift))
        rises, falls = rises[rises > 0], falls[falls > 0]
        taps.append((rises, falls))
    names = selftest.COLUMNS[:-1]
    if order:
        names = [names[index] for index in order]
    for name, (rises, falls) in zip(names, taps):
        table[name] = wave(t, rises, falls)
    samples = rising + LAG + CELL / 2 + offset
    table["v(sclk)"] = wave(t, samples, samples + PERIOD / 2)
    words = [[], [], [], [], [], [], [], []]
    for sample in samples:
        for bit, (rises, falls) in enumerate(taps[1:]):
            last_rise = rises[rises < sample].max(initial=-1)
            last_fall = falls[falls < sample].max(initial=-1)
            words[bit].append(last_rise > last_fall)
    for bit in range(8):
        ups = [s + 20e-12 for s, high in zip(samples, words[bit]) if high]
        downs = [s + 20e-12 for s, high in zip(samples, words[bit]) if not high]
        levels = wave(t, ups, [d for d in downs if d > (ups[0] if ups else 0)])
        table[f"v(w{bit + 1})"] = levels
    return table, rising


ZERO = {"rise": 0.0, "fall": 0.0}


def run_case(duties, offset, apertures=ZERO, **options):
    table, rising = line_table(duties, offset, **options)
    return selftest.case(table["time"], table, rising, duties, PERIOD, apertures, VDD)


def test_margin_known_answer_at_47_and_53_percent():
    rows = run_case([0.47] * 4, 2e-12)
    assert all(row[1] == measure.LOCK_WORD for row in rows)
    assert min(row[3] for row in rows) == pytest.approx(16.25e-12 - 2e-12, abs=0.05e-12)
    assert {row[4] for row in rows} == {"ck225"}
    rows = run_case([0.53] * 4, 2e-12)
    assert min(row[3] for row in rows) == pytest.approx(16.25e-12 + 2e-12, abs=0.05e-12)
    assert {row[4] for row in rows} == {"ck180"}


def test_apertures_shift_falling_and_rising_edges_apart():
    rows = run_case([0.47] * 4, 2e-12, {"rise": 1e-12, "fall": -3e-12})
    assert min(row[3] for row in rows) == pytest.approx(17.25e-12, abs=0.05e-12)
    assert np.mean([row[5] for row in rows]) == pytest.approx(1e-12, abs=0.05e-12)


def test_word_code_and_offset_of_a_clean_lock():
    rows = run_case([0.47, 0.47, 0.53, 0.53], -1.5e-12)
    result = selftest.summary(rows)
    assert result["word_errors"] == 0
    assert int(rows[-1][1], 2) == 15
    assert result["offset"] == pytest.approx(-1.5e-12, abs=0.05e-12)


def test_wrong_words_are_counted():
    rows = run_case([0.47] * 4, 0.0)
    rows = [row[:1] + ("00001110",) + row[2:] for row in rows[:1]] + rows[1:]
    assert selftest.summary(rows)["word_errors"] == 1
    rows = [row[:1] + ("00110011",) + row[2:] for row in rows]
    assert selftest.summary(rows)["word_errors"] == len(rows)


def test_a_line_out_of_lock_gives_no_sample():
    with pytest.raises(measure.MeasureError, match="no sample in lock"):
        run_case([0.47] * 4, 0.0, late=40e-12)


def test_a_line_out_of_lock_reports_its_error_with_its_sign():
    for late in (40e-12, -25e-12):
        with pytest.raises(selftest.OutOfLock) as miss:
            run_case([0.47] * 4, 0.0, late=late)
        assert miss.value.error == pytest.approx(late, rel=0.05)


def test_swapped_tap_order_is_caught():
    order = [0, 1, 3, 2, 4, 5, 6, 7, 8]
    with pytest.raises(measure.MeasureError, match="does not follow"):
        run_case([0.47] * 4, 0.0, order=order)


def test_worst_margin_taken_in_either_order():
    low = (0.47, "00001111", "00001111", 9e-12, "ck225", 1e-12, 0.0)
    high = (0.53, "00001111", "00001111", 15e-12, "ck180", 2e-12, 0.0)
    assert selftest.summary([low, high])["margin"] == 9e-12
    assert selftest.summary([high, low])["margin"] == 9e-12
    assert selftest.summary([high, low])["where"] == "ck225"


def test_margin_takes_the_nearer_of_rise_and_fall():
    edges = [(np.array([100e-12]), np.array([130e-12]))] + [(np.array([]), np.array([]))] * 7
    assert selftest.margin(110e-12, edges, ZERO) == (pytest.approx(10e-12), "ck045")
    edges = [(np.array([100e-12]), np.array([118e-12]))] + [(np.array([]), np.array([]))] * 7
    assert selftest.margin(110e-12, edges, ZERO) == (pytest.approx(8e-12), "ck045")


def test_flip_known_answer_and_failures():
    deltas = np.array([-4, -2, 0, 2, 4]) * 1e-12
    assert selftest.flip(deltas, [True, True, False, False, False]) == pytest.approx(-1e-12)
    assert selftest.flip(deltas[::-1], [False, False, False, True, True]) == pytest.approx(-1e-12)
    with pytest.raises(measure.MeasureError, match="bracket"):
        selftest.flip(deltas, [True] * 5)
    with pytest.raises(measure.MeasureError, match="monotonic"):
        selftest.flip(deltas, [False, True, True, True, False])


def test_band_search_keeps_the_last_early_band():
    delays = 400e-12 * 1.1 ** np.arange(8)
    assert selftest.search_band(delays, 1 / 2.2e9) == 1
    assert selftest.search_band(delays, 1 / 1.8e9) == 3
    assert selftest.search_band(delays, 1 / 2.6e9) is None


def test_lock_vctrl_known_answer():
    vctrl = [0.50, 0.45, 0.40]
    current = np.array(vctrl) - 0.2
    delays = 150e-12 / current
    assert selftest.lock_vctrl(vctrl, delays, 600e-12) == pytest.approx((0.45, (600e-12 - 500e-12) / -0.05))
    assert selftest.lock_vctrl(vctrl, delays, 545.45e-12)[0] == pytest.approx(0.475, abs=1e-4)
    assert selftest.lock_vctrl(vctrl, delays, 900e-12) is None
    assert selftest.lock_vctrl(vctrl, [500e-12, np.inf, np.inf], 600e-12) is None


def test_cell_delays_take_the_edge_launched_in_each_cycle():
    launches = np.array([0, 400, 800]) * 1e-12
    starts = launches + 70e-12
    ends = np.array([130, 560]) * 1e-12
    delays = selftest.cell_delays(launches, starts, ends, 400e-12)
    assert delays[:2] == pytest.approx([60e-12, 90e-12])
    assert np.isnan(delays[2])


def test_missing_or_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "selftest_missing.txt", ["time"] + selftest.COLUMNS)
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "selftest_garbled.txt", ["time"] + selftest.COLUMNS)


def test_missing_sampling_edge_fails():
    table, rising = line_table([0.47] * 4, 0.0)
    table["v(sclk)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError, match="sampling edge"):
        selftest.case(table["time"], table, rising, [0.47] * 4, PERIOD, ZERO, VDD)


def stage(path, names):
    text = Path(path).read_text()
    found = {}
    for name in names:
        match = re.search(rf"^{name} .*$", text, re.M)
        found[name] = re.search(r"nfin=(\d+)|\{([\d.]+f)\*cscale\}", match.group(0)).group(0)
    return found


def capacitance(entry):
    return float(entry.split("{")[1].split("f*")[0])


def test_half_cell_copies_the_first_stage_of_a_delay_cell():
    cell = stage(CIRCUITS / "delay_cell.sp", ["Np_s1", "Np_w1", "Nn_w1", "Nn_s1", "Cf1", "Cu1a", "Nb1a", "Cu1b",
                                              "Nb1b", "Cu1c", "Nb1c", "Np_w2", "Nn_w2"])
    half = stage(CIRCUITS / "half_cell.sp", ["Np_s", "Np_w", "Nn_w", "Nn_s", "Cf", "Cua", "Nba", "Cub", "Nbb",
                                             "Cuc", "Nbc", "Np_l", "Nn_l", "Np_o", "Nn_o"])
    pairs = [("Np_s1", "Np_s"), ("Np_w1", "Np_w"), ("Nn_w1", "Nn_w"), ("Nn_s1", "Nn_s"),
             ("Cu1a", "Cua"), ("Nb1a", "Nba"), ("Cu1b", "Cub"), ("Nb1b", "Nbb"), ("Cu1c", "Cuc"), ("Nb1c", "Nbc")]
    assert [cell[a] for a, _ in pairs] == [half[b] for _, b in pairs]
    # the fixed capacitor alone is smaller, so sampling lands at half a cell after the driver and sampler delay
    assert 0.7 < capacitance(half["Cf"]) / capacitance(cell["Cf1"]) < 1

    def fins(entry):
        return int(entry.split("=")[1])
    assert fins(half["Np_l"]) + fins(half["Np_o"]) == fins(cell["Np_w2"])
    assert fins(half["Nn_l"]) + fins(half["Nn_o"]) == fins(cell["Nn_w2"])


def test_duties_read_low_then_high():
    assert selftest.parse_duties("0.45,0.55") == (0.45, 0.55)
    for text in ("0.55,0.45", "0.45", "45,55", "0.45;0.55", ""):
        with pytest.raises(measure.MeasureError):
            selftest.parse_duties(text)
