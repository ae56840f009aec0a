import re
import stat
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import deck  # noqa: E402
import lane  # noqa: E402
import model_params  # noqa: E402
import training  # noqa: E402
from deck import SimulationError  # noqa: E402
from measure import MeasureError  # noqa: E402

UI = deck.UI


# PARAMETER FILES

def test_read_parameters_keeps_values_and_skips_comments(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("# made here\nvdd_v = 0.7\nui_ps = 62.5  # one UI\n\n")
    assert training.read_parameters(path) == {"vdd_v": 0.7, "ui_ps": 62.5}


@pytest.mark.parametrize("text", ["vdd_v = 0.7\nvdd_v = 0.8\n", "vdd_v = fast\n", "vdd_v 0.7\n"])
def test_read_parameters_refuses_repeats_and_garble(tmp_path, text):
    path = tmp_path / "p.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        training.read_parameters(path)


def test_read_parameters_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        training.read_parameters(tmp_path / "none.txt")


# CHANNEL DELAY FROM THE MODEL'S STEP

def step_values(delay_ui, final=0.6, edge_ps=10.0):
    """A linear step of 0.6 UI reaching half its final value delay_ui after the pad's mid crossing."""
    lead_ui = 2 * edge_ps / 0.6 / 4 / 62.5
    t = np.arange(2048) / 16
    middle = delay_ui + lead_ui
    step = np.clip((t - middle) / 0.6 + 0.5, 0, 1) * final
    values = {f"dq_step_t{k:04d}": v for k, v in enumerate(step)}
    values.update(edge_rise_ps=edge_ps, edge_fall_ps=edge_ps, vddq_v=0.7, ui_ps=62.5)
    return values


@pytest.mark.parametrize("delay_ui", [2.0, 2.7])
def test_channel_delay_known_answer(delay_ui):
    assert training.channel_delay(step_values(delay_ui)) == pytest.approx(delay_ui * UI, abs=0.05e-12)


def test_channel_delay_does_not_scale_with_the_final_value():
    assert training.channel_delay(step_values(2.0, final=0.3)) == pytest.approx(2.0 * UI, abs=0.05e-12)


def test_channel_delay_takes_off_half_the_ramp():
    slow = training.channel_delay(step_values(2.0, edge_ps=20.0))
    assert slow == pytest.approx(2.0 * UI, abs=0.05e-12)


@pytest.mark.parametrize("final", [0.0, -0.5])
def test_channel_delay_of_a_dead_or_inverted_step_fails(final):
    values = step_values(2.0)
    for key in [k for k in values if k.startswith("dq_step_t")]:
        values[key] = final * values[key] if final else 0.0
    with pytest.raises(MeasureError):
        training.channel_delay(values)


def test_channel_delay_without_a_step_fails():
    with pytest.raises(MeasureError):
        training.channel_delay({"edge_rise_ps": 10.0, "edge_fall_ps": 10.0})


# THE HARNESS

HARNESS_TEXT = """zq_pu = {zq}
zq_pd = {zq}
main_pu = 31
main_pd = 29
calibration_main_pu = 40
calibration_main_pd = 38
calibration_ffe_p = 0
dcdl0 = 33
dcdl1 = 19
dcdl2 = 49
dcdl3 = 27
dcdl4 = 106
dcc = 6
ffe_p = {ffe}
training_us = 20.8
train_done = {done}
train_fail = {fail}
fail_step = {step}
status = 21
model_duty_pct = 49.9
model_duty_pct = 50.1
model_eye_height_mv = 124.7
"""


def fake_harness(tmp_path, monkeypatch, zq=40, done=1, fail=0, step=0, drop=None, exit_code=0):
    text = HARNESS_TEXT
    if drop:
        text = "".join(line + "\n" for line in text.splitlines() if not line.startswith(drop))
    script = tmp_path / "Vharness"
    # the fake prints the FFE_P it was given, as the harness does
    body = text.replace("{ffe}", "$ffe").format(zq=zq, done=done, fail=fail, step=step)
    script.write_text("#!/bin/sh\nfor a in \"$@\"; do case $a in +ffe=*) ffe=${a#+ffe=};; esac; done\n"
                      f"cat <<EOF\n{body}EOF\nexit {exit_code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(training, "HARNESS", script)
    return script


def test_harness_run_reads_every_value_in_order(tmp_path, monkeypatch):
    fake_harness(tmp_path, monkeypatch)
    figures = training.harness_run(tmp_path, tmp_path / "p.txt", 9)
    assert figures["model_duty_pct"] == [49.9, 50.1]
    codes = training.model_codes(figures)
    assert (codes.dcdl, codes.dcdl4, codes.dcc, codes.zq_pu, codes.zq_pd, codes.main_pu, codes.main_pd,
            codes.ffe) == ([33, 19, 49, 27], 106, 6, 40, 40, 31, 29, 9)


def test_model_codes_while_calibrating_take_the_driver_codes_with_ffe_off(tmp_path, monkeypatch):
    fake_harness(tmp_path, monkeypatch)
    codes = training.model_codes(training.harness_run(tmp_path, tmp_path / "p.txt", 9), calibration=True)
    assert (codes.dcdl4, codes.zq_pu, codes.main_pu, codes.main_pd, codes.ffe) == (106, 40, 40, 38, 0)


@pytest.mark.parametrize("drop", ["main_pd", "calibration_main_pu", "calibration_ffe_p"])
def test_harness_run_fails_without_a_driver_code(tmp_path, monkeypatch, drop):
    fake_harness(tmp_path, monkeypatch, drop=drop)
    with pytest.raises(SimulationError):
        training.harness_run(tmp_path, tmp_path / "p.txt", 9)


def test_harness_run_fails_on_a_missing_figure(tmp_path, monkeypatch):
    fake_harness(tmp_path, monkeypatch, drop="dcdl4")
    with pytest.raises(SimulationError):
        training.harness_run(tmp_path, tmp_path / "p.txt", 9)


def test_harness_run_fails_on_its_exit_code(tmp_path, monkeypatch):
    fake_harness(tmp_path, monkeypatch, exit_code=1)
    with pytest.raises(SimulationError):
        training.harness_run(tmp_path, tmp_path / "p.txt", 9)


def test_harness_run_fails_without_the_harness(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "HARNESS", tmp_path / "none")
    with pytest.raises(SimulationError):
        training.harness_run(tmp_path, tmp_path / "p.txt", 9)


def test_train_on_model_stops_on_train_fail(tmp_path, monkeypatch):
    fake_harness(tmp_path, monkeypatch, done=0, fail=1, step=2)
    monkeypatch.setattr(training, "ffe_setting", lambda values, units: 9)
    with pytest.raises(SimulationError, match="step 2"):
        training.train_on_model(tmp_path, 1, {}, tmp_path / "p.txt")


def test_train_on_model_retrains_with_the_units_zq_enables(tmp_path, monkeypatch):
    fake_harness(tmp_path, monkeypatch, zq=36)
    asked = []

    def setting(values, units):
        asked.append(units)
        return 9 if units == training.UNITS_GUESS else 8
    monkeypatch.setattr(training, "ffe_setting", setting)
    codes, _ = training.train_on_model(tmp_path, 1, {}, tmp_path / "p.txt")
    assert codes.ffe == 8
    assert asked == [training.UNITS_GUESS, 36, 36]


# VREF FROM THE TRAINED DRIVER

class FakeCorner:
    name, vdd, vddq = "tt_25c", 0.7, 0.7

    def head(self, title, seed):
        return title + "\n"


@pytest.mark.parametrize("low, high, expected", [(0.35, 0.69, 0.52), (0.30, 0.70, 0.50)])
def test_dram_vref_is_the_mean_of_the_levels(monkeypatch, low, high, expected):
    monkeypatch.setattr(lane, "simulate", lambda corner, name, deck: ({"far_low": low, "far_high": high}, None))
    assert lane.dram_vref(FakeCorner(), deck.Codes()) == pytest.approx(expected)


@pytest.mark.parametrize("figures", [{"far_low": 0.69, "far_high": 0.35}, {"far_low": 0.35},
                                     {"far_low": 0.35, "far_high": 0.9}])
def test_dram_vref_refuses_swapped_missing_or_impossible_levels(monkeypatch, figures):
    monkeypatch.setattr(lane, "simulate", lambda corner, name, deck: (figures, None))
    with pytest.raises(MeasureError):
        lane.dram_vref(FakeCorner(), deck.Codes())


# DRIVER CHECKS

def driver_deck(monkeypatch, check, codes):
    """The deck that a driver check writes, and the codes on its driver's pins."""
    decks = []

    def fake(corner, name, deck):
        decks.append(deck)
        return {"pullup_current": 0.0035, "pulldown_current": -0.011}, None
    monkeypatch.setattr(lane, "simulate", fake)
    check(FakeCorner(), codes, 1)
    levels = dict(re.findall(r"(?m)^v(\w+) \w+ 0 dc ([-0-9.e]+)$", decks[0]))
    pins = [sum(int(float(levels[f"{bus}{bit}"]) > 0) << bit for bit in range(width))
            for bus, width in (("pu", 6), ("pd", 6), ("ffe", 4))]
    return decks[0], pins


def test_train_checks_run_the_driver_on_its_codes_while_calibrating_and_in_mission(monkeypatch, tmp_path):
    fake_harness(tmp_path, monkeypatch)
    figures = training.harness_run(tmp_path, tmp_path / "p.txt", 9)
    asked = {}
    monkeypatch.setattr(lane, "zq_check", lambda corner, codes, seed, name="zq_check":
                        asked.setdefault(name, (codes.main_pu, codes.main_pd, codes.ffe)))
    results = {"model_seed1": {"figures": figures, "codes": training.model_codes(figures)}}
    for job in lane.train_checks(FakeCorner(), 1)[:2]:
        job.work(results)
    assert asked == {"zq_check": (40, 38, 0), "mission_check": (31, 29, 9)}


def test_mission_check_runs_the_driver_on_its_trained_codes(monkeypatch):
    codes = deck.Codes()
    codes.zq_pu, codes.zq_pd, codes.main_pu, codes.main_pd, codes.ffe = 40, 38, 31, 29, 9
    text, pins = driver_deck(monkeypatch, lambda *args: lane.zq_check(*args, 'mission_check'), codes)
    assert pins == [31, 29, 9]
    # every main and post-cursor leg pulls up for the first operating point and down for the second
    first, second = text.split("\nop\n")[:2]
    for node in ["dp", "dn", "dpp", "dnp"]:
        assert f"alter v{node} dc = 0.7" in first
        assert f"alter v{node} dc = 0" in second


def test_code_sources_put_zq_codes_on_the_strobe_and_main_codes_on_the_dq_driver():
    codes = deck.Codes()
    codes.zq_pu, codes.zq_pd, codes.main_pu, codes.main_pd, codes.ffe = 40, 38, 31, 29, 9
    levels = dict(re.findall(r"(?m)^v(\w+) \w+ 0 dc ([-0-9.e]+)$", deck.code_sources(FakeCorner(), codes)))

    def code(bus, width):
        return sum(int(float(levels[f"{bus}{bit}"]) > 0) << bit for bit in range(width))
    assert [code(bus, width) for bus, width in [("pu", 6), ("pd", 6), ("ffe", 4), ("spu", 6), ("spd", 6)]] \
        == [31, 29, 9, 40, 38]


# MODEL ERROR AT EACH BOUNDARY

def test_boundary_errors_take_out_the_common_move_and_the_table(monkeypatch, capsys):
    table = {f"dcdl_delay_ps_c{k:02d}": 40.0 + 0.5 * k for k in range(64)}
    mid = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-12
    monkeypatch.setattr(lane, "rise_offsets", lambda *args: mid)
    monkeypatch.setattr(lane, "frame_figures", lambda *args: None)
    codes = deck.Codes()
    codes.dcdl = [34, 30, 32, 32]          # the table moves b0 by +1 ps and b1 by -1 ps
    # every edge 5 ps later, b0 and b1 as the table says, b3 1 ps further than predicted
    offsets = mid + 5e-12 + np.array([1.0, -1.0, 0.0, 1.0]) * 1e-12
    lane.boundary_error_prints(1, table, codes, {"pattern": (None, None, None, None)}, offsets)
    printed = dict(re.findall(r"(?m)^model_boundary_error_ps_b(\d) = ([-0-9.]+)$", capsys.readouterr().out))
    errors = [float(printed[str(k)]) for k in range(4)]
    assert errors == pytest.approx([-0.25, -0.25, -0.25, 0.75], abs=1e-4)


def test_seed_jobs_put_the_clock_up_and_pattern_runs_first(monkeypatch, tmp_path):
    listed = []

    def fake_jobs(corner, seed, folder, clock_up=None):
        tag = f"_seed{seed}"
        jobs = [] if clock_up else [model_params.Job("clock_up" + tag, None)]
        return jobs + [model_params.Job(name + tag, None) for name in ("dcdl", "pattern", "monitor")]

    monkeypatch.setattr(model_params, "parameter_jobs", fake_jobs)
    monkeypatch.setattr(model_params, "run_jobs", lambda jobs: listed.extend(job.name for job in jobs))
    corner = SimpleNamespace(folder=tmp_path)
    lane.seed_jobs(corner, [1, 10], lambda corner, seed: [model_params.Job(f"check_seed{seed}", None)])
    assert listed[:3] == ["clock_up_seed1", "pattern_seed1", "pattern_seed10"]
    assert listed[3:] == ["dcdl_seed1", "monitor_seed1", "model_seed1", "check_seed1",
                          "dcdl_seed10", "monitor_seed10", "model_seed10", "check_seed10"]
