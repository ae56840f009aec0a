import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from pytest import approx

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "bench" / "blocks"
DECKS = sorted(BLOCKS.glob("*.sp")) + sorted((ROOT / "bench").glob("*.sp"))
# Set by signoff's header for each corner; a deck that sets one again overrides the corner.
CORNER_PARAMETERS = {"vdd", "vddq", "rscale", "cscale", "wire", "rzq"}


# DECK TEXT

def assigned_parameters(text):
    """Names that a deck's .param and .csparam cards and alterparam commands set, in order."""
    names = []
    for line in text.splitlines():
        card = re.match(r"^\s*(\.param|\.csparam|alterparam)\s+(.*)$", line, re.I)
        if card:
            names += [name.lower() for name in re.findall(r"([A-Za-z_]\w*)\s*=", card.group(2))]
    return names


def instances(text):
    """Element lines ahead of the .control block, continuations joined, spacing normalised."""
    found = []
    for line in text.splitlines()[1:]:
        stripped = line.strip()
        if stripped.lower() == ".control":
            break
        if stripped.startswith("+") and found:
            found[-1] += " " + " ".join(stripped[1:].split())
        elif stripped and stripped[0] not in "*.$":
            found.append(" ".join(stripped.split()))
    return found


def section(block, first, last):
    """Lines of a block deck from the comment line `first` up to the line before `last`."""
    lines = (BLOCKS / f"{block}.sp").read_text().splitlines()
    start = lines.index(first)
    return "\n".join(lines[start:lines.index(last, start)])


def test_assigned_parameters_reads_cards_and_commands():
    text = ".param rscale=1 cscale=1\n.param podlow={vddq*48/98} tcode=3n\n  alterparam vddq = 0.7\n.csparam vhalf={vdd/2}\n"
    assert assigned_parameters(text) == ["rscale", "cscale", "podlow", "tcode", "vddq", "vhalf"]


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_decks_leave_the_corner_parameters_alone(deck):
    assert not CORNER_PARAMETERS & set(assigned_parameters(deck.read_text()))


def test_instances_join_continuations_and_stop_at_control():
    text = "title\n* comment\nxa a b\n+ c d sub\nr1 a 0  1k\n.param x=1\n.control\nxb never\n.endc\n"
    assert instances(text) == ["xa a b c d sub", "r1 a 0 1k"]


def test_receiver_decks_hold_the_same_instances():
    # The slicer_fall deck must draw the dram_rx deck's mismatch under the same seed.
    rx = instances((BLOCKS / "dram_rx.sp").read_text())
    fall = instances((BLOCKS / "slicer_fall.sp").read_text())
    assert rx == fall
    assert any(line.startswith("xrx ") for line in rx)


# DECK ANALYSIS CODE, RUN IN NGSPICE ON SET VALUES

def control_run(tmp_path, body):
    """stdout of ngspice on a deck of one .control block; no circuit, so no models."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    (tmp_path / "deck.sp").write_text(f"analysis test\n.control\n{body}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return done.stdout + done.stderr


def printed(text, prefix):
    """{code: value} of the lines `prefix_cNN = value`."""
    return {int(code): float(value) for code, value in re.findall(rf"(?m)^{prefix}_c(\d+) = (\S+)$", text)}


def dcdl_tables(tmp_path, delay6, delay4):
    """The DCDL deck's table code on measured delays in ps (missing codes at -1e3), tables printed."""
    body = ["let missing = -1e3", "let delay6 = vector(64)*0 + missing", "let delay4 = vector(128)*0 + missing"]
    body += [f"let delay6[{code}] = {value!r}" for code, value in delay6.items()]
    body += [f"let delay4[{code}] = {value!r}" for code, value in delay4.items()]
    body.append(section("dcdl", "* TABLES, STRAIGHT INSIDE EACH BLOCK OF 16 CODES", "* QUADRATURE FIGURES"))
    body += ["let code = 0", "repeat 64", "  let value = table6[code]", '  echo "t6_c$&code = $&value"',
             "  let code = code + 1", "end", "let code = 0", "repeat 128", "  let value = table4[code]",
             '  echo "t4_c$&code = $&value"', "  let code = code + 1", "end"]
    text = control_run(tmp_path, "\n".join(body))
    return printed(text, "t6"), printed(text, "t4"), text


def block_ends(count):
    return [code for start in range(0, count, 16) for code in (start, start + 15)]


def test_dcdl_tables_run_straight_between_block_ends(tmp_path):
    # A curved delay: the table takes the measured ends and the chord between them.
    def curve6(code):
        return 30 + 0.4 * code + 0.002 * code ** 2

    def curve4(code):
        return 120 + 0.6 * code - 0.001 * code ** 2

    table6, table4, _ = dcdl_tables(tmp_path, {c: curve6(c) for c in block_ends(64)},
                                    {c: curve4(c) for c in block_ends(128)})
    assert sorted(table6) == list(range(64)) and sorted(table4) == list(range(128))
    for code in block_ends(64):
        assert table6[code] == approx(curve6(code), abs=1e-4)
    assert table6[20] == approx(curve6(16) + (curve6(31) - curve6(16)) * 4 / 15, abs=1e-4)
    assert table6[20] != approx(curve6(20), abs=1e-3)
    assert table4[100] == approx(curve4(96) + (curve4(111) - curve4(96)) * 4 / 15, abs=1e-3)
    assert table4[127] == approx(curve4(127), abs=1e-3)


def test_dcdl_tables_refuse_a_missing_block_end(tmp_path):
    ends4 = {c: 120 + 0.6 * c for c in block_ends(128)}
    del ends4[79]
    *_, text = dcdl_tables(tmp_path, {c: 30 + 0.4 * c for c in block_ends(64)}, ends4)
    assert "Error: a delay table lacks a measured block end" in text


@pytest.mark.parametrize("block, up, down", [("zq_table", "replica_pullup_current_a", "replica_pulldown_current_a"),
                                             ("driver_table", "pullup_current_a", "pulldown_current_a")])
def test_leg_tables_add_each_set_bit_to_code_zero(tmp_path, block, up, down):
    # Unequal steps, so a swapped bit or a dropped code 0 current shows.
    steps_up = [1e-5 * (2 ** bit) * (1 + 0.01 * bit) for bit in range(6)]
    steps_down = [-3e-5 * (2 ** bit) * (1 - 0.02 * bit) for bit in range(6)]
    leak_up, leak_down = 2e-9, -5e-9
    body = ["let pullup = vector(7)", "let pulldown = vector(7)", f"let pullup[0] = {leak_up!r}",
            f"let pulldown[0] = {leak_down!r}"]
    for bit in range(6):
        body += [f"let pullup[{bit + 1}] = {leak_up + steps_up[bit]!r}",
                 f"let pulldown[{bit + 1}] = {leak_down + steps_down[bit]!r}"]
    lines = (BLOCKS / f"{block}.sp").read_text().splitlines()
    start = lines.index("* TABLES")
    body += lines[start:lines.index(".endc", start)]
    text = control_run(tmp_path, "\n".join(body))
    pulled_up, pulled_down = printed(text, up), printed(text, down)
    assert sorted(pulled_up) == list(range(1, 64)) and sorted(pulled_down) == list(range(1, 64))
    for code in [1, 5, 32, 42, 63]:
        bits = [(code >> bit) & 1 for bit in range(6)]
        assert pulled_up[code] == approx(leak_up + np.dot(bits, steps_up), rel=1e-5)
        assert pulled_down[code] == approx(leak_down + np.dot(bits, steps_down), rel=1e-5)
