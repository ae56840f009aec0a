import sys
from pathlib import Path

import pytest
from pytest import approx

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import deck  # noqa: E402
import patterns  # noqa: E402
from frame_agreement import (  # noqa: E402
    PATTERNS,
    Agreement,
    frame_agreement,
    lsb_reading,
    print_agreement,
    worst_error,
)
from harness_run import figures  # noqa: E402
from harness_run import run as run_harness  # noqa: E402
from measure import MeasureError  # noqa: E402


UI = 62.5
VDDQ = 0.7
TERM = 50
SYNTHETIC_LOW = 0.28                 # dac_low_v of the synthetic lane
SYNTHETIC_LSB = 0.6 * VDDQ / 512     # V


# SYNTHETIC TRANSFER
# 0.2 V at code 0 and 1 mV a code, so a pad voltage reads as whole millivolts above 0.2 V

def transfer(lsb_mv=1.0, offset_mv=0.0, errors=None):
    values = {"dac_low_v": 0.2, "dac_lsb_mv": lsb_mv, "cmp_offset_mv": offset_mv}
    for n in range(9):
        values[f"dac_bit_error_lsb_b{n}"] = (errors or {}).get(n, 0.0)
    return values


def test_pad_voltage_reads_its_millivolts_above_code_0():
    assert lsb_reading(0.3, transfer()) == approx(100, abs=1e-9)
    assert lsb_reading(0.3004, transfer()) == approx(100.4, abs=1e-9)


def test_a_doubled_lsb_misses_the_known_answer():
    doubled = lsb_reading(0.3, transfer(lsb_mv=2.0))
    assert doubled == approx(50, abs=1e-9)
    assert doubled != approx(100, abs=0.5)


@pytest.mark.parametrize("offset_mv, expected", [(5.0, 95.0), (-5.0, 105.0)])
def test_comparator_offset_moves_the_trip_point(offset_mv, expected):
    # a positive offset trips the comparator above the reference, so the pad reads lower
    assert lsb_reading(0.3, transfer(offset_mv=offset_mv)) == approx(expected, abs=1e-9)


def test_bit_error_sets_the_step_it_closes():
    # bit 8 half an LSB light: code 256 sits at 255.5 mV, so the step from 255 is 0.5 mV
    values = transfer(errors={8: -0.5})
    assert lsb_reading(0.2 + 0.25525, values) == approx(255.5, abs=1e-9)
    assert lsb_reading(0.2 + 0.2560, values) == approx(256.5, abs=1e-9)
    assert lsb_reading(0.2 + 0.1, values) == approx(100, abs=1e-9)


@pytest.mark.parametrize("volts, expected", [(0.197, -3.0), (0.2 + 0.515, 515.0)])
def test_reading_goes_on_at_the_mean_step_beyond_the_r2r(volts, expected):
    assert lsb_reading(volts, transfer()) == approx(expected, abs=1e-9)


def test_a_falling_r2r_fails():
    with pytest.raises(MeasureError, match="falls from code 255"):
        lsb_reading(0.3, transfer(errors={8: -1.5}))


@pytest.mark.parametrize("name", ["dac_low_v", "dac_lsb_mv", "cmp_offset_mv", "dac_bit_error_lsb_b4"])
def test_missing_parameter_fails(name):
    values = transfer()
    del values[name]
    with pytest.raises(MeasureError, match=name):
        lsb_reading(0.3, values)


@pytest.mark.parametrize("garbled", ["0.8", float("nan"), None, True])
def test_garbled_parameter_fails(garbled):
    with pytest.raises(MeasureError, match="dac_lsb_mv"):
        lsb_reading(0.3, {**transfer(), "dac_lsb_mv": garbled})


def test_zero_lsb_fails():
    with pytest.raises(MeasureError, match="dac_lsb_mv"):
        lsb_reading(0.3, transfer(lsb_mv=0.0))


# AGREEMENT

def test_check_frames_are_the_train_bench_frames():
    assert PATTERNS == patterns.CHECK_PATTERNS


def inputs(model_lsb):
    """Transistor frames at 0.2 V + 1 mV a pattern, and the model's LSB figures."""
    near = {pattern: 0.2 + 0.001 * (n + 1) for n, pattern in enumerate(PATTERNS)}
    figures = {f"model_frame_lsb_{pattern}": model_lsb[n] for n, pattern in enumerate(PATTERNS)}
    figures.update({f"model_frame_v_{pattern}": 0.5 for pattern in PATTERNS})
    return near, figures


def test_error_is_the_model_less_the_transistors():
    near, figures = inputs([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    figures["model_frame_lsb_01100110"] = 4.25
    rows = frame_agreement(near, figures, transfer())
    assert list(rows) == PATTERNS
    assert rows["01100110"] == approx(Agreement(4.0, 4.25, 0.25), abs=1e-9)
    assert rows["11111111"] == approx(Agreement(2.0, 2.0, 0.0), abs=1e-9)


def test_transistor_frames_use_the_model_transfer():
    near, figures = inputs([0.0] * 6)
    rows = frame_agreement(near, figures, transfer(lsb_mv=0.5, offset_mv=1.0))
    # 3 mV above code 0, 1 mV of it the comparator's, at 0.5 mV an LSB
    assert rows["11001100"].transistors == approx(4.0, abs=1e-9)
    assert rows["11001100"].error == approx(-4.0, abs=1e-9)


@pytest.mark.parametrize("errors, worst", [((1.5, -2.0), -2.0), ((-2.0, 1.5), -2.0),
                                           ((2.0, -1.5), 2.0), ((-1.5, 2.0), 2.0)])
def test_worst_error_in_both_orders(errors, worst, capsys):
    near, figures = inputs([n + 1.0 for n in range(6)])
    figures["model_frame_lsb_11001100"] += errors[0]
    figures["model_frame_lsb_10011001"] += errors[1]
    rows = frame_agreement(near, figures, transfer())
    assert worst_error(rows) == approx(worst, abs=1e-9)
    assert print_agreement(rows) == approx(abs(worst), abs=1e-9)
    assert f"dr13_frame_error_lsb_worst = {abs(worst):.4f}" in capsys.readouterr().out


def test_printed_lines_are_figures(capsys):
    near, figures = inputs([1.0, 2.0, 3.0, 4.0, 5.0, 6.5])
    print_agreement(frame_agreement(near, figures, transfer()))
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 * len(PATTERNS) + 1
    printed = {}
    for line in lines:
        match = deck.FIGURE.match(line)
        assert match, line
        printed[match[1]] = float(match[2])
    assert printed["dr13_frame_lsb_model_10011001"] == 6.5
    assert printed["dr13_frame_lsb_tx_10011001"] == 6.0
    assert printed["dr13_frame_error_lsb_10011001"] == 0.5
    assert printed["dr13_frame_error_lsb_worst"] == 0.5


def test_missing_pattern_fails():
    near, figures = inputs([1.0] * 6)
    del near["00110011"]
    with pytest.raises(MeasureError, match="00110011"):
        frame_agreement(near, figures, transfer())


def test_missing_figure_fails():
    near, figures = inputs([1.0] * 6)
    del figures["model_frame_lsb_11111111"]
    with pytest.raises(MeasureError, match="model_frame_lsb_11111111"):
        frame_agreement(near, figures, transfer())


@pytest.mark.parametrize("garbled", ["3.0", float("nan"), float("inf"), None, [3.0]])
def test_garbled_figure_fails(garbled):
    near, figures = inputs([1.0] * 6)
    figures["model_frame_lsb_01100110"] = garbled
    with pytest.raises(MeasureError, match="model_frame_lsb_01100110"):
        frame_agreement(near, figures, transfer())


@pytest.mark.parametrize("garbled", ["0.25", float("nan"), None])
def test_garbled_transistor_frame_fails(garbled):
    near, figures = inputs([1.0] * 6)
    near["00000000"] = garbled
    with pytest.raises(MeasureError, match="00000000"):
        frame_agreement(near, figures, transfer())


def test_no_rows_fail():
    with pytest.raises(MeasureError):
        worst_error({})


# THE MODEL'S FRAME AVERAGES

def run(harness, tmp_path, override, args):
    values = figures(run_harness(harness, tmp_path, override, args))
    # the duty and quadrature figures come once a boundary, every other figure once
    return {name: numbers[0] if len(numbers) == 1 else numbers for name, numbers in values.items()}


# Every DCDL and DCC code gives the same delay, so each edge sits at its boundary plus its own delta.
FLAT = ([f"dcdl_delay_ps_c{code:02d} = 20" for code in range(64)]
        + [f"dcc_skew_ps_c{code:02d} = 0" for code in range(16)])
DELTAS = [3.0, -1.0, 1.0, -2.0]
PATH_HIGH = 1940                    # 3 % under the synthetic tap's 2000 ohm with the pad low
PATH_LOW = 2000


def driver_low(values):
    pull_down = 40 * 48 / values["zq_pd"]
    return VDDQ * pull_down / (pull_down + TERM)


def test_nothing_new_without_the_plusarg(harness, tmp_path):
    values = run(harness, tmp_path, FLAT, ["+stop_after=1"])
    assert not [name for name in values if name.startswith("model_frame_")]


@pytest.fixture(scope="module")
def skewed(harness, tmp_path_factory):
    override = FLAT + [f"tx_delta_ps_b{k} = {delta}" for k, delta in enumerate(DELTAS)]
    override += [f"mon_path_ohm_high = {PATH_HIGH}"]
    values = run(harness, tmp_path_factory.mktemp("skewed"), override, ["+stop_after=1", "+frame_report"])
    assert values["ffe_p"] == 0
    return values


def test_levels_alone_give_the_driver_levels(skewed):
    low = driver_low(skewed)
    assert skewed["model_frame_v_00000000"] == approx(low, abs=2e-6)
    assert skewed["model_frame_v_11111111"] == approx(VDDQ, abs=2e-6)
    assert skewed["model_frame_lsb_00000000"] == approx((low - SYNTHETIC_LOW) / SYNTHETIC_LSB, abs=2e-4)
    assert skewed["model_frame_lsb_11111111"] == approx((VDDQ - SYNTHETIC_LOW) / SYNTHETIC_LSB, abs=2e-4)


def high_share(k):
    """Time high in the 1100 frame of alignment k: two pulses from boundary k to boundary k + 2,
    each 2 UI plus the falling boundary's delta."""
    return (4 * UI + 2 * DELTAS[(k + 2) % 4]) / (8 * UI)


@pytest.mark.parametrize("k", range(4))
def test_1100_frames_hold_their_falling_boundary_delta(skewed, k):
    low = driver_low(skewed)
    pattern = patterns.rotate(patterns.PAIR, k)
    assert skewed[f"model_frame_v_{pattern}"] == approx(low + (VDDQ - low) * high_share(k), abs=2e-6)


@pytest.mark.parametrize("k", range(4))
def test_tap_weights_each_level_by_its_path(skewed, k):
    low = driver_low(skewed)
    share = high_share(k)
    high_weight, low_weight = share / PATH_HIGH, (1 - share) / PATH_LOW
    monitored = (VDDQ * high_weight + low * low_weight) / (high_weight + low_weight)
    lsb = skewed[f"model_frame_lsb_{patterns.rotate(patterns.PAIR, k)}"]
    assert lsb == approx((monitored - SYNTHETIC_LOW) / SYNTHETIC_LSB, abs=2e-4)
    # the lower path with the pad high reads above the time average, here by about 3.3 LSB
    average = low + (VDDQ - low) * share
    assert lsb - (average - SYNTHETIC_LOW) / SYNTHETIC_LSB == approx(3.3, abs=0.1)


def test_post_cursor_levels_average_over_the_frame(harness, tmp_path):
    override = FLAT + [f"tx_delta_ps_b{k} = 0" for k in range(4)]
    values = run(harness, tmp_path, override, ["+ffe=4", "+mission_cycles=0", "+frame_report"])
    assert (values["zq_pu"], values["zq_pd"], values["ffe_p"]) == (40, 40, 4)

    # 36 main and 4 post-cursor units of 1920 ohm each, the post-cursor driving the previous bit inverted
    def level(now, previous):
        up = (36 * now + 4 * (1 - previous)) / 1920 + 1 / TERM
        down = (36 * (1 - now) + 4 * previous) / 1920
        return VDDQ * up / (up + down)

    for pattern in PATTERNS:
        bits = [int(bit) for bit in pattern]
        expected = sum(level(bits[n], bits[n - 1]) for n in range(8)) / 8
        assert values[f"model_frame_v_{pattern}"] == approx(expected, abs=2e-6), pattern
