import pytest

import corner_table
from corner_table import TableError

LIMITS = """
[[spec]]
name = "eye"
figure = "lane.eye_height_mv"
min = 80
unit = "mV"

[[spec]]
name = "duty"
figure = "train.duty_pct"
min = 48.5
max = 51.5
unit = "%"

[[spec]]
name = "ber"
figure = "train.ber_log10"
max = -12
unit = "log10"
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return corner_table.read_limits(path)


def values_file(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_margin_is_the_distance_to_the_nearer_bound(limits):
    assert corner_table.margin(limits["eye"], 105.0) == pytest.approx(25.0)
    assert corner_table.margin(limits["eye"], 70.0) == pytest.approx(-10.0)
    assert corner_table.margin(limits["duty"], 49.0) == pytest.approx(0.5)
    assert corner_table.margin(limits["duty"], 51.0) == pytest.approx(0.5)
    assert corner_table.margin(limits["duty"], 52.0) == pytest.approx(-0.5)
    assert corner_table.margin(limits["ber"], -14.2) == pytest.approx(2.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_least_margin_in_either_order(tmp_path, limits, order):
    lines = ["duty,tt_25c wire=1,50.2,%,schematic", "duty,tt_25c wire=1,48.9,%,schematic",
             "duty,tt_25c wire=1,51.3,%,schematic"][::order]
    values = corner_table.read_values(values_file(tmp_path, lines))
    found = corner_table.worst(limits, values, lambda corner, settings: (corner, settings["wire"]))
    assert found[("duty", ("tt_25c", "1"))] == (pytest.approx(51.3), pytest.approx(0.2))


def test_wire_table_keeps_the_two_wires_and_corners_apart(tmp_path, limits):
    lines = ["eye,ss_105c wire=1,105.2,mV,schematic", "eye,ss_105c wire=2,93.8,mV,schematic",
             "ber,ss_105c wire=1,-14.2,log10,schematic", "ber,tt_25c wire=2,-20,log10,schematic"]
    table = corner_table.wire_table(limits, corner_table.read_values(values_file(tmp_path, lines)))
    eye = next(line for line in table.splitlines() if line.startswith("| eye"))
    cells = [item.strip() for item in eye.strip("|").split("|")]
    assert cells[3] == "schematic"
    # tt w1, tt w2, ss w1, ss w2, ff w1, ff w2
    assert cells[4:] == ["..", "..", "105.2 (+25.2)", "93.8 (+13.8)", "..", ".."]
    ber = next(line for line in table.splitlines() if line.startswith("| ber"))
    cells = [item.strip() for item in ber.strip("|").split("|")]
    assert cells[3] == "model"
    assert cells[4:8] == ["..", "-20 (+8)", "-14.2 (+2.2)", ".."]


def test_a_value_without_a_wire_setting_fails(tmp_path, limits):
    values = corner_table.read_values(values_file(tmp_path, ["eye,ss_105c,105.2,mV,schematic"]))
    with pytest.raises(TableError, match="wire"):
        corner_table.wire_table(limits, values)


@pytest.mark.parametrize("text", ["", "row,where\n", "row,where,value,unit,netlist\neye,ss_105c,abc,mV,s\n",
                                  "row,where,value,unit,netlist\neye,ss_105c\n",
                                  "row,where,value,unit,netlist\neye,ss_105c wire,1,mV,s\n",
                                  "row,where,value,unit,netlist\n"])
def test_garbled_or_empty_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        corner_table.read_values(path)


def test_missing_values_and_unknown_rows_fail(tmp_path, limits):
    with pytest.raises(TableError):
        corner_table.read_values(tmp_path / "none.csv")
    values = corner_table.read_values(values_file(tmp_path, ["gain,tt_25c wire=1,3,dB,schematic"]))
    with pytest.raises(TableError, match="gain"):
        corner_table.wire_table(limits, values)


def test_a_bench_without_wire_stands_at_both_settings(tmp_path, limits):
    values = corner_table.read_values(values_file(tmp_path, ["eye,ss_105c,105.2,mV,schematic"]))
    spread = corner_table.at_wires(values, corner_table.WIRES)
    assert [(corner, settings, value) for _, corner, settings, value in spread] == [
        ("ss_105c", {"wire": "1"}, 105.2), ("ss_105c", {"wire": "2"}, 105.2)]
    eye = next(line for line in corner_table.wire_table(limits, spread).splitlines() if line.startswith("| eye"))
    assert [item.strip() for item in eye.strip("|").split("|")][6:8] == ["105.2 (+25.2)", "105.2 (+25.2)"]
    wired = corner_table.read_values(values_file(tmp_path, ["eye,ss_105c wire=2,93.8,mV,schematic"], "wired.csv"))
    with pytest.raises(TableError, match="wire setting"):
        corner_table.at_wires(wired, corner_table.WIRES)


def test_a_run_at_the_corners_own_settings_stands_at_wire_1(tmp_path, limits):
    values = corner_table.read_values(values_file(tmp_path, ["eye,ss_105c,105.2,mV,schematic"]))
    assert [settings for _, _, settings, _ in corner_table.at_wires(values, ["1"])] == [{"wire": "1"}]
    wired = corner_table.read_values(values_file(tmp_path, ["eye,ss_105c wire=2,93.8,mV,schematic"], "wired.csv"))
    with pytest.raises(TableError, match="wire setting"):
        corner_table.at_wires(wired, ["1"])


def test_signoffs_wire_settings_are_read_as_numbers(tmp_path, limits):
    lines = ["eye,ss_105c wire=1.0,105.2,mV,schematic", "eye,ss_105c wire=2.0,93.8,mV,schematic"]
    table = corner_table.wire_table(limits, corner_table.read_values(values_file(tmp_path, lines)))
    eye = next(line for line in table.splitlines() if line.startswith("| eye"))
    assert [item.strip() for item in eye.strip("|").split("|")][6:8] == ["105.2 (+25.2)", "93.8 (+13.8)"]
    garbled = corner_table.read_values(values_file(tmp_path, ["eye,ss_105c wire=x,93.8,mV,schematic"], "bad.csv"))
    with pytest.raises(TableError, match="wire setting"):
        corner_table.wire_table(limits, garbled)


def test_a_configuration_adds_its_own_rows_to_the_included_limits(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    config = tmp_path / "signoff" / "lane.toml"
    config.write_text('include = "signoff/limits.toml"\n\n[[spec]]\nname = "mission"\nfigure = "train.ohm"\n'
                      'min = 43.2\nmax = 52.8\nunit = "ohm"\n')
    rows = corner_table.read_limits(config)
    assert sorted(rows) == ["ber", "duty", "eye", "mission"]
    assert rows["mission"]["min"] == 43.2
    (tmp_path / "signoff" / "limits.toml").unlink()
    with pytest.raises(TableError):
        corner_table.read_limits(config)
