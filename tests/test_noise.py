import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from pytest import approx

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import model_params as mp  # noqa: E402
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12


def log_grid(points_a_decade):
    decades = np.log10(noise.NOISE_STOP / noise.NOISE_START)
    return np.geomspace(noise.NOISE_START, noise.NOISE_STOP, int(round(decades * points_a_decade)) + 1)


# WINDOWED NOISE

@pytest.mark.parametrize("window", [4 * PS, 6.7 * PS, 12 * PS])
def test_window_rms_of_white_noise_is_its_noise_bandwidth(window):
    frequency = log_grid(noise.SLICER_POINTS)
    density = np.full(len(frequency), 40e-9)
    assert noise.window_rms(frequency, density, window) == approx(40e-9 / np.sqrt(2 * window), rel=0.01)


def test_window_rms_halves_with_four_times_the_window_and_doubles_with_the_density():
    frequency = log_grid(noise.SLICER_POINTS)
    density = np.full(len(frequency), 10e-9)
    base = noise.window_rms(frequency, density, 5 * PS)
    assert noise.window_rms(frequency, density, 20 * PS) == approx(base / 2, rel=0.01)
    assert noise.window_rms(frequency, 2 * density, 5 * PS) == approx(2 * base, rel=1e-6)


def test_window_rms_keeps_a_low_corner_that_the_window_passes():
    # a single pole at 1 GHz lies far inside a 5 ps window's band, so the whole pole is seen
    frequency = log_grid(noise.SLICER_POINTS)
    corner = 1e9
    density = 1e-8 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = np.sqrt(1e-16 * np.pi * corner / 2)
    assert noise.window_rms(frequency, density, 5 * PS) == approx(expected, rel=0.02)


@pytest.mark.parametrize("change", ["nan", "negative", "short", "falling", "window", "narrow"])
def test_window_rms_refuses_garbled_input(change):
    frequency = log_grid(noise.SLICER_POINTS)
    density = np.full(len(frequency), 1e-9)
    window = 5 * PS
    if change == "nan":
        density[3] = np.nan
    elif change == "negative":
        density[3] = -1e-9
    elif change == "short":
        frequency, density = frequency[:5], density[:5]
    elif change == "falling":
        frequency = frequency[::-1]
    elif change == "window":
        window = 0.0
    else:
        frequency, density = frequency[frequency < 1e12], density[frequency < 1e12]
    with pytest.raises(MeasureError):
        noise.window_rms(frequency, density, window)


# WHOLE-BAND NOISE

@pytest.mark.parametrize("points", [5, 20])
def test_total_rms_of_a_single_pole(points):
    frequency = log_grid(points)
    corner = 30e9
    density = 3e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    assert noise.total_rms(frequency, density) == approx(np.sqrt(9e-18 * np.pi * corner / 2), rel=0.02)


def test_total_rms_of_a_flat_band_and_twice_its_density():
    frequency = np.geomspace(1e6, 1e9, 31)
    density = np.full(len(frequency), 2e-9)
    assert noise.total_rms(frequency, density) == approx(2e-9 * np.sqrt(1e9 - 1e6), rel=1e-6)
    assert noise.total_rms(frequency, 2 * density) == approx(4e-9 * np.sqrt(1e9 - 1e6), rel=1e-6)


def test_total_rms_refuses_garbled_input():
    frequency = np.geomspace(1e6, 1e9, 31)
    with pytest.raises(MeasureError):
        noise.total_rms(frequency, np.full(30, 1e-9))
    with pytest.raises(MeasureError):
        noise.total_rms(frequency, np.full(31, np.inf))


def test_read_spectrum_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "none.txt")
    path = tmp_path / "garbled.txt"
    path.write_text("1e6 1e-9\n2e6 oops\n")
    with pytest.raises(MeasureError):
        noise.read_spectrum(path)
    path.write_text("".join(f"{f:.6e} 1e-9 5\n" for f in np.geomspace(1e6, 1e9, 10)))
    with pytest.raises(MeasureError):
        noise.read_spectrum(path)


# EDGES

def trapezoid(rise, fall, level=0.7):
    """A periodic wave from 0 to level, rising at rise V/s and falling at fall V/s."""
    t = np.arange(0, 1e-9, 0.1 * PS)
    phase = np.mod(t, 250 * PS)
    up, down = level / rise, level / fall
    wave = np.clip(np.where(phase < 125 * PS, phase * rise, level - (phase - 125 * PS) * fall), 0, level)
    assert up < 125 * PS and down < 125 * PS
    return t, wave


@pytest.mark.parametrize("rise, fall", [(40e9, 70e9), (70e9, 40e9)])
def test_edge_slope_takes_the_slower_edge_either_way(rise, fall):
    t, wave = trapezoid(rise, fall)
    assert noise.edge_slope(t, wave, 0.35) == approx(40e9, rel=0.01)


def test_edge_slope_sees_a_doubled_slope_and_refuses_a_missing_edge():
    t, wave = trapezoid(50e9, 50e9)
    t2, wave2 = trapezoid(100e9, 100e9)
    assert noise.edge_slope(t2, wave2, 0.35) == approx(2 * noise.edge_slope(t, wave, 0.35), rel=0.01)
    with pytest.raises(MeasureError):
        noise.edge_slope(t, wave, 0.8)
    with pytest.raises(MeasureError):
        noise.edge_slope(t, np.where(t > 0, np.nan, 0.0), 0.35)
    with pytest.raises(MeasureError):
        noise.edge_slope(t[::-1], wave, 0.35)


def test_stage_weights_are_ps_a_volt_and_need_every_record():
    group = noise.Group("stages_test", noise.chain("dcdl", "xa", "in", ["one", "two"], "out"),
                        [("xa", "xtx.xa")])
    t, fast = trapezoid(100e9, 100e9)
    _, slow = trapezoid(25e9, 25e9)
    waves = {"v(xtx.xa.one)": fast, "v(out)": slow}
    weights = noise.stage_weights(group, t, waves, 0.7, 0.7, 0.0)
    assert weights == approx({"dcdl_one": 10.0, "dcdl_two": 40.0}, rel=0.01)
    del waves["v(out)"]
    with pytest.raises(MeasureError):
        noise.stage_weights(group, t, waves, 0.7, 0.7, 0.0)


# STAGE DECKS

def test_stage_sets_never_bias_a_node_that_another_stage_measures():
    for group in noise.GROUPS:
        sets = noise.stage_sets(group.stages)
        assert sum(len(members) for members in sets) == len(group.stages)
        for members in sets:
            outs = [stage.out for stage in members]
            assert len(set(outs)) == len(outs)
            driven = [node for stage in members for node in noise.driven_nodes(stage)]
            assert len(set(driven)) == len(driven)
            assert not set(driven) & set(outs)


def test_a_chain_splits_into_odd_and_even_stages():
    stages = noise.chain("dcdl", "xa", "in", ["one", "two", "three", "four"], "out")
    sets = noise.stage_sets(stages)
    assert [[stage.name for stage in members] for members in sets] == [["one", "three"], ["two", "four"]]


def test_stage_deck_weights_each_set_and_closes_only_its_own_forcing():
    stages = noise.chain("dcdl", "xa", "in", ["one", "two"], "out")
    deck = noise.stage_deck("title\nvdd vdd 0 0.7\n", stages, {"dcdl_one": 12.5, "dcdl_two": 30.0})
    assert "bweighted0 weighted0 0 v={12.5*v(xa.one)}" in deck
    assert "bweighted1 weighted1 0 v={30*v(out)}" in deck
    control = deck[deck.index(".control"):]
    first, second = control.split("noise v(weighted0)")
    assert "alter rforce_s0_0 1" in first and "rforce_s1_0 1\n" not in first
    assert "alter rforce_s0_0 1e+12" in second and "alter rforce_s1_0 1\n" in second
    assert deck.count("noise v(weighted") == 2 and deck.rstrip().endswith(".end")
    with pytest.raises(MeasureError):
        noise.stage_deck("title\n.control\n.endc\n", stages, {"dcdl_one": 1.0, "dcdl_two": 1.0})


def test_the_second_bias_starts_at_mid_rail_with_less_gain_and_damped_steps():
    stages = noise.chain("dcdl", "xa", "in", ["one"], "out")
    weights = {"dcdl_one": 1.0}
    first = noise.stage_deck("title\nvdd vdd 0 0.7\n", stages, weights)
    second = noise.stage_deck("title\nvdd vdd 0 0.7\n", stages, weights, second=True)
    assert "nodedamping" not in first and ".options nodedamping" in second
    assert "gleak_s0 bias_s0 0 bias_s0 0 0.001" in first
    assert "gleak_s0 bias_s0 0 bias_s0 0 0.01" in second
    assert "tanh(2*v(bias_s0)/vdd-1)" in first
    assert "tanh(2*v(bias_s0)/vdd))" in second
    # the circuit comes before the options, and the control block is the same
    assert second.index("vdd vdd 0 0.7") < second.index(".options nodedamping")
    assert first[first.index(".control"):] == second[second.index(".control"):]


def test_a_stage_deck_that_fails_every_search_runs_once_with_the_second_bias(tmp_path, monkeypatch):
    group = next(group for group in noise.GROUPS if group.deck == "stages_dcdl")
    weights = {noise.stage_key(stage): 1.0 for stage in group.stages}
    decks, wired = [], []

    class Corner:
        def head(self, title, seed):
            return title + "\n"

    def relaxed(folder, deck, outputs=(), wires=True):
        decks.append(deck)
        wired.append(wires)
        raise mp.SimulationError("no operating point")

    def second(folder, deck, outputs=(), wires=True):
        decks.append(deck)
        wired.append(wires)
        folder.mkdir(parents=True, exist_ok=True)
        for output in outputs:
            (folder / output).write_text("".join(f"{10.0 ** k:g} 1e-20\n" for k in range(10)))
        lines = [f"{noise.stage_key(stage)}_out = 0.35\n{noise.stage_key(stage)}_trip = 0.35" for stage in group.stages]
        return "\n".join(lines) + "\n", 0.1

    monkeypatch.setattr(mp, "run_relaxed", relaxed)
    monkeypatch.setattr(mp, "ngspice", second)
    result = mp.stage_noise(Corner(), tmp_path, group, 1, weights)
    assert len(decks) == 2
    assert "nodedamping" not in decks[0] and ".options nodedamping" in decks[1]
    assert result.stages == len(group.stages)
    # the stage decks' top nets are forcing nodes and take no wire
    assert wired == [False, False]

    def failing(folder, deck, outputs=(), wires=True):
        decks.append(deck)
        raise mp.SimulationError("no operating point either")

    monkeypatch.setattr(mp, "ngspice", failing)
    with pytest.raises(mp.SimulationError):
        mp.stage_noise(Corner(), tmp_path, group, 1, weights)


def test_check_trips_takes_a_stage_at_its_trip_and_refuses_one_off_or_missing():
    stages = noise.chain("dcdl", "xa", "in", ["one"], "out")
    noise.check_trips({"dcdl_one_out": [0.351], "dcdl_one_trip": [0.35]}, stages, 5e-3)
    for figures in [{"dcdl_one_out": [0.36], "dcdl_one_trip": [0.35]},
                    {"dcdl_one_out": [0.34], "dcdl_one_trip": [0.35]},
                    {"dcdl_one_trip": [0.35]},
                    {"dcdl_one_out": [0.35, 0.35], "dcdl_one_trip": [0.35]}]:
        with pytest.raises(MeasureError):
            noise.check_trips(figures, stages, 5e-3)


def test_the_receiver_rise_stage_is_judged_at_half_and_fails_at_its_self_bias():
    group = next(group for group in noise.GROUPS if group.deck == "stages_receiver")
    deck = noise.stage_deck("title\n", group.stages, {noise.stage_key(stage): 1.0 for stage in group.stages})
    assert "let receiver_rise_trip = v(half)" in deck
    assert "rforce_s1_0 force_s1 xrx.xstrobe.couple_n" in deck

    # rise at tt_25c seed 1: 350.3 mV under its loop, 341.1 mV on R4's self-bias
    figures = {}
    for stage in group.stages:
        figures[f"{noise.stage_key(stage)}_out"] = [0.3503]
        figures[f"{noise.stage_key(stage)}_trip"] = [0.35]
    noise.check_trips(figures, group.stages, 5e-3)
    figures["receiver_rise_out"] = [0.3411]
    with pytest.raises(MeasureError, match="receiver_rise"):
        noise.check_trips(figures, group.stages, 5e-3)


# A behavioural inverter with its threshold at 0.30 V and a 100 kohm feedback resistor, as the
# strobe receiver's rise stage. Self-biased it settles where its output equals its input.
SELF_BIASED = """self-biased inverter
.param vdd=0.7 vddq=0.7
.options sparse
vsupply vdd 0 0.7
binverter drive 0 v={0.35*(1-tanh(20*(v(in)-0.3)))}
routput drive out 1k
rfeedback out in 100k
cinput in 0 1f
"""


def self_bias_level():
    low, high = 0.0, 0.7
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if 0.35 * (1 - np.tanh(20 * (middle - 0.3))) > middle else (low, middle)
    return middle


def stage_run(folder, stage):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    folder.mkdir()
    (folder / "deck.sp").write_text(noise.stage_deck(SELF_BIASED, [stage], {noise.stage_key(stage): 1.0}))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    return mp.log_figures(done.stdout)


def test_check_trips_on_a_self_biased_inverter_in_ngspice(tmp_path):
    assert self_bias_level() == approx(0.3063, abs=1e-3)

    # forced at its input, the stage sits at half
    figures = stage_run(tmp_path / "forced", noise.Stage("receiver", "rise", "out", loop=["in"]))
    assert figures["receiver_rise_out"] == [approx(0.35, abs=1e-3)]
    noise.check_trips(figures, [noise.Stage("receiver", "rise", "out")], 5e-3)

    # left to its feedback, it misses half by 44 mV
    figures = stage_run(tmp_path / "free", noise.Stage("receiver", "rise", "out"))
    assert figures["receiver_rise_out"] == [approx(self_bias_level(), abs=1e-3)]
    with pytest.raises(MeasureError):
        noise.check_trips(figures, [noise.Stage("receiver", "rise", "out")], 5e-3)

    # judged against its own input, as before, it passes 44 mV off half
    stage = noise.Stage("receiver", "rise", "out", trip="in")
    figures = stage_run(tmp_path / "own_input", stage)
    assert figures["receiver_rise_out"] == [approx(self_bias_level(), abs=1e-3)]
    noise.check_trips(figures, [stage], 5e-3)


def test_every_stage_deck_exists_and_leaves_its_control_to_the_generator():
    root = Path(__file__).resolve().parents[1]
    for group in noise.GROUPS:
        text = (root / "bench" / "blocks" / f"{group.deck}.sp").read_text()
        body = "\n".join(text.splitlines()[1:])
        noise.stage_deck(body, group.stages, {noise.stage_key(stage): 1.0 for stage in group.stages})
        assert ".options sparse" in text
    assert ".options sparse" in (root / "bench" / "blocks" / "noise_rx.sp").read_text()


def test_noise_rx_deck_holds_the_dram_rx_receiver_first():
    blocks = Path(__file__).resolve().parents[1] / "bench" / "blocks"

    def first_subcircuit(name):
        lines = [line for line in (blocks / name).read_text().splitlines()[1:]
                 if line.lower().startswith("x") and not line.split()[-1].startswith("pad_")]
        return lines[0]
    assert first_subcircuit("noise_rx.sp") == first_subcircuit("dram_rx.sp") == (
        "xrx dq dqs vref q_rise q_fall vdd 0 dram_rx")


# OPERATING-POINT FALLBACK

def fake_ngspice(monkeypatch, failures, reason="Error"):
    decks = []

    def run(folder, deck, outputs=(), wires=True):
        decks.append(deck)
        if len(decks) <= failures:
            raise mp.SimulationError(f"ngspice failed ({reason})")
        return "x = 1\n", 1.0
    monkeypatch.setattr(mp, "ngspice", run)
    return decks


def test_run_relaxed_repeats_a_short_search_without_its_line(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, 1)
    deck = "title\n.options gminsteps=10 noopiter\nr1 a 0 1\n"
    assert mp.run_relaxed(tmp_path, deck) == ("x = 1\n", 1.0)
    assert decks == [deck, "title\nr1 a 0 1\n"]


def test_run_relaxed_passes_on_other_failures(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, 1)
    with pytest.raises(mp.SimulationError):
        mp.run_relaxed(tmp_path, "title\nr1 a 0 1\n")
    decks = fake_ngspice(monkeypatch, 3)
    with pytest.raises(mp.SimulationError):
        mp.run_relaxed(tmp_path, "title\n.options gminsteps=0\nr1 a 0 1\n")
    assert len(decks) == 3


def test_run_relaxed_repeats_a_time_step_too_small_once_with_the_shunt(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, 1, "Timestep too small")
    assert mp.run_relaxed(tmp_path, "title\nr1 a 0 1\n") == ("x = 1\n", 1.0)
    assert decks == ["title\nr1 a 0 1\n", f"title\n{mp.SHUNT}\nr1 a 0 1\n"]
    decks = fake_ngspice(monkeypatch, 2, "Timestep too small")
    with pytest.raises(mp.SimulationError):
        mp.run_relaxed(tmp_path, "title\nr1 a 0 1\n")
    assert len(decks) == 2


def test_run_relaxed_adds_the_shunt_after_the_title_on_its_third_try(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, 2)
    deck = "title\n.options gminsteps=0\nr1 a 0 1\n"
    assert mp.run_relaxed(tmp_path, deck) == ("x = 1\n", 1.0)
    assert decks == [deck, "title\nr1 a 0 1\n", "title\n.options rshunt=1e9\nr1 a 0 1\n"]


# SUMS AND SENSITIVITIES

def test_quadrature_and_sensitivity_known_answers_and_signs():
    assert noise.quadrature([3.0, 4.0]) == approx(5.0)
    assert noise.sensitivity(147.3, 145.6, 5.0) == approx(-0.17)
    assert noise.sensitivity(145.6, 147.3, 5.0) == approx(0.17)
    for bad in [[], [1.0, np.nan]]:
        with pytest.raises(MeasureError):
            noise.quadrature(bad)
    with pytest.raises(MeasureError):
        noise.sensitivity(1.0, 2.0, 0.0)
    with pytest.raises(MeasureError):
        noise.sensitivity(np.nan, 2.0, 5.0)


def test_step_shortfall_of_a_short_step_and_a_flat_one():
    assert mp.step_shortfall([0.35, 0.6958], 0.7) == approx(0.012, rel=1e-3)
    assert mp.step_shortfall([0.7, 0.3542], 0.35) == approx(0.012, rel=1e-3)
    with pytest.raises(MeasureError):
        mp.step_shortfall([0.7, 0.7], 0.7)
    with pytest.raises(MeasureError):
        mp.step_shortfall([0.35, np.nan], 0.7)


@pytest.mark.parametrize("final", [0.35, -0.35])
def test_fold_tail_ends_at_the_final_value_and_keeps_the_start(final):
    step = final * (1 - 0.054 * np.exp(-np.arange(2048) / 1357.0)) * (1 - np.exp(-np.arange(2048) / 20.0))
    folded = mp.fold_tail(step, final, 1024)
    assert folded[-1] == approx(final, rel=1e-12)
    assert np.array_equal(folded[:1024], step[:1024])
    added = np.diff(folded - step)[1024:]
    assert np.allclose(added, (final - step[-1]) / 1024) and np.sign(added[0]) == np.sign(final)


def test_fold_tail_refuses_a_ramp_that_does_not_fit_or_garbled_samples():
    with pytest.raises(MeasureError):
        mp.fold_tail(np.ones(16), 1.0, 16)
    with pytest.raises(MeasureError):
        mp.fold_tail(np.ones(16), 1.0, 0)
    with pytest.raises(MeasureError):
        mp.fold_tail(np.array([0.0, np.nan, 1.0]), 1.0, 1)


# TERMS

class FakeCorner:
    name = "tt_25c"


def white(path, density):
    frequency = log_grid(noise.SLICER_POINTS)
    path.write_text("".join(f"{f:.9e} {density:.9e}\n" for f in frequency))


def term_inputs(tmp_path, rise, fall):
    folder = tmp_path / "noise_rx"
    folder.mkdir()
    for name, density in [("slicer_rise", rise), ("slicer_fall", fall), ("termination", 2e-10), ("vref", 1e-10)]:
        white(folder / f"noise_{name}.txt", density)
    results = {"noise_rx": mp.Run({}, folder, 0.0)}
    groups = {"dcdl": 0.1, "serializer": 0.05, "predriver": 0.12, "strobe": 0.2, "receiver": 0.09}
    for group in noise.GROUPS:
        results[group.deck] = mp.StageNoise(groups[group.path], len(group.stages), 0.0)
    figures = {"noise_rx": {"slicer_window_ps": [5.0]},
               "supply_steps": {"supply_step_mv": [5.0],
                                "delay_dq_rise_ps_1": [147.0], "delay_dq_rise_ps_2": [145.0],
                                "delay_dq_fall_ps_1": [146.0], "delay_dq_fall_ps_2": [145.0],
                                "delay_strobe_rise_ps_1": [303.0], "delay_strobe_rise_ps_2": [300.0],
                                "delay_strobe_fall_ps_1": [302.0], "delay_strobe_fall_ps_2": [298.0]}}
    return results, figures


@pytest.mark.parametrize("rise, fall", [(40e-9, 30e-9), (30e-9, 40e-9)])
def test_noise_terms_take_the_worse_slicer_and_sum_each_path(tmp_path, rise, fall):
    results, figures = term_inputs(tmp_path, rise, fall)
    values = mp.noise_terms(FakeCorner(), results, figures)
    assert values["noise_slicer_mv"] == approx(1e3 * 40e-9 / np.sqrt(2 * 5 * PS), rel=0.01)
    assert values["noise_termination_mv"] == approx(1e3 * 2e-10 / np.sqrt(2 * 5 * PS), rel=0.01)
    assert values["jitter_dcdl_ps"] == approx(0.1 * np.sqrt(2))
    assert values["jitter_serializer_ps"] == approx(0.05)
    assert values["jitter_predriver_ps"] == approx(0.12)
    assert values["jitter_strobe_ps"] == approx(np.sqrt(0.2 ** 2 + 0.12 ** 2 + 0.09 ** 2))
    assert values["supply_sensitivity_ps_per_mv_dq"] == approx(0.2)
    assert values["supply_sensitivity_ps_per_mv_strobe"] == approx(0.4)
    assert values["jitter_supply_ps"] == approx(noise.SUPPLY_NOISE_MV * np.sqrt(0.2 ** 2 + 0.4 ** 2))
    assert set(values) == set(mp.NOISE_NAMES)


def test_noise_terms_take_the_more_sensitive_edge_either_way(tmp_path):
    results, figures = term_inputs(tmp_path, 40e-9, 30e-9)
    steps = figures["supply_steps"]
    for side in ["1", "2"]:
        steps[f"delay_dq_rise_ps_{side}"], steps[f"delay_dq_fall_ps_{side}"] = (
            steps[f"delay_dq_fall_ps_{side}"], steps[f"delay_dq_rise_ps_{side}"])
    assert mp.noise_terms(FakeCorner(), results, figures)["supply_sensitivity_ps_per_mv_dq"] == approx(0.2)


def test_noise_terms_refuse_a_delay_of_another_edge(tmp_path):
    results, figures = term_inputs(tmp_path, 40e-9, 30e-9)
    figures["supply_steps"]["delay_strobe_fall_ps_1"] = [-20.0]
    with pytest.raises(MeasureError):
        mp.noise_terms(FakeCorner(), results, figures)
    figures["supply_steps"]["delay_strobe_fall_ps_1"] = [600.0]
    with pytest.raises(MeasureError):
        mp.noise_terms(FakeCorner(), results, figures)


def test_noise_terms_fail_without_a_spectrum_or_a_delay(tmp_path):
    results, figures = term_inputs(tmp_path, 40e-9, 30e-9)
    del figures["supply_steps"]["delay_strobe_fall_ps_2"]
    with pytest.raises(mp.SimulationError):
        mp.noise_terms(FakeCorner(), results, figures)
    (tmp_path / "again").mkdir()
    results, figures = term_inputs(tmp_path / "again", 40e-9, 30e-9)
    (results["noise_rx"].folder / "noise_vref.txt").unlink()
    with pytest.raises(MeasureError):
        mp.noise_terms(FakeCorner(), results, figures)
