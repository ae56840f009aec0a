import math
import subprocess
import sys
from pathlib import Path

import pytest
from scipy import special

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


def trained(offset_ps=0.0):
    return {"model_duty_pct": [50.0] * 4, "model_quad_error_ps": [0.0] * 4,
            "model_strobe_offset_ps": offset_ps, "zq_pu": 40, "zq_pd": 40}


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
    figures = link_budget.evaluate(lane_values(), 0, trained(), noise_mv=1.0)
    assert ber(figures) == pytest.approx(expected_ber(0.0, 1.0), rel=0.01)
    assert figures["main_cursor_mv"] == pytest.approx(MAIN_MV, rel=1e-6)


def test_post_cursor_of_either_sign_matches_its_own_formula():
    positive = link_budget.evaluate(lane_values(post_mv=2.0), 0, trained(), noise_mv=1.0)
    negative = link_budget.evaluate(lane_values(post_mv=-2.0), 0, trained(), noise_mv=1.0)
    assert ber(positive) == pytest.approx(expected_ber(2.0, 1.0), rel=0.01)
    assert ber(negative) == pytest.approx(expected_ber(-2.0, 1.0), rel=0.01)
    assert ber(negative) > 2 * ber(positive)


def test_doubled_noise_moves_the_ber_as_the_tail_does():
    single = link_budget.evaluate(lane_values(post_mv=2.0), 0, trained(), noise_mv=1.0)
    double = link_budget.evaluate(lane_values(post_mv=2.0), 0, trained(), noise_mv=2.0)
    assert ber(double) / ber(single) == pytest.approx(expected_ber(2.0, 2.0) / expected_ber(2.0, 1.0), rel=0.01)
    assert double["noise_rms_mv"] == 2.0


def test_sampling_on_the_edge_raises_the_ber():
    centred = link_budget.evaluate(lane_values(), 0, trained(), rj_ps=2.0, noise_mv=1.0)
    # the eye is flat for about 29 ps either side of its centre
    late = link_budget.evaluate(lane_values(), 0, trained(offset_ps=30.0), rj_ps=2.0, noise_mv=1.0)
    assert ber(centred) == pytest.approx(expected_ber(0.0, 1.0), rel=0.01)
    assert ber(late) > 10 * ber(centred)


def test_large_eye_is_floored_and_says_so():
    assert link_budget.evaluate(lane_values(), 0, trained(), noise_mv=1.0)["ber_floored"] == 0
    wide = {name: value * 10 if name.startswith("dq_step_t") else value for name, value in lane_values().items()}
    wide["vref_v"] = VDDQ - 10 * MAIN_MV / 2000
    floored = link_budget.evaluate(wide, 0, trained(), noise_mv=1.0)
    assert floored["ber_floored"] == 1
    assert floored["ber_log10"] == link_budget.BER_FLOOR_LOG10
    assert floored["ber_log10_unfloored"] < link_budget.BER_FLOOR_LOG10


# WORST DQ

def test_worst_picks_the_highest_in_either_order():
    assert link_budget.worst([-12.0, -5.0]) == 1
    assert link_budget.worst([-5.0, -12.0]) == 0
    with pytest.raises(BudgetError):
        link_budget.worst([])


def test_inner_dq_with_two_aggressors_is_the_worst():
    figures = link_budget.evaluate(lane_values(xtalk_mv=1.5), 0, trained(), noise_mv=1.0)
    rates = figures["dq_ber_log10_unfloored"]
    assert rates[0] == pytest.approx(rates[7])
    assert rates[1] > rates[0] + 0.1
    assert 1 <= figures["worst_dq"] <= 6
    assert figures["crosstalk_worst_mv"] == pytest.approx(3.0, rel=1e-6)


# REPORT

def test_report_prints_every_term_as_a_figure():
    figures = link_budget.evaluate(lane_values(), 0, trained(), noise_mv=1.0)
    lines = link_budget.report(figures).splitlines()
    names = [link_budget.FIGURE.match(line).group(1) for line in lines]
    for name in ("ber_log10", "rj_rms_ps", "noise_rms_mv", "main_cursor_mv", "isi_worst_mv",
                 "crosstalk_worst_mv", "supply_worst_mv", "dj_pp_ps", "slicer_offset_mv_rise",
                 "slicer_aperture_ps", "sampling_offset_ps", "worst_dq"):
        assert name in names
    assert names.count("dq_ber_log10") == 8


def test_counted_errors_compare_with_the_victim_estimate():
    figures = link_budget.evaluate(lane_values(post_mv=2.0), 0, trained(), noise_mv=1.0)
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
        link_budget.evaluate(values, 0, trained())


def test_table_with_a_gap_fails():
    values = lane_values()
    del values["dq_step_t0100"]
    with pytest.raises(BudgetError):
        link_budget.evaluate(values, 0, trained())


def test_missing_or_short_trained_figures_fail():
    for broken in ({"model_duty_pct": [50.0] * 3}, {"model_strobe_offset_ps": math.nan}, {"zq_pu": 40.5}):
        with pytest.raises(BudgetError):
            link_budget.evaluate(lane_values(), 0, {**trained(), **broken})
    incomplete = trained()
    del incomplete["model_quad_error_ps"]
    with pytest.raises(BudgetError):
        link_budget.evaluate(lane_values(), 0, incomplete)


def test_jitter_or_noise_under_the_least_fails():
    with pytest.raises(BudgetError):
        link_budget.evaluate(lane_values(), 0, trained(), rj_ps=0.2)
    with pytest.raises(BudgetError):
        link_budget.evaluate(lane_values(), 0, trained(), noise_mv=0.5)


def test_harness_log_without_a_finished_training_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("zq_pu = 40\nzq_pd = 40\ntrain_done = 0\n" + "model_duty_pct = 50\n" * 4
                   + "model_quad_error_ps = 0.1\n" * 4 + "model_strobe_offset_ps = 1.0\n")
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
