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


def test_reads_figures_per_corner():
    corners = plan_check.read_figures(LOG, "dr1")
    assert corners["ss_105c"]["dr1_margin_min_ps"] == 18.25
    assert corners["tt_25c"]["dr1_errors"] == 0


def test_misses_are_printed_in_either_order():
    for log in (LOG, "\n".join(reversed(LOG.splitlines()))):
        misses, lines = plan_check.judge("dr1", plan_check.read_figures(log, "dr1"))
        assert len(misses) == 2
        assert all("ss_105c" in miss for miss in misses)
        assert len(lines) == 6


def test_corner_only_figure():
    text = "dr4 tt_25c: dr4_closure_mv=9\ndr4 ss_105c: dr4_closure_mv=4.5\n"
    misses, lines = plan_check.judge("dr4", plan_check.read_figures(text, "dr4"))
    assert misses == [] and len(lines) == 1


def test_a_failed_run_fails():
    with pytest.raises(plan_check.PlanError):
        plan_check.read_figures("dr1 ss_105c: ngspice: singular matrix; see run.log\n", "dr1")


def test_a_missing_figure_fails():
    with pytest.raises(plan_check.PlanError):
        plan_check.judge("dr1", {"tt_25c": {"dr1_errors": 0, "dr1_errors_post": 0}})
