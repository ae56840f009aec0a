import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from pytest import approx

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests"))
import deck  # noqa: E402
import lane  # noqa: E402
import rails  # noqa: E402
import test_lane  # noqa: E402
from measure import MeasureError, prbs7  # noqa: E402

PS = 1e-12
UI = deck.UI


# RAIL SWINGS

def sine_rails(t, amplitudes):
    return {record: level + amplitude * np.sin(2 * np.pi * t / period)
            for (record, level, period), amplitude in zip([("v(vddq_die)", 0.665, 170 * PS),
                                                           ("v(vss_die)", 0.0, 230 * PS),
                                                           ("v(vdd_core)", 0.665, 310 * PS),
                                                           ("v(vss_core)", 0.0, 410 * PS)], amplitudes)}


def test_rail_swings_known_sines():
    t = np.arange(0, 20e-9, 0.25 * PS)
    swings = rails.rail_swings(t, sine_rails(t, [0.020, 0.015, 0.008, 0.004]), 1e-9, 19e-9)
    assert swings["vddq_die"] == approx(40.0, abs=0.01)
    assert swings["vss_die"] == approx(30.0, abs=0.01)
    assert swings["vdd_core"] == approx(16.0, abs=0.01)
    assert swings["vss_core"] == approx(8.0, abs=0.01)
    # the two grounds at unrelated periods swing against each other by close to the sum of their swings
    assert 30.0 < swings["vss_die_to_core"] <= 38.0 + 1e-9


def test_rail_swings_grounds_in_step_cancel():
    t = np.arange(0, 10e-9, 0.25 * PS)
    wave = sine_rails(t, [0.02, 0.01, 0.01, 0.01])
    wave["v(vss_core)"] = wave["v(vss_die)"].copy()
    assert rails.rail_swings(t, wave, 0, 10e-9)["vss_die_to_core"] == approx(0.0, abs=1e-9)
    wave["v(vss_core)"] = -wave["v(vss_die)"]
    assert rails.rail_swings(t, wave, 0, 10e-9)["vss_die_to_core"] == approx(40.0, abs=0.01)


def test_rail_swings_only_inside_the_window():
    t = np.arange(0, 10e-9, 0.25 * PS)
    wave = sine_rails(t, [0.01, 0.01, 0.01, 0.01])
    wave["v(vdd_core)"] = wave["v(vdd_core)"] + 0.1 * (t < 2e-9)
    assert rails.rail_swings(t, wave, 2e-9, 10e-9)["vdd_core"] == approx(20.0, abs=0.01)
    assert rails.rail_swings(t, wave, 0, 10e-9)["vdd_core"] > 100.0


def test_rail_swings_missing_or_garbled_input_fails():
    t = np.arange(0, 10e-9, 0.25 * PS)
    for record in rails.RAILS:
        wave = sine_rails(t, [0.01] * 4)
        del wave[record]
        with pytest.raises(MeasureError):
            rails.rail_swings(t, wave, 0, 10e-9)
    wave = sine_rails(t, [0.01] * 4)
    wave["v(vss_core)"][100] = np.nan
    with pytest.raises(MeasureError):
        rails.rail_swings(t, wave, 0, 10e-9)
    wave = sine_rails(t, [0.01] * 4)
    wave["v(vss_die)"] = wave["v(vss_die)"][:-5]
    with pytest.raises(MeasureError):
        rails.rail_swings(t, wave, 0, 10e-9)
    with pytest.raises(MeasureError):
        rails.rail_swings(t, sine_rails(t, [0.01] * 4), 20e-9, 30e-9)


# EDGES

T0 = 1.3e-9


def edge_times(bits, error):
    """Rising and falling crossing times of bits sent at T0 + n UI, each moved by error(n, rising)."""
    rises, falls = [], []
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            rising = bits[n] > bits[n - 1]
            (rises if rising else falls).append(T0 + n * UI + error(n, rising))
    return np.array(rises), np.array(falls)


@pytest.mark.parametrize("guess", [0.0, 2.6 * UI, -3.3 * UI])
def test_label_edges_finds_every_boundary(guess):
    bits = prbs7(120)
    rises, falls = edge_times(bits, lambda n, rising: 0.3 * UI + (2 * PS if rising else -2 * PS))
    times, boundaries, rising = rails.label_edges(rises, falls, bits, T0 + guess, UI)
    order = np.argsort(times)
    expected = [n for n in range(1, len(bits)) if bits[n] != bits[n - 1]]
    assert list(boundaries[order]) == expected
    assert list(rising[order]) == [bits[n] == 1 for n in expected]


def test_label_edges_wrong_polarity_or_garble_fails():
    bits = prbs7(120)
    rises, falls = edge_times(bits, lambda n, rising: 0.0)
    with pytest.raises(MeasureError):
        rails.label_edges(falls, rises, bits, T0, UI)
    # an extra crossing between two boundaries
    with pytest.raises(MeasureError):
        rails.label_edges(np.append(rises, rises[5] + 0.2 * UI), np.append(falls, rises[5] + 0.1 * UI), bits, T0, UI)
    # a change of the bits with no crossing
    with pytest.raises(MeasureError):
        rails.label_edges(np.delete(rises, 10), falls, bits, T0, UI)
    with pytest.raises(MeasureError):
        rails.label_edges([], [], bits, T0, UI)
    with pytest.raises(MeasureError):
        rails.label_edges(np.append(rises, np.nan), falls, bits, T0, UI)
    # beyond the bits sent
    with pytest.raises(MeasureError):
        rails.label_edges(rises + 8 * UI, falls + 8 * UI, bits[:60], T0, UI)


def wander(amplitude, period=13.7):
    return lambda n, rising: amplitude * np.sin(2 * np.pi * n / period)


def spread(bits, error, history):
    rises, falls = edge_times(bits, error)
    times, boundaries, rising = rails.label_edges(rises, falls, bits, T0, UI)
    return rails.equal_edge_spread(times, boundaries, rising, bits, UI, history)


@pytest.mark.parametrize("amplitude", [1.0 * PS, 2.0 * PS])
def test_equal_edge_spread_known_wander_on_a_strobe(amplitude):
    bits = [n % 2 for n in range(400)]
    rms, pp = spread(bits, wander(amplitude), 0)
    assert rms == approx(amplitude / np.sqrt(2), rel=0.05)
    assert pp == approx(2 * amplitude, rel=0.03)


def test_equal_edge_spread_removes_duty_quadrature_and_short_isi():
    # every UI of the period, each polarity and the last three bits move the edge; none of it is spread
    bits = prbs7(1000)
    slot = [0.0, 3 * PS, -2 * PS, 1 * PS]

    def deterministic(n, rising):
        history = bits[n - 4] * 1.5 * PS - bits[n - 3] * 0.7 * PS + bits[n - 2] * 2.2 * PS
        return slot[n % 4] + (4 * PS if rising else -4 * PS) + history

    rms, pp = spread(bits, deterministic, 3)
    assert rms == approx(0.0, abs=1e-16) and pp == approx(0.0, abs=1e-16)
    # with two bits of history the third bit back is left in the spread
    rms, _ = spread(bits, deterministic, 2)
    assert rms > 0.2 * PS
    # a wander on top is found whatever the edges' other terms
    rms, pp = spread(bits, lambda n, rising: deterministic(n, rising) + wander(1.5 * PS)(n, rising), 3)
    assert rms == approx(1.5 * PS / np.sqrt(2), rel=0.15)
    assert 2.0 * PS < pp <= 3.0 * PS


@pytest.mark.parametrize("wide_rising", [True, False])
def test_equal_edge_spread_takes_the_widest_group_in_either_order(wide_rising):
    bits = [n % 2 for n in range(400)]

    def one_polarity(n, rising):
        amplitude = 2 * PS if rising == wide_rising else 0.5 * PS
        return amplitude * np.sin(2 * np.pi * n / 13.7)

    rms, pp = spread(bits, one_polarity, 0)
    assert pp == approx(4 * PS, rel=0.03)
    assert rms == approx(np.sqrt((2 ** 2 + 0.5 ** 2) / 4) * PS, rel=0.05)


def test_equal_edge_spread_too_few_edges_fails():
    bits = prbs7(40)
    with pytest.raises(MeasureError):
        spread(bits, wander(1 * PS), 3)
    with pytest.raises(MeasureError):
        rails.equal_edge_spread([1e-9, 2e-9], [1, 2, 3], [True, False], [0, 1, 0, 1], UI, 0)


def test_pad_jitter_on_a_waveform():
    # a strobe from 0.45 to 0.70 V with a 1.5 ps sine wander, crossing 0.575 V
    t = np.arange(0, 30e-9, 0.25 * PS)
    v = test_lane.strobe_wave(t, 300 * PS, 1.5 * PS)
    bits = [n % 2 for n in range(500)]
    rms, pp = rails.pad_jitter(t, v, 0.575, bits, 300 * PS - UI, UI, 0, 2e-9, 28e-9)
    assert rms == approx(1.5 * PS / np.sqrt(2), rel=0.05)
    assert pp == approx(3.0 * PS, rel=0.03)
    # a level above the swing gives no crossings
    with pytest.raises(MeasureError):
        rails.pad_jitter(t, v, 0.8, bits, 300 * PS - UI, UI, 0, 2e-9, 28e-9)


# ENERGY BY BLOCK

VDD, VDDQ = 0.70, 0.72
CURRENTS = {"i(vvdd_clk)": -1.3e-3, "i(vvdd_ser)": -0.9e-3, "i(vvdd_pre)": -0.5e-3, "i(vvdd_drv)": -0.7e-3,
            "i(vam_dq)": 3.0e-3, "i(vterm_dq)": -2.5e-3, "i(vvdd_clk_dqs)": -0.6e-3, "i(vvdd_ser_dqs)": -0.5e-3,
            "i(vvdd_dqs)": -0.4e-3, "i(vam_dqs)": 2.0e-3, "i(vvdd_mon)": -0.1e-3}
LEVELS = {"v(vddq_dq)": 0.69, "v(vddq_dqs)": 0.68, "v(dqs_far)": VDDQ - 0.045, "v(dqs_c_far)": VDDQ - 0.045}
BLOCK_POWERS = {"clock": VDD * 1.3e-3, "serializer": VDD * 0.9e-3, "predriver": VDD * 0.5e-3,
                "driver": VDD * 0.7e-3 + 0.69 * 3.0e-3 + VDDQ * 2.5e-3,
                "strobe": VDD * (0.6e-3 + 0.5e-3 + 0.4e-3) + 0.68 * 2.0e-3 + VDDQ * 2 * 0.9e-3,
                "monitor": VDD * 0.1e-3}


def energy_wave(t):
    wave = {record: np.full_like(t, value) for record, value in {**CURRENTS, **LEVELS}.items()}
    # a burst outside the window that must not count
    wave["i(vvdd_ser)"] = wave["i(vvdd_ser)"] - 0.05 * (t < 0.5e-9)
    return wave


def block_energy(wave, t):
    return rails.energy_by_block(t, wave, VDD, VDDQ, 50.0, 1e-9, 1e-9 + 100 * UI, 100)


def test_energy_by_block_known_draws():
    t = np.arange(0, 10e-9, 1 * PS)
    energy = block_energy(energy_wave(t), t)
    for block, power in BLOCK_POWERS.items():
        assert energy[block] == approx(power * UI * 1e12, rel=1e-6), block
    total = sum(BLOCK_POWERS.values())
    assert energy["total"] == approx(total * UI * 1e12, rel=1e-6)
    assert energy["strobe_share_pct"] == approx(100 * BLOCK_POWERS["strobe"] / total, rel=1e-6)


@pytest.mark.parametrize("record, block", [("i(vvdd_clk)", "clock"), ("i(vvdd_ser)", "serializer"),
                                           ("i(vvdd_pre)", "predriver"), ("i(vvdd_drv)", "driver"),
                                           ("i(vam_dq)", "driver"), ("i(vterm_dq)", "driver"),
                                           ("i(vvdd_clk_dqs)", "strobe"), ("i(vvdd_ser_dqs)", "strobe"),
                                           ("i(vvdd_dqs)", "strobe"), ("i(vam_dqs)", "strobe"),
                                           ("i(vvdd_mon)", "monitor")])
def test_energy_by_block_each_rail_in_its_own_block_once(record, block):
    t = np.arange(0, 10e-9, 1 * PS)
    wave = energy_wave(t)
    wave[record] = 2 * wave[record]
    energy = block_energy(wave, t)
    extra = {"i(vam_dq)": 0.69, "i(vam_dqs)": 0.68, "i(vterm_dq)": VDDQ}.get(record, VDD) * abs(CURRENTS[record])
    for other, power in BLOCK_POWERS.items():
        expected = power + (extra if other == block else 0.0)
        assert energy[other] == approx(expected * UI * 1e12, rel=1e-6), other


def test_energy_by_block_reversed_or_missing_fails():
    t = np.arange(0, 10e-9, 1 * PS)
    wave = energy_wave(t)
    wave["i(vvdd_ser)"] = -wave["i(vvdd_ser)"]
    with pytest.raises(MeasureError):
        block_energy(wave, t)
    for record in list(CURRENTS) + list(LEVELS):
        wave = energy_wave(t)
        del wave[record]
        with pytest.raises(MeasureError):
            block_energy(wave, t)
    wave = energy_wave(t)
    wave["i(vvdd_pre)"][2000] = np.inf
    with pytest.raises(MeasureError):
        block_energy(wave, t)


# THE LANE'S PRINTS ON A KNOWN RUN

def known_lane_run():
    t, wave, sent = test_lane.lane_run(5 * PS)
    ctx = test_lane.LANE_CONTEXT
    wave["v(dqs_far)"] = test_lane.strobe_wave(t, 100 * PS + ctx["channel_delay"], test_lane.STROBE_WANDER)
    wave["v(dqs_c_far)"] = wave["v(dqs_far)"][::-1].copy()
    result = lane.lane_figures(test_lane.LANE_CORNER, "lane", t, wave, ctx, sent, test_lane.LANE_WORDS)
    return result


def test_lane_rail_figures_known_run(capsys):
    result = known_lane_run()
    lane.rail_prints(test_lane.LANE_CORNER, result)
    printed = {name: float(value) for name, value in
               re.findall(r"(?m)^([a-z_0-9]+) = (\S+)$", capsys.readouterr().out)}
    for record, name in rails.RAILS.items():
        assert printed[f"rail_pp_mv_{name}"] == approx(2e3 * test_lane.RAIL_SINES[record][1], rel=0.01)
    # the strobe wanders by a sine at both pads, and the DQ edges of the run are exactly placed
    for pad in ["dqs_pad", "dqs_far"]:
        assert printed[f"edge_spread_rms_ps_{pad}"] == approx(test_lane.STROBE_WANDER / PS / np.sqrt(2), rel=0.1)
        assert printed[f"edge_spread_pp_ps_{pad}"] == approx(2 * test_lane.STROBE_WANDER / PS, rel=0.05)
    for pad in ["dq_pad", "dq_far"]:
        assert printed[f"edge_spread_pp_ps_{pad}"] == approx(0.0, abs=1e-3)
    assert printed["energy_pj_per_bit_monitor"] == approx(0.70 * 0.05e-3 * UI * 1e12, rel=1e-3)
    blocks = ["clock", "serializer", "predriver", "driver", "strobe", "monitor"]
    assert printed["energy_pj_per_bit_total"] == approx(sum(printed[f"energy_pj_per_bit_{b}"] for b in blocks),
                                                        rel=1e-3)
    assert 0 < printed["strobe_energy_share_pct"] < 100


def test_lane_rail_figures_without_the_strobe_fails():
    result = known_lane_run()
    # the strobe's far pad standing still has no edges to time
    t, wave = result["rails_input"][:2]
    wave["v(dqs_far)"] = np.full_like(t, 0.675)
    with pytest.raises(MeasureError):
        lane.rail_figures(test_lane.LANE_CORNER, *result["rails_input"])


# THE CORE ON ITS PACKAGE, IN NGSPICE

def core_run(tmp_path, ideal):
    """Settled die rails with 10 mA on the DQ clock rail, 5 mA on its serializer and 10 mA on the strobe."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    corner = SimpleNamespace(vdd=0.70, vddq=0.70)
    text = "core package\n.param rscale=1 cscale=1\n"
    text += "".join(f".include {ROOT / path}\n" for path in deck.CHANNEL)
    text += deck.supplies(corner, ideal_rails=ideal)
    text += f"rclk vdd_clk {deck.CORE_GROUND} 70\nrser vdd_ser {deck.CORE_GROUND} 140\n"
    text += f"rdqs vdd_dqs {deck.CORE_GROUND} 70\n"
    text += ".tran 10p 30n 0 10p uic\n.control\nrun\n"
    for name, node in [("vdd_core", "v(vdd_core)"), ("vss_core", "v(vss_core)"), ("clk", "i(vvdd_clk)")]:
        text += f"meas tran {name} avg {node} from=25n to=30n\n"
    text += ".endc\n.end\n"
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}


def test_core_package_carries_the_byte(tmp_path):
    figures = core_run(tmp_path, ideal=False)
    # 10 mA and 5 mA of the DQ's rails, seven times again for the byte's other DQ, and the strobe's 10 mA,
    # through four VDD balls of 110 mohm and back through the die's VSS grid, four core and six VSS balls
    rail = figures["vdd_core"] - figures["vss_core"]
    current = rail * (8 * (1 / 70 + 1 / 140) + 1 / 70)
    assert figures["vss_core"] == approx(current * 0.11 / 10, rel=0.02)
    assert 0.70 - figures["vdd_core"] == approx(current * 0.11 / 4, rel=0.02)
    # the clock rail's ammeter reads the draw as ngspice gives a supply: negative
    assert figures["clk"] == approx(-rail / 70, rel=1e-3)


def test_core_on_ideal_rails_stands_still(tmp_path):
    figures = core_run(tmp_path, ideal=True)
    assert figures["vss_core"] == approx(0.0, abs=1e-9)
    assert figures["vdd_core"] == approx(0.70, abs=1e-9)


def test_core_blocks_sit_on_the_core_ground():
    text = deck.part_instances(deck.PARTS).replace("\n+", "")
    lines = {line.split()[0]: line.split() for line in text.splitlines()}
    assert lines["xdrv"][-2] == deck.CORE_GROUND            # the legs' predriver gates; VSS of the legs before
    assert lines["xdrv"][-4] == "vss_die"
    assert lines["xtx"][-2] == deck.CORE_GROUND
    assert lines["xdqs"][-3] == deck.CORE_GROUND and lines["xdqs"][-4] == "vss_die"
    assert lines["xtap"][3] == lines["xtap"][6] == deck.CORE_GROUND
    # the DRAM is its own die on the board's ground
    assert lines["xdram"][-2] == "0"
    supplies = deck.supplies(SimpleNamespace(vdd=0.7, vddq=0.7))
    for rail in deck.CORE_RAILS:
        assert re.search(rf"(?m)^v{rail} {rail} vdd_core pwl", supplies), rail
    assert re.search(r"(?m)^vvdd_dram vdd_dram 0 pwl", supplies)
    assert re.search(r"(?m)^xcore vdd_board 0 vdd_core vss_core core_package$", supplies)
