import sys
from pathlib import Path

import pytest
from pytest import approx

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import dr8_sweep  # noqa: E402
from harness_run import figures as harness_figures, run  # noqa: E402
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402


def parameters():
    values = {"ui_ps": 62.5, "rzq_ohm": 240.0, "vddq_v": 0.7, "strobe_delay_ps": 200.0,
              "mon_path_ohm_low": 51000.0, "clock_skew_ps_1": 4.0}
    for code in range(64):
        values[f"zq_rep_pu_ohm_c{code:02d}"] = 1e9 if code == 0 else 9600.0 / code
        values[f"zq_rep_pd_ohm_c{code:02d}"] = 1e9 if code == 0 else 9700.0 / code
        values[f"dcdl_delay_ps_c{code:02d}"] = 10.0 + 0.35 * code
    for code in range(128):
        values[f"dcdl4_delay_ps_c{code:03d}"] = 20.0 + 0.6 * code
    for code in range(16):
        values[f"dcc_skew_ps_c{code:02d}"] = code - 8.0
    for boundary in range(4):
        values[f"tx_delta_ps_b{boundary}"] = [1.0, -1.0, 3.0, 1.0][boundary]
    return values


def figures(**changes):
    values = {"train_done": [1], "train_fail": [0], "fail_step": [0], "training_us": [20.8],
              "zq_pu": [40], "zq_pd": [40], "main_pu": [31], "main_pd": [31], "ffe_p": [9],
              "calibration_main_pu": [40], "calibration_main_pd": [40], "calibration_ffe_p": [0],
              "dcdl4": [64], "dcc": [8], "status": [0x15],
              "mission_prbs_errors": [0], "model_duty_pct": [50.1, 49.9, 50.2, 49.8],
              "model_quad_error_ps": [0.1, 0.2, 0.1, 0.3], "model_zq_pullup_ohm": [47.9],
              "model_zq_pulldown_ohm": [48.2], "model_strobe_offset_ps": [-2.0], "a4_lsb": [218],
              "even_odd_lsb": [1], "model_even_odd_ps": [1.0], "best_dcc": [8],
              "model_delta_sum_ps": [0.5], "model_best_delta_sum_ps": [0.5], "best_dcdl0": [32],
              "best_dcdl1": [31], "best_dcdl2": [33], "best_dcdl3": [32],
              "model_worst_spacing_error_ps": [0.3], "model_best_spacing_error_ps": [0.1]}
    values.update(changes)
    return values


# PARAMETER FILES AND HARNESS OUTPUT

def test_read_parameters_skips_comments_and_fails_on_a_garbled_line(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("# generated\nui_ps = 62.5  # unit interval\n\nrzq_ohm = 2.4e2\n")
    assert logic_bench.read_parameters(path) == {"ui_ps": 62.5, "rzq_ohm": 240.0}
    path.write_text("ui_ps = 62.5\nrzq_ohm 240\n")
    with pytest.raises(BenchError, match=":2:"):
        logic_bench.read_parameters(path)
    with pytest.raises(OSError):
        logic_bench.read_parameters(tmp_path / "missing.txt")


def test_table_runs_from_index_0_to_its_first_gap():
    values = {"t_c00": 1.0, "t_c01": 2.0, "t_c03": 4.0}
    assert logic_bench.table(values, "t_c", 2) == [1.0, 2.0]
    with pytest.raises(BenchError):
        logic_bench.table(values, "t_c", 3)


def test_one_needs_a_single_finite_value():
    assert logic_bench.one({"a": [2.0]}, "a") == 2.0
    for bad in [{}, {"a": []}, {"a": [1.0, 2.0]}, {"a": [float("nan")]}]:
        with pytest.raises(BenchError):
            logic_bench.one(bad, "a")


# CHECKS

def test_trained_passes_a_good_training():
    assert logic_bench.trained(figures(), parameters()) == []


@pytest.mark.parametrize("duties", [[48.4, 50.0, 50.0, 50.0], [50.0, 50.0, 50.0, 51.6]])
def test_trained_catches_a_duty_outside_its_limits_first_or_last(duties):
    misses = logic_bench.trained(figures(model_duty_pct=duties), parameters())
    assert len(misses) == 1 and "duty" in misses[0]


@pytest.mark.parametrize("errors", [[2.1, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 2.1]])
def test_trained_catches_a_quadrature_error_first_or_last(errors):
    misses = logic_bench.trained(figures(model_quad_error_ps=errors), parameters())
    assert len(misses) == 1 and "quadrature" in misses[0]


def test_trained_holds_zq_within_2_percent_of_its_targets():
    # 9600/40 = 240 ohm against rzq; one unit less is 246.2 ohm, 2.6 % high
    assert not any("replica" in miss for miss in logic_bench.trained(figures(), parameters()))
    misses = logic_bench.trained(figures(zq_pu=[39], zq_pd=[39]), parameters())
    assert any("pull-up replica" in miss for miss in misses)
    # the pull-down replica (9700/40) is 1 % above the pull-up's, and 4.8 % above it at 38 units
    misses = logic_bench.trained(figures(zq_pd=[38]), parameters())
    assert any("pull-down replica" in miss for miss in misses)


@pytest.mark.parametrize("changes", [
    {"main_pu": [40]},                              # post-cursor units added to the ZQ units
    {"main_pd": [30]},                              # one unit short on the pull-down side
    {"main_pu": [22], "main_pd": [22]},             # the post-cursor units taken twice
    {"calibration_main_pd": [31]},                  # FFE's units missing while calibrating
    {"calibration_ffe_p": [9]},                     # FFE on while calibrating
])
def test_trained_holds_the_driver_to_the_units_zq_enables(changes):
    misses = logic_bench.trained(figures(**changes), parameters())
    assert misses and all("main_" in miss for miss in misses)


def test_trained_catches_strobe_mission_errors_and_a_slow_training():
    misses = logic_bench.trained(figures(model_strobe_offset_ps=[5.5], mission_prbs_errors=[3],
                                         training_us=[40.5]), parameters())
    assert len(misses) == 3


@pytest.mark.parametrize("offset", [3.1, -3.1])
def test_trained_holds_the_strobe_within_3_ps_on_either_side(offset):
    misses = logic_bench.trained(figures(model_strobe_offset_ps=[offset]), parameters())
    assert len(misses) == 1 and misses[0].startswith("strobe")
    assert logic_bench.trained(figures(model_strobe_offset_ps=[offset * 0.9]), parameters()) == []


def test_trained_reads_the_even_odd_register_in_ps():
    # one LSB is 250/218 = 1.147 ps, so 4 LSB allow 4.59 ps
    assert logic_bench.trained(figures(even_odd_lsb=[4], model_even_odd_ps=[0.3]), parameters()) == []
    misses = logic_bench.trained(figures(even_odd_lsb=[-4], model_even_odd_ps=[0.3]), parameters())
    assert len(misses) == 1 and "EVEN_ODD" in misses[0]


def test_trained_reports_a_failed_training_only():
    misses = logic_bench.trained(figures(train_done=[0], train_fail=[1], fail_step=[2]), parameters())
    assert len(misses) == 1 and "step 2" in misses[0]


def test_failed_in_needs_its_step_within_the_time_outs():
    check = logic_bench.failed_in(2)
    assert check(figures(train_done=[0], train_fail=[1], fail_step=[2], training_us=[37.9]), parameters()) == []
    assert check(figures(train_done=[0], train_fail=[1], fail_step=[1], training_us=[2.0]), parameters())
    assert check(figures(train_done=[0], train_fail=[1], fail_step=[2], training_us=[38.1]), parameters())
    assert check(figures(), parameters())


def flagged(step, cause, us=20.0):
    # STATUS: cause in bits 11..8, train_fail in bit 5, the step in bits 2..0
    return figures(train_done=[0], train_fail=[1], fail_step=[step], training_us=[us],
                   status=[cause << 8 | 1 << 5 | step])


def test_fail_cause_reads_bits_11_to_8_of_status():
    assert logic_bench.fail_cause(flagged(4, 11)) == 11
    assert logic_bench.fail_cause(figures(status=[0x322])) == 3
    for status in [[1.5], [-1], [1 << 16], [], [2852, 2852]]:
        with pytest.raises(BenchError):
            logic_bench.fail_cause(figures(status=status))


def test_failed_with_needs_its_step_and_its_cause():
    check = logic_bench.failed_with(4, 11)
    assert check(flagged(4, 11), parameters()) == []
    misses = check(flagged(4, 8), parameters())
    assert len(misses) == 1 and "cause 8" in misses[0]
    assert check(flagged(2, 11), parameters())
    assert check(flagged(4, 11, us=47.5), parameters())
    assert check(figures(), parameters())


def test_placed_or_flagged_takes_a_good_placement_or_a_strobe_step_flag():
    check = logic_bench.placed_or_flagged
    assert check(figures(), parameters()) == []
    for offset in [3.2, -3.2]:
        misses = check(figures(model_strobe_offset_ps=[offset]), parameters())
        assert len(misses) == 1 and "strobe" in misses[0]
    assert check(flagged(4, 8), parameters()) == []
    assert check(flagged(2, 5), parameters())
    assert check(flagged(4, 1, us=47.5), parameters())
    values = figures()
    del values["model_strobe_offset_ps"]
    with pytest.raises(BenchError):
        check(values, parameters())
    with pytest.raises(BenchError):
        check(figures(train_fail=[1, 1]), parameters())


def test_failed_in_holds_every_step_to_the_total_time_out():
    # steps 1 to 4 add up to 47 us, so step 4 must fail by 40 us
    check = logic_bench.failed_in(4)
    assert check(figures(train_done=[0], train_fail=[1], fail_step=[4], training_us=[40.005]), parameters()) == []
    assert check(figures(train_done=[0], train_fail=[1], fail_step=[4], training_us=[41.0]), parameters())


def test_failed_in_reads_the_cause_from_status():
    check = logic_bench.failed_in(2, logic_bench.CAUSE_TOTAL, 40.0)
    ended = figures(train_done=[0], train_fail=[1], fail_step=[2], training_us=[40.004], status=[0xA22])
    assert check(ended, parameters()) == []
    # the step's own time-out (cause 1) is not the total's
    misses = check(figures(train_done=[0], train_fail=[1], fail_step=[2], training_us=[30.0], status=[0x122]),
                   parameters())
    assert len(misses) == 1 and "cause 1" in misses[0]


# BEST CODES

def test_against_best_codes_passes_codes_within_one_lsb():
    # one frame LSB is 250/218 = 1.147 ps
    assert logic_bench.against_best_codes(figures(model_delta_sum_ps=[-1.6], model_best_delta_sum_ps=[0.5],
                                                  model_worst_spacing_error_ps=[1.2]), parameters()) == []


@pytest.mark.parametrize("trained, best", [(1.7, 0.5), (-1.7, 0.5), (1.7, -0.5), (-1.7, -0.5)])
def test_against_best_codes_catches_a_dcc_sum_further_from_zero_of_either_sign(trained, best):
    misses = logic_bench.against_best_codes(figures(model_delta_sum_ps=[trained], model_best_delta_sum_ps=[best],
                                                    dcc=[5], best_dcc=[6]), parameters())
    assert len(misses) == 1 and "DCC 5" in misses[0] and "code 6" in misses[0]


def test_against_best_codes_catches_a_worse_spacing_and_names_the_best_codes():
    misses = logic_bench.against_best_codes(figures(model_worst_spacing_error_ps=[1.3]), parameters())
    assert len(misses) == 1 and "32, 31, 33, 32" in misses[0]


def test_against_best_codes_takes_its_lsb_from_a4():
    # with A4 at 109 LSB one LSB is 2.29 ps, so 1.7 ps against 0.5 ps passes
    assert logic_bench.against_best_codes(figures(model_delta_sum_ps=[1.7], a4_lsb=[109]), parameters()) == []


@pytest.mark.parametrize("name", ["model_delta_sum_ps", "model_best_delta_sum_ps", "model_worst_spacing_error_ps",
                                  "model_best_spacing_error_ps", "a4_lsb"])
def test_against_best_codes_fails_without_its_figures(name):
    values = figures()
    del values[name]
    with pytest.raises(BenchError):
        logic_bench.against_best_codes(values, parameters())


def test_trained_includes_the_best_code_check():
    misses = logic_bench.trained(figures(model_delta_sum_ps=[2.0], model_best_delta_sum_ps=[0.1]), parameters())
    assert len(misses) == 1 and "DCC" in misses[0]


# CASE PARAMETERS

def test_clock_errors_and_delta_alternate_by_boundary():
    assert logic_bench.clock_errors(1) == {"clock_skew_ps_0": 4.0, "clock_duty_pct_0": 55.0,
                                           "clock_skew_ps_1": -4.0, "clock_duty_pct_1": 45.0,
                                           "clock_skew_ps_2": 4.0, "clock_duty_pct_2": 55.0,
                                           "clock_skew_ps_3": -4.0, "clock_duty_pct_3": 45.0}
    assert logic_bench.delta(-3.0) == {"tx_delta_ps_b0": -0.5, "tx_delta_ps_b1": -5.5,
                                       "tx_delta_ps_b2": -0.5, "tx_delta_ps_b3": -5.5}


def test_dcc_end_leaves_code_15_short_by_the_excess():
    override = logic_bench.dcc_end(parameters(), 0.5)
    # code 15 takes 7 ps off every boundary; the mean skew of 1 ps moves to 7.5 ps, spread kept
    assert override == {"tx_delta_ps_b0": 7.5, "tx_delta_ps_b1": 5.5, "tx_delta_ps_b2": 9.5, "tx_delta_ps_b3": 7.5}


def test_eye_centre_at_moves_the_strobe_delay_by_less_than_a_ui():
    nominal = figures(dcdl4=[100], model_strobe_offset_ps=[-2.0])
    # the centre is at 20 + 60 + 2 = 82 ps of DCDL4; code 3 is 21.8 ps, 60.2 ps = 0.96 UI earlier
    assert logic_bench.eye_centre_at(parameters(), nominal, 3) == {"strobe_delay_ps": approx(260.2)}
    # code 124 is 94.4 ps, 12.4 ps later, so the delay moves by one UI less that
    assert logic_bench.eye_centre_at(parameters(), nominal, 124) == {"strobe_delay_ps": approx(250.1)}


def test_backward_step_moves_dcdl0_back_at_code_33_and_the_strobe_by_eighths():
    override = logic_bench.backward_step(parameters(), 3)
    # code 32 is 21.2 ps, so code 33 lands at 20.84 ps and every later step stays 0.35 ps
    assert "dcdl_delay_ps_c32" not in override
    assert override["dcdl_delay_ps_c33"] == approx(20.84)
    assert override["dcdl_delay_ps_c63"] - override["dcdl_delay_ps_c33"] == approx(30 * 0.35)
    assert override["cmp_offset_mv"] == -42.0
    assert override["strobe_delay_ps"] == approx(200.0 + 62.5 * 5 / 8)
    assert logic_bench.backward_step(parameters(), 0)["strobe_delay_ps"] == approx(215.625)


def test_dcdl4_codes_a_ui_stretches_the_table_and_moves_the_eye():
    nominal = figures(dcdl4=[100], model_strobe_offset_ps=[-2.0])
    override = logic_bench.dcdl4_codes_a_ui(parameters(), nominal, 70, 50)
    assert override["dcdl4_delay_ps_c000"] == approx(20.0)
    assert override["dcdl4_delay_ps_c070"] - override["dcdl4_delay_ps_c000"] == approx(62.5)
    # the centre stays at 82 ps of the table as it was; code 50 now sits at 64.64 ps
    assert override["strobe_delay_ps"] == approx(200.0 + 82.0 - (20.0 + 50 * 62.5 / 70))
    # at the table's own 0.6 ps a code it agrees with eye_centre_at
    same = logic_bench.dcdl4_codes_a_ui(parameters(), nominal, 62.5 / 0.6, 3)
    assert same["strobe_delay_ps"] == approx(logic_bench.eye_centre_at(parameters(), nominal, 3)["strobe_delay_ps"])
    values = parameters()
    del values["dcdl4_delay_ps_c000"]
    with pytest.raises(BenchError):
        logic_bench.dcdl4_codes_a_ui(values, nominal, 70, 50)


def test_backwards_step_moves_its_code_and_every_later_one_0_71_ps_back():
    override = logic_bench.backwards_step(parameters(), 28)
    # code 27 is 19.45 ps, so code 28 lands 0.36 ps below it and the later steps keep 0.35 ps
    assert "dcdl_delay_ps_c27" not in override
    assert override["dcdl_delay_ps_c28"] == approx(10.0 + 0.35 * 27 - 0.36)
    assert override["dcdl_delay_ps_c63"] - override["dcdl_delay_ps_c28"] == approx(35 * 0.35)
    assert "cmp_offset_mv" not in override


def test_backwards_code_puts_one_code_0_36_ps_below_the_one_before():
    override = logic_bench.backwards_code(parameters(), 28)
    assert override == {"dcdl_delay_ps_c28": approx(10.0 + 0.35 * 27 - 0.36)}


def test_cases_hold_eight_backwards_steps_and_the_total_time_out():
    names = [case[0] for case in logic_bench.cases(parameters())]
    assert len([name for name in names if name.startswith("backwards_step_c")]) == 8
    assert "backwards_step_c33_comparator_minus_42mv" in names
    assert "slow_conversions_total_timeout" in names
    assert len(names) == len(set(names))


def test_selected_cases_keeps_the_bench_order_and_refuses_an_unknown_name():
    chosen = logic_bench.selected_cases(parameters(), ["delta_minus_3ps", "nominal"])
    assert [case[0] for case in chosen] == ["nominal", "delta_minus_3ps"]
    assert len(logic_bench.selected_cases(parameters(), None)) == len(logic_bench.cases(parameters()))
    with pytest.raises(BenchError, match="nominl"):
        logic_bench.selected_cases(parameters(), ["nominl"])


def test_short_dcdl_spans_1_3_ps():
    override = logic_bench.short_dcdl(parameters())
    assert override["dcdl_delay_ps_c63"] - override["dcdl_delay_ps_c00"] == approx(1.26)


def test_ffe_setting_is_0_on_a_channel_without_isi():
    values = parameters()
    for k in range(256):
        values[f"dq_step_t{k:04d}"] = 0.0 if k < 16 else 0.5
    assert logic_bench.ffe_setting(values) == 0
    values.pop("dq_step_t0000")
    with pytest.raises(BenchError):
        logic_bench.ffe_setting(values)


# DR8 SWEEP

def test_sweep_points_move_the_skew_and_the_spacing_by_lsb():
    points = dr8_sweep.sweep_points(parameters(), 250.0)
    assert len(points) == 2 * 2 * 121
    duty = next(point for point in points if point[2] == "duty" and point[3] == 1.0 and point[4] == 30.0)
    # one LSB is 4 UI / A4 = 1 ps of rise-fall skew on every boundary
    assert duty[1]["tx_delta_ps_b2"] == approx(4.0) and duty[1]["cmp_offset_mv"] == 30.0
    spacing = next(point for point in points if point[2] == "spacing" and point[3] == -3.0)
    assert spacing[1]["clock_skew_ps_1"] == approx(4.0 - 1.5)


def test_residuals_take_the_worst_duty_and_spacing():
    done = figures(train_done=[0], train_step=[3], model_duty_pct=[50.2, 48.9, 50.0, 51.0],
                   model_quad_error_ps=[0.4, 0.1, 1.3, 0.2])
    assert dr8_sweep.residuals(done) == (approx(1.1), 1.3)
    reversed_order = figures(train_step=[3], model_duty_pct=[51.0, 50.0, 48.9, 50.2],
                             model_quad_error_ps=[0.2, 1.3, 0.1, 0.4])
    assert dr8_sweep.residuals(reversed_order) == (approx(1.1), 1.3)
    with pytest.raises(BenchError):
        dr8_sweep.residuals(figures(train_fail=[1], train_step=[2]))
    with pytest.raises(BenchError):
        dr8_sweep.residuals(figures(train_step=[3], model_duty_pct=[50.0]))


# BEST CODES IN THE HARNESS
# One microsecond of training leaves DCDL0..3 at 32 and DCC at 8. The synthetic lane's DCDL steps
# 0.35 ps a code and its DCC 0.8 ps a code.
SHORT = ["+max_cycles=2000"]


@pytest.mark.parametrize("delta, best, best_sum", [(1.0, 9, 0.8), (-1.0, 7, -0.8)])
def test_harness_finds_the_dcc_code_with_the_delta_sum_nearest_zero(harness, tmp_path, delta, best, best_sum):
    override = [f"tx_delta_ps_b{k} = {delta}" for k in range(4)]
    values = harness_figures(run(harness, tmp_path, override, SHORT + ["+best_radius=0"]))
    assert values["dcc"] == [8] and values["best_dcc"] == [best]
    assert values["model_delta_sum_ps"] == [approx(4 * delta)]
    assert values["model_best_delta_sum_ps"] == [approx(best_sum)]


@pytest.mark.parametrize("skew, radius, best", [(0.7, 3, [32, 30, 32, 32]), (-0.7, 3, [32, 34, 32, 32]),
                                                 (0.7, 1, [33, 31, 33, 33])])
def test_harness_finds_the_dcdl_codes_with_the_least_spacing_error(harness, tmp_path, skew, radius, best):
    # Edge 1 late by two codes. Within one code all four move together to reach the same spacings.
    values = harness_figures(run(harness, tmp_path, [f"clock_skew_ps_1 = {skew}"], SHORT + [f"+best_radius={radius}"]))
    assert [values[f"dcdl{k}"][0] for k in range(4)] == [32] * 4
    assert [values[f"best_dcdl{k}"][0] for k in range(4)] == best
    assert values["model_worst_spacing_error_ps"] == [approx(0.7)]
    assert values["model_best_spacing_error_ps"] == [approx(0.0, abs=1e-4)]


def test_harness_prints_no_best_codes_unless_asked(harness, tmp_path):
    assert "best_dcc" not in harness_figures(run(harness, tmp_path, args=SHORT))
