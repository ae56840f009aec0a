from pathlib import Path

import pytest
from pytest import approx

import seed_scan
from seed_scan import ScanError, SimulationError

ROOT = Path(__file__).resolve().parents[1]


def rows(values):
    """Offsets by seed from (seed, comparator, rise, fall) tuples, in the order given."""
    return {seed: dict(zip(seed_scan.OFFSETS, row)) for seed, *row in values}


# SIGMA

def test_sigma_of_known_offsets():
    mean, sigma = seed_scan.spread([1.0, 2.0, 3.0, 4.0, 5.0])
    assert mean == approx(3.0)
    assert sigma == approx(2.5 ** 0.5)


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, float("nan"), 2.0], [4.0, 4.0, 4.0], []])
def test_sigma_needs_varied_finite_offsets(values):
    with pytest.raises(ScanError):
        seed_scan.spread(values)


# PICK

STATS = {"cmp_offset_mv": (1.0, 5.0), "slicer_offset_mv": (0.0, 2.0), "slicer_fall_offset_mv": (0.5, 1.0)}


def test_two_sigma_is_the_boundary_on_either_side():
    offsets = rows([(1, 10.9, 0, 0), (2, 11.1, 0, 0), (3, -9.1, 0, 0), (4, -8.9, 0, 0)])
    assert seed_scan.beyond(offsets, STATS, seed_scan.COMPARATOR) == [2, 3]


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_seed_beyond_is_picked_in_either_order(order):
    values = [(5, 30.0, 0, 0), (9, -12.0, 4.5, 0), (12, 0, 0, 2.6), (17, 0, -4.2, 0), (21, 0, 0, 0)]
    offsets = rows(values[::order])
    assert seed_scan.pick(offsets, STATS, seed_scan.COMPARATOR, "comparator") == 5
    assert seed_scan.pick(offsets, STATS, seed_scan.SLICERS, "slicer") == 9


@pytest.mark.parametrize("order", [1, -1])
def test_either_slicer_edge_counts(order):
    values = [(3, 0, 0, 2.6), (8, 0, 4.2, 0)]
    assert seed_scan.pick(rows(values[::order]), STATS, seed_scan.SLICERS, "slicer") == 3
    values = [(3, 0, 4.2, 0), (8, 0, 0, 2.6)]
    assert seed_scan.pick(rows(values[::order]), STATS, seed_scan.SLICERS, "slicer") == 3


def test_pick_from_the_scan_statistics():
    comparator = [0.0] * 39 + [20.0]
    offsets = {seed + 1: {"cmp_offset_mv": value, "slicer_offset_mv": seed % 5, "slicer_fall_offset_mv": seed % 3}
               for seed, value in enumerate(comparator)}
    stats = seed_scan.statistics(offsets, seed_scan.OFFSETS)
    assert stats["cmp_offset_mv"] == approx((0.5, 10 ** 0.5))
    assert seed_scan.pick(offsets, stats, seed_scan.COMPARATOR, "comparator") == 40


def test_a_seed_with_a_failed_deck_is_neither_counted_nor_picked():
    nan = float("nan")
    values = [(seed, 0.0, 0.1 * seed, -0.1 * seed) for seed in range(1, 21)]
    offsets = rows(values + [(21, 40.0, nan, nan), (22, -40.0, 0.0, 0.0)])
    stats = seed_scan.statistics(offsets, seed_scan.OFFSETS)
    assert stats["slicer_offset_mv"][0] == approx(1.0)
    assert seed_scan.beyond(offsets, stats, seed_scan.COMPARATOR) == [21, 22]
    assert seed_scan.pick(offsets, stats, seed_scan.COMPARATOR, "comparator") == 22
    assert "failed" in seed_scan.table(offsets, stats).splitlines()[21]


def test_no_seed_beyond_fails():
    with pytest.raises(ScanError):
        seed_scan.pick(rows([(1, 1.0, 0, 0), (2, 2.0, 0, 0)]), STATS, seed_scan.COMPARATOR, "comparator")


# DECK LOGS

def test_offsets_read_from_a_log():
    text = "Circuit: x\ncmp_offset_mv = -15.0146\nslicer_offset_mv = -1.171875000e+00\n"
    assert seed_scan.read_offsets(text, ["cmp_offset_mv", "slicer_offset_mv"], "log") == approx(
        {"cmp_offset_mv": -15.0146, "slicer_offset_mv": -1.171875})


@pytest.mark.parametrize("text", [
    "slicer_offset_mv = 2.0\n",
    "cmp_offset_mv = -1.5e\n",
    "cmp_offset_mv = nan\n",
    "cmp_offset_mv = 3.0 mV\n",
    "cmp_offset_mv = 3.0\ncmp_offset_mv = 3.0\n",
    "cmp_offset_mv = \n",
])
def test_a_garbled_log_fails(text):
    with pytest.raises(SimulationError):
        seed_scan.read_offsets(text, ["cmp_offset_mv"], "log")


def test_ngspice_failure_is_told_from_a_clean_run(tmp_path):
    (tmp_path / "run.log").write_text("Initial Transient Solution\nslicer_offset_mv = 1.0\n")
    (tmp_path / "run.err").write_text("Warning: singular matrix:  check node dq\n")
    assert seed_scan.ngspice_failure(tmp_path, 0) is None
    assert "exit code 1" in seed_scan.ngspice_failure(tmp_path, 1)
    (tmp_path / "run.log").write_text("Transient solution failed -\n")
    assert "Transient solution failed" in seed_scan.ngspice_failure(tmp_path, 0)
    (tmp_path / "run.log").write_text("Error: a slicer offset lies outside the 30 mV search range\n")
    assert "30 mV search range" in seed_scan.ngspice_failure(tmp_path, 0)
    (tmp_path / "run.log").write_text("slicer_offset_mv = 1.0\n")
    (tmp_path / "run.err").unlink()
    assert "no run.err" in seed_scan.ngspice_failure(tmp_path, 0)


# SCAN DECKS

@pytest.mark.parametrize("block", sorted(seed_scan.BLOCKS))
def test_scan_deck_keeps_the_netlist_line_for_line(block):
    source = seed_scan.block_source(block)
    _, netlist, _, _ = seed_scan.split_deck(source, block)
    body = seed_scan.scan_body(source, block)
    _, kept, _, search = seed_scan.split_deck(source.splitlines()[0] + "\n" + body, block)
    assert kept == netlist
    assert [line for line in search if line.strip().startswith("tran")]


def test_monitor_scan_runs_its_own_search():
    source = seed_scan.block_source("monitor")
    body = seed_scan.scan_body(source, "monitor")
    assert seed_scan.MONITOR_SEARCH in body
    assert "2048n" not in body and "dac_lsb_mv" not in body


DRAM = """dram deck
vdq dq 0 1
.control
tran 1p 1n
print rx_delay_ps
let slicer_offset_mv = 1
echo "slicer_fall_offset_mv = 2"
print slicer_offset_mv
tran 1p 2n
print slicer_sample_ps
.endc
"""


def test_receiver_scan_stops_after_both_offsets():
    body = seed_scan.scan_body(DRAM, "dram_rx")
    assert body.splitlines()[-2:] == ["print slicer_offset_mv", ".endc"]
    assert "slicer_sample_ps" not in body and "tran 1p 1n" in body


def test_receiver_deck_that_prints_no_offset_fails():
    with pytest.raises(ScanError):
        seed_scan.scan_body(DRAM.replace('echo "slicer_fall_offset_mv = 2"\n', ""), "dram_rx")


def test_deck_without_one_analysis_block_fails():
    with pytest.raises(ScanError):
        seed_scan.split_deck("title\nr1 a 0 1k\n.end\n", "deck")
    with pytest.raises(ScanError):
        seed_scan.split_deck("title\n.control\nop\n.endc\n.control\nop\n.endc\n", "deck")


def test_scan_file_of_other_netlists_is_not_reused(tmp_path):
    path = tmp_path / "scan.txt"
    offsets = rows([(1, -15.0, -1.2, 3.5), (2, 4.0, 0.5, -0.5)])
    seed_scan.write_offsets(path, "aaaa", offsets)
    assert seed_scan.read_scan(path, "aaaa") == offsets
    assert seed_scan.read_scan(path, "bbbb") is None
    path.write_text(path.read_text() + "3 1.0\n")
    with pytest.raises(ScanError):
        seed_scan.read_scan(path, "aaaa")


def test_a_deck_change_stops_the_runs(monkeypatch):
    stamps = iter(["aaaa", "bbbb"])
    monkeypatch.setattr(seed_scan, "fingerprint", lambda cells: next(stamps))
    work = seed_scan.unchanged(lambda block, seed: seed, "cells.spice", "aaaa")
    assert work("monitor", 3) == 3
    with pytest.raises(seed_scan.DeckChanged):
        work("monitor", 4)
