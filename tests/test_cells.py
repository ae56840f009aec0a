import os
import shutil
import subprocess
from pathlib import Path

import pytest

import parasitics

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


# NETLIST READING

def devices(text):
    """Each FinFET as (name, drain, gate, source, body, model, l, nfin), in netlist order."""
    found = []
    for line in parasitics.logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "Nn":
            continue
        sizes = dict(token.split("=", 1) for token in tokens[6:] if "=" in token)
        if "l" not in sizes or "nfin" not in sizes:
            raise ValueError(f"FinFET without l or nfin: {line}")
        found.append(tuple(tokens[:6]) + (sizes["l"], sizes["nfin"]))
    if not found:
        raise ValueError("no FinFET in the netlist")
    return found


def ports(text):
    heads = [line.split() for line in parasitics.logical_lines(text) if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise ValueError(f"{len(heads)} subcircuits where one was expected")
    return heads[0][1:]


def wire_loads(text):
    return [line.split()[1] for line in parasitics.add_estimates(text).splitlines() if line.startswith("Cwire")]


def differences(cell, reference):
    found = []
    if ports(cell) != ports(reference):
        found.append(f"ports {ports(cell)} against {ports(reference)}")
    ours, theirs = devices(cell), devices(reference)
    found += [f"{a} against {b}" for a, b in zip(ours, theirs) if a != b]
    if len(ours) != len(theirs):
        found.append(f"{len(ours)} devices against {len(theirs)}")
    if wire_loads(cell) != wire_loads(reference):
        found.append(f"wire loads {wire_loads(cell)} against {wire_loads(reference)}")
    return found


# STROBE 4:1 CELL

@pytest.fixture(scope="module")
def strobe_mux(tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    folder = tmp_path_factory.mktemp("xschem")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "--rcfile",
                    str(ROOT / "xschemrc"), "-o", str(folder), "--netlist_filename", "strobe_mux.spice",
                    str(ROOT / "cells/strobe_mux.sch")],
                   cwd=ROOT, env={**os.environ, "HOME": str(home)}, check=True, capture_output=True)
    return (folder / "strobe_mux.spice").read_text()


REFERENCE = (CASES / "strobe_mux_spice.sp").read_text()


def test_strobe_mux_cell_matches_the_spice_subcircuit(strobe_mux):
    assert len(devices(strobe_mux)) == 68
    assert differences(strobe_mux, REFERENCE) == []


def test_strobe_mux_cell_draws_mismatch_in_the_same_order(strobe_mux):
    built = parasitics.add_estimates(strobe_mux)
    names = [line.split()[0] for line in built.splitlines() if "agauss" in line]
    assert names == [device[0] for device in devices(REFERENCE)]
    assert all(line.count("agauss") == 1 for line in built.splitlines() if line.startswith("N"))


@pytest.mark.parametrize("change", [
    ("N53 y anyb vss vss nmos_lvt l=20n nfin=14", "N53 y anyb vss vss nmos_lvt l=20n nfin=7"),
    ("N67 y_c anyb_c vss", "N67 anyb_c y_c vss"),
    ("N49 anyb even vss vss nmos_lvt", "N49 anyb even vss vss pmos_lvt"),
    ("N55 even branch2 even_2", "N55 even branch0 even_2"),
    ("ck270 y y_c vdd vss", "ck270 y_c y vdd vss"),
    ("N56 even_2 branch0 vss vss nmos_lvt l=20n nfin=1\n", ""),
])
def test_a_changed_device_is_found(strobe_mux, change):
    old, new = change
    assert old in REFERENCE
    changed = REFERENCE.replace(old, new)
    assert differences(strobe_mux, changed)
    assert differences(changed, strobe_mux)


def test_swapped_draw_order_is_found(strobe_mux):
    first = "N41 even branch0 even_1 vss nmos_lvt l=20n nfin=1\n"
    second = "N42 even_1 branch2 vss vss nmos_lvt l=20n nfin=1\n"
    swapped = REFERENCE.replace(first + second, second + first)
    assert swapped != REFERENCE
    assert differences(strobe_mux, swapped)


@pytest.mark.parametrize("broken", ["", ".subckt a x\n.ends\n", REFERENCE.replace("nfin=", "w=")])
def test_a_netlist_without_devices_or_sizes_fails(broken):
    with pytest.raises(ValueError):
        devices(broken)
