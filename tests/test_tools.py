import sys

import pytest

import parasitics
import plan_check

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
    # mid reaches no gate here (x1's inv is not in the table) and tap one resistor end: one pin each
    assert "Cwire0 mid 0 {0.15f*wire*1}" in text


# A driver pair into a net that reaches a CMOS stage (P and N on one gate: one pin), a device drawn
# as two fingers (one pin), a transmission gate's diffusion (a pin only on a port) and a resistor.
LOADS = """.subckt loads a y b vdd vss
N1 n1 a vss vss nmos_lvt l=20n nfin=2
N2 n1 a vdd vdd pmos_lvt l=20n nfin=2
N3 out n1 vss vss nmos_lvt l=20n nfin=1
N4 out n1 vdd vdd pmos_lvt l=20n nfin=2
N5 y n1 tail vss nmos_lvt l=20n nfin=1
N6 y n1 tail vss nmos_lvt l=20n nfin=1
N7 n1 en b vss nmos_lvt l=20n nfin=1
N8 n1 enb b vdd pmos_lvt l=20n nfin=1
N9 b en y vss nmos_lvt l=20n nfin=1
N10 b enb y vdd pmos_lvt l=20n nfin=1
N11 vss n1 vss vss nmos_lvt l=20n nfin=4
R1 n1 y 1k
.ends
"""


def test_a_leaf_cell_is_one_pin_a_port_and_one_route_a_net():
    table = parasitics.pin_table([LOADS])
    assert table["loads"] == {"a": 1, "y": 1, "b": 1, "vdd": 0, "vss": 0}
    text = parasitics.add_estimates(LOADS)
    assert all(line.endswith("{0.15f*wire*1}") for line in text.splitlines() if line.startswith("Cwire"))
    assert "Cwire0 n1 0 {0.15f*wire*1*mult}" in parasitics.add_estimates(LOADS, ("mult=1",))


# The same devices placed in a level, beside one instance of the leaf cell
MIXED = LOADS.replace(".subckt loads", ".subckt mixed").replace("R1 n1 y 1k\n", "R1 n1 y 1k\nxload n1 y b vdd vss loads\n")


def test_devices_placed_in_a_level_add_their_own_pins():
    table = parasitics.pin_table([LOADS, MIXED])
    # a: the input pair, one poly line. y: the fingers' diffusion hung on tail, the transmission
    # gate's, the resistor and the leaf cell. b: both transmission gates' far sides and the leaf cell.
    assert table["mixed"] == {"a": 1, "y": 4, "b": 3, "vdd": 0, "vss": 0}
    text = parasitics.add_estimates(MIXED, (), table)
    # n1: the CMOS stage N3/N4, the fingers N5/N6, the MOS capacitor N11, the resistor and the leaf
    # cell; the transmission gate's diffusion on a local net is shared and no pin
    assert "Cwire0 n1 0 {0.15f*wire*5}" in text
    # a net that only drives still carries one pin's wire
    assert "out 0 {0.15f*wire*1}" in text


LEVEL = """.subckt level a b y vdd vss
xone a y b vdd vss loads mult=4
xtwo a mid b vdd vss loads
xthree mid y b vdd vss loads
.ends
"""


def test_instance_units_multiply_port_pins():
    table = parasitics.pin_table([LOADS, LEVEL])
    assert table["level"] == {"a": 5, "b": 6, "y": 5, "vdd": 0, "vss": 0}
    assert "Cwire0 mid 0 {0.15f*wire*2}" in parasitics.add_estimates(LEVEL, (), table)


def test_top_wires_count_the_blocks_pins_once_on_each_net():
    table = parasitics.pin_table([LOADS, LEVEL])
    deck = """title
.subckt local p q
r1 p q 1k
.ends
vsource a 0 dc 1
rbench a in 50
xlevel in b y vdd 0 level
xloads in y b vdd 0 loads mult=2
xchannel y far local
.control
xnot in a control line
.endc
.end
"""
    wires = parasitics.top_wires(deck, table).splitlines()
    assert wires == ["cwire_top0 in 0 {0.15f*wire*7}", "cwire_top1 b 0 {0.15f*wire*8}",
                     "cwire_top2 y 0 {0.15f*wire*7}"]


@pytest.mark.parametrize("line", ["xbad a y b vdd vss loads mult=k", "xbad a y vdd vss loads"])
def test_a_bad_instance_fails(line):
    with pytest.raises(ValueError):
        parasitics.pin_table([LOADS, f".subckt top a y b vdd vss\n{line}\n.ends\n"])


def test_the_pin_table_reads_back_and_a_garbled_one_fails():
    table = parasitics.pin_table([LOADS, LEVEL])
    assert parasitics.read_table(parasitics.write_table(table)) == table
    for garbled in ["", "# only a comment\n", "loads a\n", "loads a one\n"]:
        with pytest.raises(ValueError):
            parasitics.read_table(garbled)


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


def test_a_net_on_several_ports_of_one_instance_gets_one_wire_line():
    table = parasitics.pin_table([LOADS])
    wires = parasitics.top_wires("title\nxtie high high high vdd 0 loads\n.end\n", table).splitlines()
    assert wires == ["cwire_top0 high 0 {0.15f*wire*3}"]


def test_a_net_held_by_a_bench_source_takes_no_wire():
    table = parasitics.pin_table([LOADS])
    deck = "title\nvcode a 0 dc 0.7\nvstep b a dc 0.1\nrfeed c 0 1k\nxone a y b vdd 0 loads\nxtwo c y d vdd 0 loads\n.end\n"
    assert parasitics.held_nets(parasitics.top_lines(deck)) == {"0", "a", "b"}
    nets = [line.split()[1] for line in parasitics.top_wires(deck, table).splitlines()]
    assert nets == ["y", "c", "d"]
