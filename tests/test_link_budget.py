import math
import subprocess
import sys
from pathlib import Path

import pytest
from scipy import optimize, special

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import link_budget  # noqa: E402
from link_budget import BudgetError  # noqa: E402

VDDQ = 0.7
UI = 62.5
POINTS = 512
MAIN_MV = 10.0
VREF_BELOW_MV = 6.0            # vref under VDDQ
OFFSETS_MV = (1.0, -1.0)       # rise and fall slicers


# SYNTHETIC LANE
# The DQ step settles to main_mv in the first UI after its ramp and moves by post_mv one UI later,
# so the eye is flat around its centre and the BER has a closed form.

def lane_values(post_mv=0.0, xtalk_mv=0.0):
    values = {"vdd_v": VDDQ, "vddq_v": VDDQ, "ui_ps": UI, "edge_rise_ps": 15.0, "edge_fall_ps": 15.0,
              "strobe_pad_delay_ps": 10.0, "strobe_delay_ps": 200.0, "strobe_delta_ps": 0.0,
              "slicer_offset_mv_rise": OFFSETS_MV[0], "slicer_offset_mv_fall": OFFSETS_MV[1],
              "slicer_aperture_ps": 2.0, "vref_v": VDDQ - VREF_BELOW_MV / 1000}
    for code in range(64):
        values[f"drv_pu_ohm_c{code:02d}"] = 1e9 if code == 0 else 48.0 * 40 / code
        values[f"drv_pd_ohm_c{code:02d}"] = 1e9 if code == 0 else 48.0 * 40 / code
    for point in range(POINTS):
        dq = 0.0 if point <= 10 else MAIN_MV if point <= 26 else MAIN_MV + post_mv
        values[f"dq_step_t{point:04d}"] = dq / 1000 / VDDQ
        values[f"xtalk_step_t{point:04d}"] = (0.0 if point <= 10 else xtalk_mv) / 1000 / VDDQ
        values[f"rail_step_mv_t{point:04d}"] = 0.0
    return values


def trained(offset_ps=0.0, offsets=None, sampled=(0, 1, 2, 3), quad=(0.0,) * 4):
    return {"model_duty_pct": [50.0] * 4, "model_quad_error_ps": list(quad),
            "model_sampling_offset_ps": list(offsets) if offsets is not None else [offset_ps] * 4,
            "model_sampled_ui": list(sampled), "zq_pu": 40, "zq_pd": 40}


def evaluate(values, trained_state, noise_mv=1.0, rj_ps=0.5, margins=False):
    return link_budget.evaluate(values, 0, trained_state, rj_ps, noise_mv, margins)


def with_terms(values, noise=(0.6, 0.8, 0.0), jitter=(0.3, 0.4, 0.0, 0.0, 0.0)):
    terms = dict(zip(link_budget.NOISE_TERMS, noise))
    terms.update(zip(link_budget.JITTER_TERMS, jitter))
    return {**values, **terms}


def expected_ber(post_mv, noise_mv):
    """Mean over both slicers and the four pairs of previous and present bit of the Gaussian tail
    beyond the threshold, each level being VDDQ less main and post cursors of the low bits."""
    total = 0.0
    for offset in OFFSETS_MV:
        threshold = -VREF_BELOW_MV + offset
        for previous in (0, 1):
            for bit in (0, 1):
                level = -MAIN_MV * (1 - bit) - post_mv * (1 - previous)
                margin = level - threshold if bit else threshold - level
                total += special.ndtr(-margin / noise_mv) / 8
    return total


def ber(figures, position=link_budget.VICTIM):
    return 10 ** figures["dq_ber_log10_unfloored"][position]


# KNOWN ANSWERS

def test_no_isi_pulse_matches_the_gaussian_tail():
    figures = evaluate(lane_values(), trained(), 1.0)
    assert ber(figures) == pytest.approx(expected_ber(0.0, 1.0), rel=0.01)
    assert figures["main_cursor_mv"] == pytest.approx(MAIN_MV, rel=1e-6)


def test_post_cursor_of_either_sign_matches_its_own_formula():
    positive = evaluate(lane_values(post_mv=2.0), trained(), 1.0)
    negative = evaluate(lane_values(post_mv=-2.0), trained(), 1.0)
    assert ber(positive) == pytest.approx(expected_ber(2.0, 1.0), rel=0.01)
    assert ber(negative) == pytest.approx(expected_ber(-2.0, 1.0), rel=0.01)
    assert ber(negative) > 2 * ber(positive)


def test_doubled_noise_moves_the_ber_as_the_tail_does():
    single = evaluate(lane_values(post_mv=2.0), trained(), 1.0)
    double = evaluate(lane_values(post_mv=2.0), trained(), 2.0)
    assert ber(double) / ber(single) == pytest.approx(expected_ber(2.0, 2.0) / expected_ber(2.0, 1.0), rel=0.01)
    assert double["noise_rms_mv"] == 2.0


def test_sampling_on_the_edge_raises_the_ber():
    centred = evaluate(lane_values(), trained(), 1.0, 2.0)
    # the eye is flat for about 29 ps either side of its centre
    late = evaluate(lane_values(), trained(offset_ps=30.0), 1.0, 2.0)
    assert ber(centred) == pytest.approx(expected_ber(0.0, 1.0), rel=0.01)
    assert ber(late) > 10 * ber(centred)


def test_large_eye_is_floored_and_says_so():
    assert evaluate(lane_values(), trained(), 1.0)["ber_floored"] == 0
    wide = {name: value * 10 if name.startswith("dq_step_t") else value for name, value in lane_values().items()}
    wide["vref_v"] = VDDQ - 10 * MAIN_MV / 2000
    floored = evaluate(wide, trained(), 1.0)
    assert floored["ber_floored"] == 1
    assert floored["ber_log10"] == link_budget.BER_FLOOR_LOG10
    assert floored["ber_log10_unfloored"] < link_budget.BER_FLOOR_LOG10


# NOISE AND JITTER TERMS

def test_sums_in_quadrature_take_the_least_values_from_below():
    figures = link_budget.random_terms(with_terms(lane_values(), (0.3, 0.4, 0.0), (0.6, 0.8, 0.0, 0.0, 0.0)))
    assert figures["noise_measured_mv"] == pytest.approx(0.5, rel=1e-12)
    assert figures["rj_measured_ps"] == pytest.approx(1.0, rel=1e-12)
    assert figures["noise_rms_mv"] == link_budget.NOISE_MV
    assert figures["rj_rms_ps"] == pytest.approx(1.0, rel=1e-12)


def test_sums_in_quadrature_keep_values_above_the_least():
    figures = link_budget.random_terms(with_terms(lane_values(), (3.0, 0.0, 4.0), (0.12, 0.0, 0.16, 0.0, 0.0)))
    assert figures["noise_measured_mv"] == pytest.approx(5.0, rel=1e-12)
    assert figures["rj_measured_ps"] == pytest.approx(0.2, rel=1e-12)
    assert figures["noise_rms_mv"] == pytest.approx(5.0, rel=1e-12)
    assert figures["rj_rms_ps"] == link_budget.RJ_PS


def test_every_noise_and_jitter_line_is_summed_and_the_supply_lines_are_not():
    values = {**with_terms(lane_values(), (3.0, 0.0, 0.0), (0.3, 0.0, 0.0, 0.0, 0.0)), "noise_crosstalk_mv": 4.0,
              "jitter_clock_ps": 0.4, "supply_noise_rms_mv": 9.0, "supply_sensitivity_ps_per_mv_dq": 9.0}
    figures = link_budget.random_terms(values)
    assert figures["noise_measured_mv"] == pytest.approx(5.0, rel=1e-12)
    assert figures["rj_measured_ps"] == pytest.approx(0.5, rel=1e-12)
    assert figures["supply_noise_rms_mv"] == 9.0


def test_stated_values_replace_the_sums_and_keep_the_least():
    figures = link_budget.random_terms(lane_values(), rj_ps=0.2, noise_mv=18.0)
    assert (figures["noise_rms_mv"], figures["rj_rms_ps"]) == (18.0, link_budget.RJ_PS)
    assert (figures["noise_stated_mv"], figures["rj_stated_ps"]) == (18.0, 0.2)
    with pytest.raises(BudgetError):
        link_budget.random_terms(lane_values(), rj_ps=0.0, noise_mv=1.0)


def test_measured_terms_set_the_rate():
    measured = link_budget.evaluate(with_terms(lane_values(post_mv=2.0), (1.2, 1.6, 0.0)), 0, trained(),
                                    margins=False)
    assert measured["noise_rms_mv"] == pytest.approx(2.0, rel=1e-12)
    assert ber(measured) == pytest.approx(expected_ber(2.0, 2.0), rel=0.01)


# MARGINS

def test_search_finds_a_known_root_from_either_side():
    for start in (2.0, 40.0):
        assert link_budget.search(lambda x: math.log10(x) - 1.0, start, 0.1, 100.0, "x") == \
            pytest.approx(10.0, rel=1e-3)


def test_search_without_a_crossing_fails():
    with pytest.raises(BudgetError, match="stays under"):
        link_budget.search(lambda x: -1.0, 1.0, 0.1, 100.0, "x")
    with pytest.raises(BudgetError, match="stays over"):
        link_budget.search(lambda x: 1.0, 1.0, 0.1, 100.0, "x")


def wide_values():
    """The synthetic lane ten times taller, VREF in the middle: the slicers see 49 and 51 mV."""
    values = {name: value * 10 if name.startswith("dq_step_t") else value for name, value in lane_values().items()}
    values["vref_v"] = VDDQ - 10 * MAIN_MV / 2000
    return values


def test_noise_margin_matches_the_gaussian_tail():
    figures = evaluate(wide_values(), trained(), 1.0, 0.5, margins=True)

    def tail(noise):
        return math.log10((special.ndtr(-49 / noise) + special.ndtr(-51 / noise)) / 2) + 12
    assert figures["margin_noise_rms_mv"] == pytest.approx(optimize.brentq(tail, 2.0, 20.0), rel=0.01)


def test_jitter_margin_is_where_the_rate_reaches_the_target():
    figures = evaluate(wide_values(), trained(), 1.0, 0.5, margins=True)
    assert 2.0 < figures["margin_rj_rms_ps"] < 10.0
    # the phase grids of the search and of a plain evaluation differ, so 5 % either side is asked
    below = evaluate(wide_values(), trained(), 1.0, 0.95 * figures["margin_rj_rms_ps"])
    above = evaluate(wide_values(), trained(), 1.0, 1.05 * figures["margin_rj_rms_ps"])
    assert below["ber_log10"] < link_budget.TARGET_LOG10 < above["ber_log10"]
    doubled = evaluate(wide_values(), trained(), 1.0, 2 * figures["margin_rj_rms_ps"])
    assert doubled["ber_log10"] > -6


def test_closed_eye_has_no_margin():
    with pytest.raises(BudgetError, match="stays over"):
        evaluate(lane_values(), trained(), 1.0, 0.5, margins=True)


# SAMPLING INSTANTS

def test_late_instant_is_the_worst_in_either_order():
    centred = evaluate(lane_values(), trained(), 1.0, 2.0)
    first = evaluate(lane_values(), trained(offsets=(30.0, 0.0, 0.0, 0.0)), 1.0, 2.0)
    third = evaluate(lane_values(), trained(offsets=(0.0, 0.0, 30.0, 0.0)), 1.0, 2.0)
    assert first["worst_instant"] == 0
    assert third["worst_instant"] == 2
    assert ber(first) == pytest.approx(ber(third), rel=1e-6)
    each = [10 ** value for value in first["instant_ber_log10_unfloored"]]
    assert ber(first) == pytest.approx(sum(each) / 4, rel=1e-9)
    assert each[0] > 10 * each[1]
    assert each[1] == pytest.approx(10 ** centred["instant_ber_log10_unfloored"][1], rel=0.01)
    assert first["sampling_offset_ps"] == [30.0, 0.0, 0.0, 0.0]


def test_each_instant_takes_the_jitter_of_the_ui_it_decides():
    quad = (0.0, 0.0, 0.0, 52.0)
    shifted = evaluate(lane_values(), trained(sampled=(3, 0, 1, 2), quad=quad), 1.0, 2.0)
    plain = evaluate(lane_values(), trained(quad=quad), 1.0, 2.0)
    assert shifted["worst_instant"] == 0
    assert plain["worst_instant"] == 3


# WORST DQ

def test_worst_picks_the_highest_in_either_order():
    assert link_budget.worst([-12.0, -5.0]) == 1
    assert link_budget.worst([-5.0, -12.0]) == 0
    with pytest.raises(BudgetError):
        link_budget.worst([])


def test_inner_dq_with_two_aggressors_is_the_worst():
    figures = evaluate(lane_values(xtalk_mv=1.5), trained(), 1.0)
    rates = figures["dq_ber_log10_unfloored"]
    assert rates[0] == pytest.approx(rates[7])
    assert rates[1] > rates[0] + 0.1
    assert 1 <= figures["worst_dq"] <= 6
    assert figures["crosstalk_worst_mv"] == pytest.approx(3.0, rel=1e-6)


# REPORT

def test_report_prints_every_term_as_a_figure():
    figures = evaluate(lane_values(), trained(), 1.0)
    lines = link_budget.report(figures).splitlines()
    names = [link_budget.FIGURE.match(line).group(1) for line in lines]
    for name in ("ber_log10", "rj_rms_ps", "noise_rms_mv", "main_cursor_mv", "isi_worst_mv",
                 "crosstalk_worst_mv", "supply_worst_mv", "dj_pp_ps", "slicer_offset_mv_rise",
                 "slicer_aperture_ps", "sampling_offset_ps", "worst_dq"):
        assert name in names
    assert names.count("dq_ber_log10") == 8


def test_counted_errors_compare_with_the_victim_estimate():
    figures = evaluate(lane_values(post_mv=2.0), trained(), 1.0)
    bits = 1_000_000
    errors = round(2 * ber(figures) * bits)
    counted = {"model_error_bits": [bits], "model_errors": [0, errors, 0, 0, 0, 0, 0, 0],
               "mission_prbs_errors": [errors]}
    result = link_budget.compare(figures, counted)
    assert result["ratio"] == pytest.approx(2.0, rel=0.01)
    with pytest.raises(BudgetError):
        link_budget.compare(figures, {**counted, "model_errors": [errors] * 7})


# BAD INPUT

def test_missing_parameter_fails():
    values = lane_values()
    del values["vref_v"]
    with pytest.raises(BudgetError):
        evaluate(values, trained())


def test_table_with_a_gap_fails():
    values = lane_values()
    del values["dq_step_t0100"]
    with pytest.raises(BudgetError):
        evaluate(values, trained())


def test_missing_or_short_trained_figures_fail():
    for broken in ({"model_duty_pct": [50.0] * 3}, {"model_sampling_offset_ps": [0.0, math.nan, 0.0, 0.0]},
                   {"model_sampling_offset_ps": [0.0] * 3}, {"model_sampling_offset_ps": [0.0, 0.0, 40.0, 0.0]},
                   {"model_sampled_ui": [0, 2, 1, 3]}, {"zq_pu": 40.5}):
        with pytest.raises(BudgetError):
            evaluate(lane_values(), {**trained(), **broken})
    for name in ("model_quad_error_ps", "model_sampling_offset_ps", "model_sampled_ui"):
        incomplete = trained()
        del incomplete[name]
        with pytest.raises(BudgetError):
            evaluate(lane_values(), incomplete)


def test_parameters_without_measured_terms_fail():
    with pytest.raises(BudgetError, match="noise_slicer_mv"):
        link_budget.evaluate(lane_values(), 0, trained())
    for name in link_budget.NOISE_TERMS + link_budget.JITTER_TERMS:
        values = with_terms(lane_values())
        del values[name]
        with pytest.raises(BudgetError, match=name):
            link_budget.evaluate(values, 0, trained())


def test_garbled_term_lines_fail(tmp_path):
    for name, value in (("noise_mv", 1.0), ("noise_slicer_mv_rise", 1.0), ("jitter_dcdl_mv", 0.3),
                        ("noise_vref_mv", -0.2), ("jitter_strobe_ps", math.inf)):
        with pytest.raises(BudgetError):
            link_budget.measured_terms({**with_terms(lane_values()), name: value})
    path = tmp_path / "terms.txt"
    path.write_text("noise_slicer_mv = 1.2\njitter_dcdl_ps = about 0.3\n")
    with pytest.raises(BudgetError, match="cannot read"):
        link_budget.with_terms(lane_values(), path)
    path.write_text("noise_slicer_mv = 1.2\nvref_v = 0.6\n")
    with pytest.raises(BudgetError, match="vref_v"):
        link_budget.with_terms(lane_values(), path)
    path.write_text("noise_slicer_mv = 1.2\n")
    with pytest.raises(BudgetError, match="again"):
        link_budget.with_terms(with_terms(lane_values()), path)


def harness_log(done=1, offsets=4):
    return (f"zq_pu = 40\nzq_pd = 40\ntrain_done = {done}\n" + "model_duty_pct = 50\n" * 4
            + "model_quad_error_ps = 0.1\n" * 4 + "model_sampling_offset_ps = 1.0\n" * offsets
            + "".join(f"model_sampled_ui = {k}\n" for k in range(4)))


def test_harness_log_gives_the_four_instants(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(harness_log())
    state = link_budget.trained_from_figures(link_budget.read_figures(log))
    assert state["model_sampling_offset_ps"] == [1.0] * 4
    assert state["model_sampled_ui"] == [0, 1, 2, 3]


def test_harness_log_without_a_finished_training_or_four_instants_fails(tmp_path):
    log = tmp_path / "run.log"
    for text in (harness_log(done=0), harness_log(offsets=3), harness_log(offsets=5)):
        log.write_text(text)
        with pytest.raises(BudgetError):
            link_budget.trained_from_figures(link_budget.read_figures(log))


def test_cli_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in lane_values().items())
                    + "slicer_aperture_ps 2\n")
    with pytest.raises(BudgetError):
        link_budget.read_parameters(path)
    result = subprocess.run([sys.executable, str(ROOT / "model" / "link_budget.py"), str(path), "--ffe", "0"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_cli_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "link_budget.py"), str(tmp_path / "none.txt"),
                             "--ffe", "0"], capture_output=True, text=True)
    assert result.returncode != 0
