import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import parasitics  # noqa: E402
import plan_check  # noqa: E402

CELL = """.subckt inv_pair a y vdd vss
N1 mid a vss vss nmos_lvt l=20n nfin=2 m=1
N2 mid a vdd vdd pmos_lvt l=20n nfin=3 m=1
x1 mid y vdd vss inv
R1 y tap {100*rscale}
.ends
"""


# PARASITIC ESTIMATES

def test_wire_cap_on_local_nets_only():
    text = parasitics.add_estimates(CELL)
    caps = [line.split()[1] for line in text.splitlines() if line.startswith("Cwire")]
    assert caps == ["mid", "tap"]
    assert "{0.15f*wire}" in text


def test_junction_area_scales_with_fins():
    lines = parasitics.add_estimates(CELL).splitlines()
    two = next(line for line in lines if line.startswith("N1"))
    three = next(line for line in lines if line.startswith("N2"))
    assert "asej=1.46e-15" in two and "asej=2.19e-15" in three
    assert "psej=1.08e-07" in two


def test_mismatch_added_once():
    text = parasitics.add_estimates(CELL.replace("m=1\nN2", "m=1 delvtrand={x}\nN2"))
    first = next(line for line in text.splitlines() if line.startswith("N1"))
    assert first.count("delvtrand") == 1
    assert "agauss" in next(line for line in text.splitlines() if line.startswith("N2"))


@pytest.mark.parametrize("broken", [CELL.replace(".ends\n", ""), CELL.replace("nfin=2", "w=20n"),
                                    ".ends\n"])
def test_broken_netlist_fails(broken):
    with pytest.raises(ValueError):
        parasitics.add_estimates(broken)


# PLAN CHECK

LOG = """dr1 tt_25c: dr1_margin_min_ps=31.5, dr1_errors=0, dr1_errors_post=0
dr1 ss_105c: dr1_margin_min_ps=18.25, dr1_errors=0, dr1_errors_post=2
Not a sign-off.
"""
PENDING = """# ROWS NOT MET YET
lane:spec:duty              three trim attempts recorded
lane:goals:area             another of signoff's rows

# PARTS NOT BUILT YET
dr10_strobe_bounce          the supply deck's even-odd alternation is not built
"""


def test_reads_figures_per_corner():
    corners = plan_check.read_figures(LOG, "dr1")
    assert corners["ss_105c"]["dr1_margin_min_ps"] == 18.25
    assert corners["tt_25c"]["dr1_errors"] == 0


def test_misses_are_found_in_either_order():
    for log in (LOG, "\n".join(reversed(LOG.splitlines()))):
        misses, failures, lines = plan_check.judge("dr1", plan_check.read_figures(log, "dr1"), set())
        assert sorted(misses) == [("dr1_errors_post", "ss_105c"), ("dr1_margin_min_ps", "ss_105c")]
        assert sorted(failures) == ["dr1_errors_post at ss_105c", "dr1_margin_min_ps at ss_105c"]
        assert len(lines) == 6


def test_a_pending_figure_is_no_failure():
    pending = {"dr1_margin_min_ps", "dr10_strobe_bounce"}
    misses, failures, lines = plan_check.judge("dr1", plan_check.read_figures(LOG, "dr1"), pending)
    assert len(misses) == 2
    assert failures == ["dr1_errors_post at ss_105c"]
    assert "MISS dr1 ss_105c dr1_margin_min_ps = 18.25 (plan min 20), pending" in lines


def test_corner_only_figure():
    text = "dr4 tt_25c: dr4_closure_mv=9\ndr4 ss_105c: dr4_closure_mv=4.5\n"
    misses, failures, lines = plan_check.judge("dr4", plan_check.read_figures(text, "dr4"), set())
    assert misses == [] and failures == [] and len(lines) == 1


def test_a_failed_run_fails():
    with pytest.raises(plan_check.PlanError):
        plan_check.read_figures("dr1 ss_105c: ngspice: singular matrix; see run.log\n", "dr1")


def test_a_missing_figure_fails():
    with pytest.raises(plan_check.PlanError):
        plan_check.judge("dr1", {"tt_25c": {"dr1_errors": 0, "dr1_errors_post": 0}}, set())


def test_pending_keys_are_the_rows_without_a_colon():
    assert plan_check.pending_keys(PENDING) == {"dr10_strobe_bounce"}


def test_pending_row_without_a_reason_fails():
    with pytest.raises(plan_check.PlanError, match="dr1_errors"):
        plan_check.pending_keys(PENDING + "dr1_errors\n")


def test_the_project_pending_list_reads():
    keys = plan_check.pending_keys(plan_check.PENDING.read_text())
    assert "dr10_strobe_bounce" in keys
    assert not any(":" in key for key in keys)


def run_plan_check(monkeypatch, tmp_path, log, pending):
    (tmp_path / "review.log").write_text(log)
    if pending is not None:
        (tmp_path / "pending").write_text(pending)
    monkeypatch.setattr(plan_check, "PENDING", tmp_path / "pending")
    monkeypatch.setattr(sys, "argv", ["plan_check.py", "dr1", str(tmp_path / "review.log")])
    try:
        plan_check.main()
    except SystemExit as done:
        return done.code
    return 0


def test_a_miss_off_the_pending_list_fails(monkeypatch, tmp_path, capsys):
    code = run_plan_check(monkeypatch, tmp_path, LOG, PENDING + "dr1_errors_post   the post stream\n")
    assert code not in (0, None)
    assert "dr1_margin_min_ps at ss_105c" in str(code)
    assert "dr1_errors_post at" not in str(code)
    assert "MISS dr1 ss_105c dr1_errors_post = 2 (plan max 0), pending" in capsys.readouterr().out


def test_misses_on_the_pending_list_pass(monkeypatch, tmp_path, capsys):
    rows = "dr1_margin_min_ps   the retiming margin\ndr1_errors_post   the post stream\n"
    assert run_plan_check(monkeypatch, tmp_path, LOG, PENDING + rows) == 0
    out = capsys.readouterr().out
    assert "every one pending: dr1_margin_min_ps at ss_105c, dr1_errors_post at ss_105c" in out


def test_met_figures_pass_and_a_stale_row_is_named(monkeypatch, tmp_path, capsys):
    log = LOG.replace("18.25", "22").replace("dr1_errors_post=2", "dr1_errors_post=0")
    assert run_plan_check(monkeypatch, tmp_path, log, PENDING + "dr1_errors_post   the post stream\n") == 0
    out = capsys.readouterr().out
    assert "every plan figure met" in out
    assert "pending row dr1_errors_post covers no miss" in out


def test_no_pending_list_fails(monkeypatch, tmp_path):
    log = LOG.replace("18.25", "22").replace("dr1_errors_post=2", "dr1_errors_post=0")
    assert run_plan_check(monkeypatch, tmp_path, log, None) not in (0, None)
