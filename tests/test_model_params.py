import re
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest
from pytest import approx

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import model_params as mp  # noqa: E402
from deck import FRAME, UI  # noqa: E402
from patterns import CHECK_PATTERNS, PAIR, rotate  # noqa: E402
from measure import MeasureError  # noqa: E402
from model_params import SimulationError  # noqa: E402

PS = 1e-12
NS = 1e-9
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# CONTRACT

def contract_cells():
    """First cells of the parameter table in doc/training.rst, header left out."""
    text = (ROOT / "doc" / "training.rst").read_text()
    section = text[text.index("Parameter file\n"):]
    return re.findall(r"^   \* - (.+)\n     - ", section, flags=re.M)[1:]


def expand(cell):
    """Names of one table cell, with a numbered table's symbol replaced by each index of its range."""
    ranged = re.fullmatch(r"(.+?) \((\w+) = (\d+)\.\.(\d+)\)", cell)
    if not ranged:
        return cell.split(", ")
    names, symbol, first, last = ranged.group(1).split(", "), ranged.group(2), ranged.group(3), ranged.group(4)
    width = len(first) if len(first) > 1 else 0
    return [name[:-len(symbol)] + f"{k:0{width}d}" for name in names for k in range(int(first), int(last) + 1)]


def test_parameter_names_are_the_contract():
    fixed, open_tables = set(), []
    for cell in contract_cells():
        open_table = re.fullmatch(r"([a-z0-9_]+_t)N+", cell)
        if open_table:
            open_tables.append(open_table.group(1))
        else:
            fixed |= set(expand(cell))
    assert open_tables == ["dq_step_t", "xtalk_step_t", "rail_step_mv_t"]
    names = mp.PARAMETER_NAMES
    assert len(names) == len(set(names))
    for prefix in open_tables:
        table = [name for name in names if name.startswith(prefix)]
        assert table == [f"{prefix}{k:04d}" for k in range(mp.STEP_SAMPLES)]
        fixed |= set(table)
    assert set(names) == fixed
    assert {"dcdl4_delay_ps_c127", "dcc_skew_ps_c15", "clock_duty_pct_3", "dac_bit_error_lsb_b8"} <= fixed


def test_no_parameter_is_a_judged_figure():
    judged = {"errors", "bits", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit", "model_eye_error_pct",
              "zq_pullup_ohm", "zq_pulldown_ohm", "duty_pct", "quad_error_ps", "training_us", "ber_log10",
              "rj_rms_ps", "noise_rms_mv", "deemph_max_db", "deemph_min_db", "steps"}
    assert not judged & (set(mp.PARAMETER_NAMES) | {"parameters", "cpu_min"})


# LOGS AND TABLES

def test_log_figures_keeps_every_value_in_order():
    figures = mp.log_figures((CASES / "params_deck.log").read_text())
    assert figures["tg_ron_ohm"] == [1092.83, 1096.2]
    assert figures["rx_delay_ps"] == [approx(30.642775)]
    assert figures["pullup_current_a_c1"] == [approx(9.11658e-5)]
    assert "z0_ohm" not in figures and "garbled_ohm" not in figures
    assert mp.single(figures, "slicer_offset_mv", "dram_rx") == approx(-1.171875)


def test_single_refuses_a_missing_or_repeated_figure():
    figures = mp.log_figures((CASES / "params_deck.log").read_text())
    with pytest.raises(SimulationError):
        mp.single(figures, "tg_ron_ohm", "monitor")
    with pytest.raises(SimulationError):
        mp.single(figures, "garbled_ohm", "monitor")


def test_code_table_orders_codes_and_reads_padded_names():
    figures = {"x_c2": [0.2], "x_c00": [0.0], "x_c1": [0.1], "x_d3": [9.0], "xx_c3": [9.0]}
    assert mp.code_table(figures, "x", range(3), "deck") == approx([0.0, 0.1, 0.2])


@pytest.mark.parametrize("figures", [
    {"x_c0": [0.0], "x_c2": [0.2]},
    {"x_c0": [0.0], "x_c1": [0.1], "x_c2": [0.2], "x_c3": [0.3]},
    {"x_c0": [0.0], "x_c1": [0.1, 0.1], "x_c2": [0.2]},
    {"x_c0": [0.0], "x_c01": [0.1], "x_c1": [0.1], "x_c2": [0.2]},
], ids=["gap", "extra", "twice", "two names"])
def test_code_table_refuses_gaps_extras_and_repeats(figures):
    with pytest.raises(SimulationError):
        mp.code_table(figures, "x", range(3), "deck")


def test_driver_table_case_gives_resistances():
    figures = mp.log_figures((CASES / "params_deck.log").read_text())
    up = mp.resistance_table(mp.code_table(figures, "pullup_current_a", range(1, 4), "driver_table"),
                             0.175, 1, "pull-up")
    down = mp.resistance_table(mp.code_table(figures, "pulldown_current_a", range(1, 4), "driver_table"),
                               0.525, -1, "pull-down")
    assert up == approx([1e9, 0.175 / 9.11658e-5, 0.175 / 0.000182888, 0.175 / 0.000273548])
    assert down[1] == approx(1914.2, abs=0.1) and down[3] == approx(0.525 / 0.000821118)


def test_a_figure_line_split_by_a_note_is_a_missing_code():
    figures = mp.log_figures((CASES / "params_deck.log").read_text())
    assert mp.code_table(figures, "pulldown_current_a", range(1, 4), "driver_table")[2] == approx(-0.000821118)
    with pytest.raises(SimulationError, match=r"lacks codes \[4\]"):
        mp.code_table(figures, "pullup_current_a", range(1, 5), "driver_table")


@pytest.mark.parametrize("currents, sign", [([1e-3, -2e-3], 1), ([1e-3, 2e-3], -1), ([1e-3, 0.0], 1),
                                            ([1e-3, np.nan], 1), ([[1e-3], [2e-3]], 1)])
def test_resistance_table_refuses_wrong_way_zero_or_garbled_currents(currents, sign):
    with pytest.raises(MeasureError):
        mp.resistance_table(currents, 0.35, sign, "array")


# R-2R

def dac_levels(low, lsb, errors):
    codes = np.arange(512)
    bits = (codes[:, None] >> np.arange(9)) & 1
    return low + lsb * (bits * (2.0 ** np.arange(9) + np.asarray(errors))).sum(axis=1)


def test_dac_transfer_gives_back_bit_errors():
    errors = [0.02, -0.05, 0.1, 0.0, -0.2, 0.3, -0.15, 0.4, -0.42]
    assert sum(errors) == approx(0.0)
    low, lsb, found = mp.dac_transfer(dac_levels(0.28, 0.82e-3, errors))
    assert low == approx(0.28)
    assert lsb == approx(0.82e-3)
    assert found == approx(errors, abs=1e-9)


def test_dac_transfer_sees_a_doubled_top_bit():
    weights = 2.0 ** np.arange(9)
    weights[8] *= 2
    levels = 0.3 + 1e-3 * ((np.arange(512)[:, None] >> np.arange(9)) & 1) @ weights
    _, lsb, errors = mp.dac_transfer(levels)
    assert lsb == approx(1e-3 * 767 / 511)
    assert errors[8] == approx(512 * 511 / 767 - 256)
    assert errors[0] == approx(511 / 767 - 1)


@pytest.mark.parametrize("levels", [np.linspace(0.3, 0.7, 511), np.linspace(0.7, 0.3, 512),
                                    np.full(512, 0.5), np.append(np.linspace(0.3, 0.7, 511), np.nan)])
def test_dac_transfer_refuses_short_falling_or_garbled_levels(levels):
    with pytest.raises(MeasureError):
        mp.dac_transfer(levels)


# MONITOR FILTER

def settling(taus, start=1 * NS, step=0.5 * NS, stop=300 * NS):
    t = np.arange(0.0, stop, step)
    slow, fast = taus
    x = np.clip(t - start, 0, None)
    v = 0.3 + 0.2 * (1 - (slow * np.exp(-x / slow) - fast * np.exp(-x / fast)) / (slow - fast))
    return t, v


@pytest.mark.parametrize("taus", [(12.2 * NS, 3.3 * NS), (3.3 * NS, 12.2 * NS), (8 * NS, 5 * NS)])
def test_two_pole_fit_gives_back_both_time_constants_slower_first(taus):
    t, v = settling(taus)
    slow, fast = mp.two_pole_fit(t, v, *mp.FILTER_FIT)
    assert slow == approx(max(taus), rel=1e-6)
    assert fast == approx(min(taus), rel=1e-6)


def test_two_pole_fit_refuses_ringing_uneven_short_or_garbled_input():
    t = np.arange(0.0, 100 * NS, 0.5 * NS)
    ringing = 0.5 - 0.2 * np.exp(-t / (10 * NS)) * np.cos(2 * np.pi * t / (8 * NS))
    with pytest.raises(MeasureError):
        mp.two_pole_fit(t, ringing, *mp.FILTER_FIT)
    t, v = settling((12.2 * NS, 3.3 * NS))
    uneven = t.copy()
    uneven[20] += 0.1 * NS
    with pytest.raises(MeasureError):
        mp.two_pole_fit(uneven, v, *mp.FILTER_FIT)
    with pytest.raises(MeasureError):
        mp.two_pole_fit(t, v, 4 * NS, 6 * NS)
    broken = v.copy()
    broken[30] = np.nan
    with pytest.raises(MeasureError):
        mp.two_pole_fit(t, broken, *mp.FILTER_FIT)
    with pytest.raises(MeasureError):
        mp.two_pole_fit(t, v[:-1], *mp.FILTER_FIT)


# TRANSMITTER PAD TIMING

ORIGIN = 300 * PS


def nrz(bits, origin, rise, fall, low=0.35, high=0.70, ramp=10 * PS):
    """Linear-edged NRZ whose edge at boundary n crosses mid level at origin + n UI + rise[n % 4] or
    fall[n % 4]."""
    points = [(0.0, [low, high][bits[0]])]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            cross = origin + n * UI + (rise if bits[n] else fall)[n % 4]
            points += [(cross - ramp / 2, [low, high][bits[n - 1]]), (cross + ramp / 2, [low, high][bits[n]])]
    points.append((origin + (len(bits) + 4) * UI, [low, high][bits[-1]]))
    return np.array(points).T


RISES = [1.0 * PS, -2.0 * PS, 3.5 * PS, 0.5 * PS]
FALLS = [4.0 * PS, 0.5 * PS, 2.0 * PS, 6.0 * PS]
SKEWS = [0.0, 4 * PS, -4 * PS, 2 * PS]


def pattern_pad(rise=RISES, fall=FALLS):
    """The check frames once each, with a window on each 1100 alignment."""
    bits = [int(bit) for pattern in CHECK_PATTERNS for bit in pattern]
    t, v = nrz(bits, ORIGIN, rise, fall)
    starts = [ORIGIN + CHECK_PATTERNS.index(rotate(PAIR, k)) * FRAME - UI / 2 for k in range(4)]
    return t, v, [(start, start + FRAME) for start in starts]


def test_boundary_offsets_find_each_boundary_edge():
    t, v, windows = pattern_pad()
    rises = mp.boundary_offsets(t, v, 0.525, "rise", ORIGIN, windows)
    falls = mp.boundary_offsets(t, v, 0.525, "fall", ORIGIN, windows)
    assert [rises[k] for k in range(4)] == approx(RISES, abs=1e-15)
    assert [falls[k] for k in range(4)] == approx(FALLS, abs=1e-15)


def test_tx_timing_takes_out_means_and_skews():
    t, v, windows = pattern_pad()
    offsets, deltas = mp.tx_timing(mp.boundary_offsets(t, v, 0.525, "rise", ORIGIN, windows),
                                   mp.boundary_offsets(t, v, 0.525, "fall", ORIGIN, windows), SKEWS)
    expected = np.array(RISES) - np.mean(RISES) - (np.array(SKEWS) - np.mean(SKEWS))
    assert offsets == approx(expected, abs=1e-15)
    assert offsets.sum() == approx(0.0, abs=1e-15)
    # falling edges later than rising ones make a positive delta
    assert deltas == approx(np.array(FALLS) - np.array(RISES), abs=1e-15)


def test_tx_timing_swapped_edges_flip_delta():
    t, v, windows = pattern_pad(rise=FALLS, fall=RISES)
    _, deltas = mp.tx_timing(mp.boundary_offsets(t, v, 0.525, "rise", ORIGIN, windows),
                             mp.boundary_offsets(t, v, 0.525, "fall", ORIGIN, windows), SKEWS)
    assert deltas == approx(np.array(RISES) - np.array(FALLS), abs=1e-15)


def test_boundary_offsets_refuse_a_wrong_origin_or_no_edge():
    t, v, windows = pattern_pad()
    with pytest.raises(MeasureError):
        mp.boundary_offsets(t, v, 0.525, "rise", ORIGIN + UI / 2, windows)
    with pytest.raises(MeasureError):
        mp.boundary_offsets(t, v, 0.9, "rise", ORIGIN, windows)


def test_tx_timing_needs_all_four_boundaries():
    edges = {0: 0.0, 1: 0.0, 2: 0.0, 3: 0.0}
    with pytest.raises(MeasureError):
        mp.tx_timing({0: 0.0, 1: 0.0, 2: 0.0}, edges, SKEWS)
    with pytest.raises(MeasureError):
        mp.tx_timing(edges, {0: 0.0, 1: 0.0, 3: 0.0}, SKEWS)


# STROBE

def strobe_wave(shift, rise, fall, late=0.0):
    """A 1010 strobe whose boundary n lies at ORIGIN + shift + late + n UI, read with shift."""
    bits = [1 - n % 2 for n in range(200)]
    t, v = nrz(bits, ORIGIN + shift + late, rise, fall)
    windows = [(ORIGIN + shift + 8 * UI, ORIGIN + shift + 100 * UI), (ORIGIN + 120 * UI, ORIGIN + 180 * UI)]
    return (mp.boundary_offsets(t, v, 0.525, "rise", ORIGIN, windows, shift),
            mp.boundary_offsets(t, v, 0.525, "fall", ORIGIN, windows, shift))


def test_strobe_leads_from_a_strobe_wave():
    shift = 160 * PS
    rises, falls = strobe_wave(shift, [0.8 * PS, 0, 2.8 * PS, 0], [0, 5.0 * PS, 0, 1.0 * PS])
    assert sorted(rises) == [0, 2] and sorted(falls) == [1, 3]
    lead_rise, lead_fall = mp.strobe_leads(dict(enumerate(RISES)), rises, falls, shift)
    # against the DQ rising edges at 1.0, -2.0, 3.5 and 0.5 ps
    assert lead_rise == approx(shift + ((0.8 - 1.0) + (2.8 - 3.5)) / 2 * PS, abs=1e-15)
    assert lead_fall == approx(shift + ((5.0 + 2.0) + (1.0 - 0.5)) / 2 * PS, abs=1e-15)


def test_strobe_leads_refuse_a_strobe_rising_at_the_odd_boundaries():
    rises, falls = strobe_wave(160 * PS, [0.0] * 4, [0.0] * 4, late=UI)
    assert sorted(rises) == [1, 3]
    with pytest.raises(MeasureError):
        mp.strobe_leads(dict(enumerate(RISES)), rises, falls, 160 * PS)


@pytest.mark.parametrize("rises, falls", [
    ({0: 0.0, 1: 0.0, 2: 0.0}, {3: 0.0}),
    ({0: 0.0, 2: 0.0}, {0: 0.0, 2: 0.0}),
    ({0: 0.0, 2: 0.0}, {1: 0.0}),
])
def test_strobe_leads_refuse_odd_edge_sets(rises, falls):
    with pytest.raises(MeasureError):
        mp.strobe_leads(dict(enumerate(RISES)), rises, falls, 0.0)


def test_strobe_leads_need_the_dq_edge_of_every_boundary():
    with pytest.raises(MeasureError):
        mp.strobe_leads({0: 0.0, 2: 0.0, 3: 0.0}, {0: 0.0, 2: 0.0}, {1: 0.0, 3: 0.0}, 0.0)


def test_strobe_timing_adds_its_parts_with_their_signs():
    parts = dict(lead_rise=150 * PS, lead_fall=149.3 * PS, dcdl4_shift=36 * PS, channel_rise=176 * PS,
                 channel_fall=175.5 * PS, rx_rise=30.6 * PS, rx_fall=32.9 * PS, sample_rise=3.75 * PS,
                 sample_fall=4.25 * PS)
    pad, delay, delta = mp.strobe_timing(**parts)
    assert pad == approx((149.65 - 36) * PS)
    assert delay == approx((150 - 36 + 176 + 30.6 + 3.75) * PS)
    assert delta == approx((-0.7 - 0.5 + 2.3 + 0.5) * PS)
    assert mp.strobe_timing(**dict(parts, rx_fall=33.9 * PS))[2] == approx(delta + 1 * PS)
    assert mp.strobe_timing(**dict(parts, rx_rise=31.6 * PS))[2] == approx(delta - 1 * PS)
    shifted = mp.strobe_timing(**dict(parts, dcdl4_shift=40 * PS))
    assert shifted == approx((pad - 4 * PS, delay - 4 * PS, delta))


@pytest.mark.parametrize("rise, fall", [(4.5, 5.0), (5.0, 4.5)])
def test_worst_aperture_takes_the_wider_slicer(rise, fall):
    assert mp.worst_aperture(rise, fall) == 5.0


# CHANNEL STEPS

def test_ramps_stretch_the_driver_edges_to_full_swing():
    rise, fall = mp.ramps({"edge_rise_ps": [12.0], "edge_fall_ps": [15.0]})
    assert rise == approx(20 * PS) and fall == approx(25 * PS)
    with pytest.raises(SimulationError):
        mp.ramps({"edge_rise_ps": [12.0]})


def step_run(delay=190 * PS, tau=40 * PS, stop=9 * NS, falling=False):
    t = np.arange(0.0, stop, 0.5 * PS)
    cross = 110 * PS
    driven = np.interp(t, [cross - 9 * PS, cross + 9 * PS], [0.35, 0.70])
    if falling:
        driven = 1.05 - driven
    response = 0.1 + 0.3 * (1 - np.exp(-np.clip(t - cross - delay, 0, None) / tau))
    return t, driven, response, cross


@pytest.mark.parametrize("falling", [False, True])
def test_step_samples_start_a_lead_before_the_driven_crossing(falling):
    t, driven, response, cross = step_run(falling=falling)
    lead = 9 * PS
    start, step = mp.step_samples(t, driven, response, "fall" if falling else "rise", 2048, lead)
    assert start == approx(cross, abs=0.01 * PS)
    assert len(step) == 2048
    grid = np.arange(2048) * UI / 16 - lead
    expected = 0.3 * (1 - np.exp(-np.clip(grid - 190 * PS, 0, None) / (40 * PS)))
    assert step == approx(expected, abs=1e-5)
    # 190 ps after the crossing is 199 ps after the first sample, between samples 50 and 51
    assert step[50] == 0.0 and step[51] > 0.0


def test_step_samples_refuse_a_short_run_a_wrong_edge_or_garbled_input():
    t, driven, response, _ = step_run(stop=7 * NS)
    with pytest.raises(MeasureError):
        mp.step_samples(t, driven, response, "rise", 2048, 9 * PS)
    t, driven, response, _ = step_run()
    with pytest.raises(MeasureError):
        mp.step_samples(t, driven, response, "rise", 2048, 200 * PS)
    with pytest.raises(MeasureError):
        mp.step_samples(t, driven, response, "fall", 2048, 9 * PS)
    with pytest.raises(MeasureError):
        mp.step_samples(t, driven, response[:-1], "rise", 2048, 9 * PS)
    broken = response.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        mp.step_samples(t, driven, broken, "rise", 2048, 9 * PS)


def strobe_run(delay_rise, delay_fall, stop=24.5 * NS):
    t = np.arange(0.0, stop, 0.5 * PS)
    bits = [1 - n % 2 for n in range(int(stop / UI))]
    near_t, near_v = nrz(bits, 100 * PS, [0.0] * 4, [0.0] * 4, low=0.35, high=0.70, ramp=18 * PS)
    far_t, far_v = nrz(bits, 100 * PS, [delay_rise] * 4, [delay_fall] * 4, low=0.45, high=0.60, ramp=40 * PS)
    return t, np.interp(t, near_t, near_v), np.interp(t, far_t, far_v)


def test_periodic_delay_takes_the_branch_nearest_the_step_delay():
    t, near, far = strobe_run(176 * PS, 178 * PS)
    rise = mp.periodic_delay(t, near, far, 0.525, 0.525, "rise", 2 * UI, mp.STROBE_SETTLED, 193 * PS)
    fall = mp.periodic_delay(t, near, far, 0.525, 0.525, "fall", 2 * UI, mp.STROBE_SETTLED, 193 * PS)
    assert rise == approx(176 * PS, abs=0.01 * PS)
    assert fall == approx(178 * PS, abs=0.01 * PS)
    early = mp.periodic_delay(t, near, far, 0.525, 0.525, "rise", 2 * UI, mp.STROBE_SETTLED, 60 * PS)
    assert early == approx(51 * PS, abs=0.01 * PS)


def test_periodic_delay_refuses_a_window_without_edges():
    t, near, far = strobe_run(176 * PS, 176 * PS, stop=20.1 * NS)
    with pytest.raises(MeasureError):
        mp.periodic_delay(t, near, far, 0.525, 0.525, "rise", 2 * UI, mp.STROBE_SETTLED, 193 * PS)


def test_first_delay_of_a_step_and_a_far_end_ahead_of_its_source():
    t, driven, response, _ = step_run()
    levels = (mp.mid_level(driven), mp.mid_level(response))
    assert mp.first_delay(t, driven, response, *levels, "rise") == approx(190 * PS + 40 * PS * np.log(2),
                                                                          abs=0.01 * PS)
    with pytest.raises(MeasureError):
        mp.first_delay(t, response, driven, levels[1], levels[0], "rise")


def test_term_ohm_reads_the_lane_benches_termination(monkeypatch):
    assert mp.term_ohm() == 50.0
    monkeypatch.setattr(mp, "dq_channel", lambda: "rterm_dq dq_far vterm_dq 40\n")
    with pytest.raises(SimulationError):
        mp.term_ohm()
    monkeypatch.setattr(mp, "dq_channel", lambda: "rdq dq_far vterm_dq 50\n")
    with pytest.raises(SimulationError):
        mp.term_ohm()


# PARAMETER FILE

def full_values():
    return {name: float(index) for index, name in enumerate(mp.PARAMETER_NAMES + mp.NOISE_NAMES)}


def test_parameter_text_lists_every_name_once_after_its_origin_line():
    values = full_values()
    values["drv_pu_ohm_c00"] = 1e9
    values["ui_ps"] = 62.5
    text = mp.parameter_text(values, "make params", "tt_25c", 1)
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by make params at tt_25c, mismatch seed 1")
    pairs = [line.split(" = ") for line in lines[1:]]
    assert [name for name, _ in pairs] == mp.PARAMETER_NAMES + mp.NOISE_NAMES
    read = {name: float(value) for name, value in pairs}
    assert read["drv_pu_ohm_c00"] == 1e9 and read["ui_ps"] == 62.5
    assert read["rail_step_mv_t2047"] == values["rail_step_mv_t2047"]


@pytest.mark.parametrize("change", ["drop", "extra", "nan", "noise"])
def test_parameter_text_refuses_missing_extra_or_garbled_values(change):
    values = full_values()
    if change == "drop":
        del values["strobe_delta_ps"]
    elif change == "extra":
        values["strobe_skew_ps"] = 1.0
    elif change == "noise":
        del values["jitter_supply_ps"]
    else:
        values["vref_v"] = np.nan
    with pytest.raises(MeasureError):
        mp.parameter_text(values, "make params", "tt_25c", 1)


# RUNS

def test_run_jobs_keeps_needs_and_the_worker_count():
    lock, state = threading.Lock(), {"running": 0, "most": 0}
    order = []

    def work(name):
        def run(results):
            with lock:
                state["running"] += 1
                state["most"] = max(state["most"], state["running"])
            time.sleep(0.02)
            with lock:
                state["running"] -= 1
                order.append(name)
            return name.upper()
        return run

    jobs = [mp.Job("a", work("a")), mp.Job("b", work("b"), needs=("a",)), mp.Job("c", work("c")),
            mp.Job("d", work("d")), mp.Job("e", work("e"), needs=("b", "d"))]
    results = mp.run_jobs(jobs, workers=2)
    assert results == {"a": "A", "b": "B", "c": "C", "d": "D", "e": "E"}
    assert state["most"] == 2
    assert order.index("a") < order.index("b") < order.index("e")
    assert order.index("d") < order.index("e")


def test_run_jobs_passes_on_a_failure_and_refuses_unmet_needs():
    def fail(results):
        raise SimulationError("deck failed")

    with pytest.raises(SimulationError, match="deck failed"):
        mp.run_jobs([mp.Job("a", fail), mp.Job("b", lambda results: 1, needs=("a",))])
    with pytest.raises(SimulationError, match="needs"):
        mp.run_jobs([mp.Job("a", lambda results: 1, needs=("z",))])


def test_seeded_corner_draws_its_own_seed(tmp_path):
    class Base:
        name, vdd, vddq, netlist = "tt_25c", 0.7, 0.7, Path("cells.spice")

        def head(self, title, seed):
            return f"{title} seed {seed}"

    seeded = mp.SeededCorner(Base(), 7, tmp_path)
    assert seeded.head("pattern run", 1) == "pattern run seed 7"
    assert seeded.folder == tmp_path and seeded.vdd == 0.7


@pytest.mark.parametrize("late", [20.7 * PS, -20.7 * PS, 0.0])
def test_centred_offsets_take_a_strobe_beyond_a_quarter_ui(late):
    strobe_rises = [late, 0.0, late + 0.8 * PS, 0.0]
    strobe_falls = [0.0, late + 1.5 * PS, 0.0, late - 0.5 * PS]
    bits = [1 if (n % 2 == 0) else 0 for n in range(8 * len(CHECK_PATTERNS))]
    t, v = nrz(bits, ORIGIN, strobe_rises, strobe_falls)
    _, _, windows = pattern_pad()
    rises = mp.centred_offsets(t, v, 0.525, "rise", ORIGIN, windows, 0.0)
    falls = mp.centred_offsets(t, v, 0.525, "fall", ORIGIN, windows, 0.0)
    assert sorted(rises) == [0, 2] and sorted(falls) == [1, 3]
    assert [rises[0], rises[2]] == approx([late, late + 0.8 * PS], abs=1e-15)
    assert [falls[1], falls[3]] == approx([late + 1.5 * PS, late - 0.5 * PS], abs=1e-15)
    if late:
        with pytest.raises(MeasureError):
            mp.boundary_offsets(t, v, 0.525, "rise", ORIGIN, windows)


def test_centred_offsets_keep_the_shift_they_count_from():
    bits = [1 if (n % 2 == 0) else 0 for n in range(8 * len(CHECK_PATTERNS))]
    t, v = nrz(bits, ORIGIN + 40 * PS, [20.7 * PS] * 4, [20.7 * PS] * 4)
    _, _, windows = pattern_pad()
    rises = mp.centred_offsets(t, v, 0.525, "rise", ORIGIN, windows, 40 * PS)
    assert [rises[0], rises[2]] == approx([20.7 * PS] * 2, abs=1e-15)
