import math

import pytest
from pytest import approx

from harness_run import SYNTHETIC, figures, run

UI = 62.5
VDDQ = 0.7
DQ_SHARE = 50 / 98             # DRAM pad swing of a 48 ohm source into 50 ohm, in VDDQ
SHORT = ["+max_cycles=2000"]   # enough for the figures that hold at any code
EVEN_ODD_DELTA = [2, -2, 2, -2]
EVEN_ODD_PS = 8                 # (delta0 + delta2) - (delta1 + delta3) of the synthetic lane


# SYNTHETIC PARAMETERS

def first_order(final_value, point):
    """A step 150 ps after its start with a 3 ps time constant, at point * UI/16."""
    t = point * UI / 16
    return final_value * (1 - math.exp(-(t - 150) / 3)) if t > 150 else 0


def synthetic_parameters():
    """The lines of tests/cases/model_synthetic.txt: linear delay lines, ideal legs and replicas,
    a first-order channel with no crosstalk or rail bounce, no offsets but an even-odd skew."""
    lines = ["# Synthetic lane for the model tests, written by synthetic_parameters() in tests/test_model.py "
             "(linear delay lines, ideal legs and replicas, a first-order channel, an even-odd skew and "
             "no offsets)"]

    def put(name, value):
        lines.append(f"{name} = {value:.10g}")

    put("vdd_v", VDDQ)
    put("vddq_v", VDDQ)
    put("ui_ps", UI)
    # Falling edges 2 ps late at even boundaries and 2 ps early at odd ones, which no trim removes,
    # give the strobe sweep failing codes on a channel without jitter.
    for k in range(4):
        put(f"clock_skew_ps_{k}", 0)
        put(f"clock_duty_pct_{k}", 50)
        put(f"tx_rise_offset_ps_b{k}", 0)
        put(f"tx_delta_ps_b{k}", EVEN_ODD_DELTA[k])
    put("edge_rise_ps", 15)
    put("edge_fall_ps", 15)
    for code in range(64):
        put(f"dcdl_delay_ps_c{code:02d}", 20 + 0.35 * code)
    for code in range(128):
        put(f"dcdl4_delay_ps_c{code:03d}", 30 + 0.6 * code)
    for code in range(16):
        put(f"dcc_skew_ps_c{code:02d}", 0.8 * (code - 8))
    # 40 units make 48 ohm in the driver and 240 ohm in the replica; code 0 is open
    for prefix, forty in [("drv_pu_ohm_c", 48), ("drv_pd_ohm_c", 48), ("zq_rep_pu_ohm_c", 240),
                          ("zq_rep_pd_ohm_c", 240)]:
        for code in range(64):
            put(f"{prefix}{code:02d}", 40 * forty / code if code else 1e9)
    put("rzq_ohm", 240)
    put("term_ohm", 50)
    put("mon_path_ohm_high", 2000)
    put("mon_path_ohm_low", 2000)
    put("mon_tau1_ns", 10)
    put("mon_tau2_ns", 10)
    put("cmp_offset_mv", 0)
    put("dac_low_v", 0.4 * VDDQ)
    put("dac_lsb_mv", 600 * VDDQ / 512)
    for n in range(9):
        put(f"dac_bit_error_lsb_b{n}", 0)
    for point in range(512):
        put(f"dq_step_t{point:04d}", first_order(DQ_SHARE, point))
    for point in range(256):
        put(f"xtalk_step_t{point:04d}", 0)
    for point in range(256):
        put(f"rail_step_mv_t{point:04d}", 0)
    put("strobe_pad_delay_ps", 10)
    put("strobe_delay_ps", 200)
    put("strobe_delta_ps", 0)
    put("slicer_offset_mv_rise", 0)
    put("slicer_offset_mv_fall", 0)
    put("slicer_aperture_ps", 2)
    put("vref_v", VDDQ * (1 + (1 - DQ_SHARE)) / 2)
    return lines


# RUNNING THE HARNESS

def one(values, name):
    assert len(values.get(name, [])) == 1, f"{name} printed {len(values.get(name, []))} times"
    return values[name][0]


def table(prefix, count, entry):
    return [f"{prefix}{code:02d} = {entry(code)}" for code in range(count)]


# With one delay for every DCDL and DCC code, the codes move no edge and the timing figures are
# known whatever the logic does.
FLAT_DELAYS = table("dcdl_delay_ps_c", 64, lambda code: 20) + table("dcc_skew_ps_c", 16, lambda code: 0)


# THE SYNTHETIC FILE

def test_synthetic_file_is_its_generator_output():
    assert SYNTHETIC.read_text().splitlines() == synthetic_parameters()


# PARAMETER FILE ERRORS

def synthetic_without(name):
    return [line for line in synthetic_parameters() if not line.startswith(f"{name} =")]


@pytest.mark.parametrize("lines, named", [
    (synthetic_without("vref_v"), "vref_v"),
    (synthetic_without("dcdl4_delay_ps_c077"), "dcdl4_delay_ps_c077"),
    (synthetic_without("dq_step_t0300"), "dq_step_t0300"),
    (synthetic_parameters() + ["vref_mv = 520"], "vref_mv"),
    (synthetic_parameters() + ["dcc_skew_ps_c16 = 0"], "dcc_skew_ps_c16"),
    (synthetic_parameters() + ["dq_step_t1 = 0"], "dq_step_t1"),
    (synthetic_without("term_ohm") + ["term_ohm = 50 ohm"], "term_ohm"),
    (synthetic_without("cmp_offset_mv") + ["cmp_offset_mv ="], "cmp_offset_mv"),
    (synthetic_parameters() + ["slicer_aperture_ps = 3"], "slicer_aperture_ps"),
    (synthetic_without("drv_pd_ohm_c40") + ["drv_pd_ohm_c40 = -48"], "drv_pd_ohm_c40"),
])
def test_bad_parameter_file_stops_the_run_naming_it(harness, tmp_path, lines, named):
    params = tmp_path / "params.txt"
    params.write_text("\n".join(lines) + "\n")
    result = run(harness, tmp_path, args=SHORT, params=params)
    assert result.returncode != 0
    assert named in result.stdout + result.stderr
    assert "model_duty_pct" not in result.stdout


def test_missing_parameter_file_stops_the_run(harness, tmp_path):
    result = run(harness, tmp_path, args=SHORT, params=tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "absent.txt" in result.stdout + result.stderr


def test_override_replaces_a_value_given_once_in_each_file(harness, tmp_path):
    values = figures(run(harness, tmp_path, FLAT_DELAYS + ["tx_delta_ps_b1 = 2"], SHORT))
    assert values["model_duty_pct"][3] == approx(100 * (2 * UI + 2) / (4 * UI), abs=1e-4)


def test_duty_out_of_the_mux_window_stops_the_run(harness, tmp_path):
    result = run(harness, tmp_path, ["clock_duty_pct_2 = 76"], SHORT)
    assert result.returncode != 0
    assert "clock_duty_pct_2" in result.stdout + result.stderr


# TIMING FIGURES

def test_skew_on_boundaries_gives_that_spacing_error(harness, tmp_path):
    values = figures(run(harness, tmp_path, FLAT_DELAYS + ["clock_skew_ps_1 = 3", "clock_skew_ps_3 = -1"],
                         SHORT))
    # CK0 to CK90 is 3 ps long, CK90 to CK180 3 ps short, CK180 to CK270 1 ps short, CK270 to CK0 1 ps long
    assert values["model_quad_error_ps"] == approx([3, 3, 1, 1], abs=1e-4)
    # rising edges move no rise-fall skew
    assert one(values, "model_even_odd_ps") == approx(EVEN_ODD_PS, abs=1e-9)


def test_rise_offset_adds_to_the_clock_skew(harness, tmp_path):
    values = figures(run(harness, tmp_path, FLAT_DELAYS + ["tx_rise_offset_ps_b2 = 1.5",
                                                            "clock_skew_ps_2 = 1"], SHORT))
    assert values["model_quad_error_ps"] == approx([0, 2.5, 2.5, 0], abs=1e-4)


@pytest.mark.parametrize("delta", [4.0, -4.0])
def test_delta_sets_the_1100_duty(harness, tmp_path, delta):
    override = FLAT_DELAYS + [f"tx_delta_ps_b{k} = {delta}" for k in range(4)]
    values = figures(run(harness, tmp_path, override, SHORT))
    # falling edges later by delta lengthen every 2-UI high by delta
    assert values["model_duty_pct"] == approx([100 * (2 * UI + delta) / (4 * UI)] * 4, abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_even_odd_skew_and_duty_per_alignment(harness, tmp_path, sign):
    deltas = [3 * sign, -1 * sign, 3 * sign, -1 * sign]
    override = FLAT_DELAYS + [f"tx_delta_ps_b{k} = {deltas[k]}" for k in range(4)]
    values = figures(run(harness, tmp_path, override, SHORT))
    # alignment k falls at boundary k + 2
    expected = [100 * (2 * UI + deltas[(k + 2) % 4]) / (4 * UI) for k in range(4)]
    assert values["model_duty_pct"] == approx(expected, abs=1e-4)
    assert one(values, "model_even_odd_ps") == approx(8 * sign, abs=1e-9)


def test_dcc_code_subtracts_its_skew(harness, tmp_path):
    # the DCC table holds one value for every code, so the code the logic holds does not matter
    override = (table("dcdl_delay_ps_c", 64, lambda code: 20) + table("dcc_skew_ps_c", 16, lambda code: 1.5)
                + [f"tx_delta_ps_b{k} = 0" for k in range(4)])
    values = figures(run(harness, tmp_path, override, SHORT))
    assert values["model_duty_pct"] == approx([100 * (2 * UI - 1.5) / (4 * UI)] * 4, abs=1e-4)


def test_zq_codes_give_the_table_resistance(harness, tmp_path):
    override = (table("drv_pu_ohm_c", 64, lambda code: 1000 + code)
                + table("drv_pd_ohm_c", 64, lambda code: 2000 + 3 * code))
    values = figures(run(harness, tmp_path, override, SHORT))
    pull_up, pull_down = one(values, "zq_pu"), one(values, "zq_pd")
    assert one(values, "model_zq_pullup_ohm") == approx(1000 + pull_up, abs=1e-6)
    assert one(values, "model_zq_pulldown_ohm") == approx(2000 + 3 * pull_down, abs=1e-6)


# TRAINING ON THE SYNTHETIC LANE

@pytest.fixture(scope="module")
def trained(harness, tmp_path_factory):
    return figures(run(harness, tmp_path_factory.mktemp("trained")))


def test_training_finishes_within_40_us(trained):
    assert one(trained, "train_done") == 1
    assert one(trained, "train_fail") == 0
    assert 0 < one(trained, "training_us") < 40


def test_zq_lands_where_the_replica_meets_the_divider(trained):
    # 40 units of the replica make 240 ohm, which puts both replica nodes at VDDQ/2
    assert one(trained, "zq_pu") == 40
    assert one(trained, "zq_pd") == 40
    assert one(trained, "model_zq_pullup_ohm") == approx(48)


def test_even_odd_skew_stays_through_training(trained):
    # alignment k falls at boundary k + 2; the trimmed spacings leave a few tenths of a ps
    expected = [100 * (2 * UI + EVEN_ODD_DELTA[(k + 2) % 4]) / (4 * UI) for k in range(4)]
    assert trained["model_duty_pct"] == approx(expected, abs=0.25)
    assert one(trained, "model_even_odd_ps") == approx(EVEN_ODD_PS, abs=1e-9)


def test_eye_of_the_first_order_channel(trained):
    swing = 1000 * VDDQ * DQ_SHARE
    assert one(trained, "model_eye_bits") > 1000
    # the exponential has settled within 1 % a third of a UI after each crossing
    assert 0.99 * swing < one(trained, "model_eye_height_mv") <= swing + 0.01
    assert one(trained, "model_byte_eye_height_mv") <= one(trained, "model_eye_height_mv")
    # the even-odd skew closes 2 ps on each side of the eye
    assert one(trained, "model_eye_width_ui") == approx((UI - 4) / UI, abs=0.01)
    assert abs(one(trained, "model_strobe_offset_ps")) < UI / 4


def test_training_trims_a_planted_skew_and_rise_fall_delta(harness, tmp_path):
    override = ["clock_skew_ps_1 = 3", "clock_skew_ps_2 = -2"] + [f"tx_delta_ps_b{k} = {d}"
                                                                   for k, d in enumerate([5, 1, 5, 1])]
    values = figures(run(harness, tmp_path, override))
    assert one(values, "train_done") == 1
    # untrimmed, the spacings would be 3, 5, 2 and 0 ps off and the mean duty 51.2 %; one LSB is 0.57 ps
    assert max(values["model_quad_error_ps"]) < 0.57
    assert sum(values["model_duty_pct"]) / 4 == approx(50, abs=0.2)
    # DCC moves every boundary alike, so the even-odd skew stays
    assert one(values, "model_even_odd_ps") == approx(EVEN_ODD_PS, abs=1e-9)


def test_neighbours_close_the_eye_by_their_crosstalk(harness, tmp_path):
    # each neighbour low pulls the victim's high 1 % of VDDQ down, and the mission run holds a high
    # victim between two low neighbours
    override = [f"xtalk_step_t{point:04d} = {first_order(0.01, point)}" for point in range(256)]
    values = figures(run(harness, tmp_path, override))
    height = 1000 * VDDQ * (DQ_SHARE - 2 * 0.01)
    assert one(values, "model_eye_height_mv") == approx(height, abs=0.1)


def eye_dump(path):
    """Rows of a +eye_dump file: slot, instant in ps, victim level and VSS in V, and the bits of the
    eight lanes at that slot."""
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        slot, instant, level, vss, bits = line.split()
        assert len(bits) == 8 and set(bits) <= {"0", "1"}, line
        rows.append((int(slot), float(instant), float(level), float(vss), [int(bit) for bit in bits]))
    assert rows, f"{path} holds no samples"
    return rows


@pytest.mark.parametrize("bounce_mv", [2.0, -2.0])
def test_rail_bounce_reaches_every_dram_pad_at_once(harness, tmp_path, bounce_mv):
    override = [f"rail_step_mv_t{point:04d} = {bounce_mv}" for point in range(256)]
    dump = tmp_path / "eye.txt"
    figures(run(harness, tmp_path, override, [f"+eye_dump={dump}"]))
    rows = eye_dump(dump)
    counts = {0: set(), 1: set()}
    for _, _, level, vss, bits in rows:
        # every pull-down that is on adds one step, the strobe's included
        drivers = vss / (bounce_mv / 1000)
        assert drivers == approx(round(drivers), abs=1e-6)
        assert 0 <= round(drivers) <= 9
        counts[bits[1]].add(round(drivers))
        # the settled level of the bit, moved by the DC share of the bounce, high or low alike
        settled = VDDQ * (1 - DQ_SHARE * (1 - bits[1]))
        assert level - settled == approx(DQ_SHARE * vss, abs=2e-5)
    assert len(counts[1]) > 1 and len(counts[0]) > 1


def test_aggressors_send_the_victims_bits_ahead(harness, tmp_path):
    dump = tmp_path / "eye.txt"
    figures(run(harness, tmp_path, args=[f"+eye_dump={dump}"]))
    victim = {slot: bits[1] for slot, _, _, _, bits in eye_dump(dump)}
    compared = 0
    for slot, _, _, _, bits in eye_dump(dump):
        for lane, shift in enumerate([17, 0, 34, 51, 68, 85, 102, 119]):
            if lane != 1 and slot + shift in victim:
                assert bits[lane] == victim[slot + shift], f"lane {lane} at slot {slot}"
                compared += 1
    assert compared > 7 * 1000


@pytest.mark.parametrize("cycles, printed", [(40, False), (64, True)])
def test_eye_needs_a_prbs7_period_of_mission(harness, tmp_path, cycles, printed):
    values = figures(run(harness, tmp_path, args=[f"+mission_cycles={cycles}"]))
    assert (one(values, "model_eye_bits") >= 127) == printed
    assert ("model_eye_height_mv" in values) == printed


def test_post_cursor_takes_its_share_of_the_swing(harness, tmp_path):
    values = figures(run(harness, tmp_path, args=["+ffe=4"]))
    assert one(values, "ffe_p") == 4
    # 4 of 40 units on the inverted post-cursor remove 2 * 4 / 40 of the swing
    swing = 1000 * VDDQ * DQ_SHARE * (1 - 2 * 4 / 40)
    assert 0.99 * swing < one(values, "model_eye_height_mv") <= swing + 0.01


def test_stuck_comparator_fails_training_in_zq(harness, tmp_path):
    values = figures(run(harness, tmp_path, args=["+cmp_stuck=1"]))
    assert one(values, "train_fail") == 1
    assert one(values, "fail_step") == 1


@pytest.mark.parametrize("control", ["+restart_us=6", "+reset_us=6"])
def test_training_started_again_finishes(harness, tmp_path, control):
    values = figures(run(harness, tmp_path, args=[control]))
    assert one(values, "train_done") == 1
    # the time runs from the last start
    assert 0 < one(values, "training_us") < 40
