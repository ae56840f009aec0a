import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

import channel_fit

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def values():
    fitted, error = channel_fit.fit()
    assert error < 0.02
    return fitted


def db(value):
    return 20 * np.log10(abs(value))


# LOSS AND IMPEDANCE

def test_target_loss(values):
    assert channel_fit.insertion_loss_db(values, 8e9) == pytest.approx(9.0, abs=0.01)


def test_loss_rises_with_frequency(values):
    losses = [channel_fit.insertion_loss_db(values, f) for f in (1e9, 4e9, 8e9, 16e9)]
    assert losses == sorted(losses) and losses[0] < 4.5 < losses[-1]


def test_pads_add_loss(values):
    assert 9.3 < channel_fit.insertion_loss_db(values, 8e9, pads=True) < 10.5


def test_input_impedance_stays_near_50_ohm(values):
    # the full-section ladder gave 51.1+7.1j and 50.6+14.0j ohm at 8 and 16 GHz
    assert abs(channel_fit.input_impedance(values, 8e9) - 50) < 4
    assert abs(channel_fit.input_impedance(values, 16e9) - 50) < 9


def test_input_impedance_of_a_matched_load():
    # near DC: the 50 ohm far end plus the route's series resistance, the skin branches shorted
    values = {"inductance": 0.0, "capacitance": 0.0, "resistance": 0.5, "skin_r": np.ones(3),
              "skin_hz": np.ones(3) * 1e9, "diel_g": np.ones(3) * 1e-12, "diel_hz": np.ones(3) * 1e9}
    assert channel_fit.input_impedance(values, 1.0) == pytest.approx(50 + channel_fit.SECTIONS * 0.5, rel=1e-6)


def test_half_shunts_at_both_ends(values):
    text = channel_fit.ladder(values, "dq_channel", ["a_near", "dq_near", "b_near"], ["a_far", "dq_far", "b_far"],
                              ["a", "dq", "b"])
    rows = [line for line in text.splitlines() if line.startswith("x")]
    assert rows[1].startswith("x0 a0 dq0 b0 ref dq_channel_end") and "shunt=0.5" in rows[1]
    assert "shunt=0.5" in rows[-2] and rows[-2].startswith(f"x{channel_fit.SECTIONS} ")
    assert not any("shunt=" in row for row in rows[2:-2])


# CROSSTALK

def test_crosstalk_is_symmetric_and_below_through(values):
    for pads in [False, True]:
        far, near = channel_fit.terminated(values, 8e9, pads=pads)
        assert abs(far[1, 0]) == pytest.approx(abs(far[1, 2]), rel=1e-6)
        assert abs(far[1, 0]) < abs(far[1, 1]) and abs(near[1, 0]) < abs(far[1, 1])


def test_doubled_coupling_raises_crosstalk(values):
    single, _ = channel_fit.terminated(values, 8e9, pads=True)
    double, _ = channel_fit.terminated(values, 8e9, pads=True, coupling=2.0)
    assert 4 < db(double[1, 0]) - db(single[1, 0]) < 8


def test_no_coupling_no_crosstalk(values):
    far, near = channel_fit.terminated(values, 8e9, pads=True, coupling=0.0)
    assert abs(far[1, 0]) < 1e-12 and abs(near[1, 0]) < 1e-12


# GEOMETRY

def test_stripline_known_impedance(monkeypatch):
    # tanh(pi w / 2b) = 1/sqrt(2) makes K(k) = K(k'), so Z0 = 30 pi / sqrt(er)
    width = 2 * channel_fit.PLANE_SPACING / np.pi * np.arctanh(1 / np.sqrt(2))
    assert channel_fit.stripline_single(width) == pytest.approx(30 * np.pi / np.sqrt(channel_fit.PERMITTIVITY))
    assert channel_fit.stripline_single(width / 2) > channel_fit.stripline_single(width)
    assert 48 < channel_fit.stripline_single() < 52


def test_stripline_coupling_falls_with_gap():
    near, far = channel_fit.stripline_coupling(100e-6), channel_fit.stripline_coupling(300e-6)
    assert 0 < far < near < 0.2
    assert channel_fit.stripline_coupling(5e-3) < 1e-6
    first, second = channel_fit.line_coupling()
    assert second < first


def test_ball_loop_between_two_returns():
    # one DQ ball between two VSS balls: mu h / 2 pi (1.5 ln(p/r) - 0.5 ln 2)
    inductance, capacitance = channel_fit.ball_matrices(1)
    scale = channel_fit.MU0 * channel_fit.BALL_HEIGHT / (2 * np.pi)
    ratio = channel_fit.BALL_PITCH / channel_fit.BALL_RADIUS
    assert inductance[0, 0] == pytest.approx(scale * (1.5 * np.log(ratio) - 0.5 * np.log(2)), rel=1e-9)
    assert inductance[0, 0] == pytest.approx(194.8e-12, rel=1e-3)
    assert np.sqrt(inductance[0, 0] / capacitance[0, 0]) == pytest.approx(channel_fit.IMPEDANCE)


def test_ball_row_has_a_return_between_every_two_signals():
    signal, ground = channel_fit.ball_row(3)
    assert len(ground) == len(signal) + 1
    assert np.all(ground[:-1] < signal) and np.all(signal < ground[1:])
    assert np.diff(signal) == pytest.approx(2 * channel_fit.BALL_PITCH)


def test_ball_matrices_known_values():
    inductance, capacitance = channel_fit.ball_matrices()
    assert inductance == pytest.approx(inductance.T)
    assert inductance[0, 0] == pytest.approx(inductance[2, 2])
    assert inductance[1, 1] == pytest.approx(188.1e-12, rel=2e-3)
    assert inductance[0, 1] == pytest.approx(11.48e-12, rel=2e-3)
    assert inductance[0, 2] == pytest.approx(5.82e-12, rel=2e-3)
    assert np.sqrt(np.diag(inductance) / np.diag(capacitance)) == pytest.approx(channel_fit.IMPEDANCE)
    assert np.all(capacitance - np.diag(np.diag(capacitance)) <= 0)
    coupling = channel_fit.ball_coupling()
    assert coupling["l"] == pytest.approx(0.0605, abs=5e-4)
    assert coupling["c"] == pytest.approx(0.0336, abs=5e-4)
    assert coupling["c"] < coupling["l"] and coupling["l_second"] < coupling["l"]


def test_return_ball_between_neighbours_lowers_their_coupling(monkeypatch):
    shielded = channel_fit.ball_coupling()["l"]
    # the same row without the VSS balls between the signals: returns only at both ends
    monkeypatch.setattr(channel_fit, "ball_row", lambda lines: (
        channel_fit.BALL_PITCH * (np.arange(lines) + 1), channel_fit.BALL_PITCH * np.array([0.0, lines + 1])))
    assert channel_fit.ball_coupling()["l"] > 2 * shielded


def test_pads_match_the_pad_file():
    text = (ROOT / "channel/pads.sp").read_text()
    blocks = re.findall(r"\.subckt (\w+)(.*?)\.ends", text, re.S)
    femto = {name: sum(float(value) for value in re.findall(r"\{([0-9.]+)f\*cscale\}", body)) * 1e-15
             for name, body in blocks}
    assert femto["pad_ctrl"] == pytest.approx(channel_fit.PAD_NEAR)
    assert femto["pad_dram"] == pytest.approx(channel_fit.PAD_FAR)


# GENERATED FILES

def tokens(text):
    return [re.split(r"([-+*/(){}= ])", line) for line in text.splitlines()]


def same_text(generated, stored):
    """Equal line for line, numbers within 1e-3 of each other."""
    if len(generated) != len(stored):
        return False
    for left, right in zip(tokens(generated), tokens(stored)):
        if len(left) != len(right):
            return False
        for a, b in zip(left, right):
            number = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([pfn]?)", a)
            other = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([pfn]?)", b)
            if number and other and number.group(2) == other.group(2):
                if float(number.group(1)) != pytest.approx(float(other.group(1)), rel=1e-3):
                    return False
            elif a != b:
                return False
    return True


def test_channel_files_are_the_generator_output(values):
    dq = channel_fit.ladder(values, "dq_channel", ["a_near", "dq_near", "b_near"], ["a_far", "dq_far", "b_far"],
                            ["a", "dq", "b"])
    strobe = channel_fit.ladder(values, "strobe_channel", ["near"], ["far"], ["line"])
    assert same_text(dq, (ROOT / "channel/dq_channel.sp").read_text())
    assert same_text(strobe, (ROOT / "channel/strobe_channel.sp").read_text())
    doubled = re.sub(r"^(ldq0 \S+ \S+ )([0-9.]+)", lambda match: match.group(1) + f"{2 * float(match.group(2)):.5g}",
                     dq, flags=re.M)
    assert doubled != dq
    assert not same_text(doubled, (ROOT / "channel/dq_channel.sp").read_text())


def test_generated_self_capacitance_is_kept_when_coupling_changes(values):
    text = channel_fit.ladder(values, "dq_channel", ["a_near", "dq_near", "b_near"], ["a_far", "dq_far", "b_far"],
                              ["a", "dq", "b"])
    section = text[text.index(".subckt dq_channel_section"):]
    section = section[:section.index(".ends")]
    scale = {"f": 1e-15, "p": 1e-12, "": 1.0}

    def value(text, coupling):
        text = re.sub(r"([0-9.]+(?:e-?[0-9]+)?)([fp]?)", lambda m: repr(float(m.group(1)) * scale[m.group(2)]), text)
        return eval(text.strip("{}"), {"shunt": 1.0, "coupling": coupling})

    for coupling in [1.0, 2.0]:
        own = {}
        for line in section.splitlines():
            parts = line.split()
            if parts and re.fullmatch(r"c(a|dq|b)", parts[0]):
                own[parts[1]] = own.get(parts[1], 0) + value(parts[3], coupling)
            elif parts and re.fullmatch(r"c(adq|dqb|ab)", parts[0]):
                for node in parts[1:3]:
                    own[node] = own.get(node, 0) + value(parts[3], coupling)
        assert own == pytest.approx({node: values["capacitance"] for node in ["a_out", "dq_out", "b_out"]})


# LOSS PLOT

def run_plot(folder):
    return subprocess.run([sys.executable, str(ROOT / "tools/channel_fit.py"), "--plot", str(folder),
                           "--output", str(folder / "out.png")], capture_output=True, text=True)


def write_table(folder, names):
    frequency = np.linspace(25e6, 30e9, 400)
    loss = 9.0 * frequency / 8e9
    columns = {"frequency": frequency, "loss_db": loss, "loss_pads_db": loss, "fext_db": -50 + 0 * frequency,
               "next_db": -30 + 0 * frequency, "loss_strobe_db": loss, "fext_pads_db": -40 + 0 * frequency,
               "next_pads_db": -31 + 0 * frequency, "zin_re": 50 + 0 * frequency, "zin_im": frequency / 1e9}
    np.savetxt(folder / "channel_ac.txt", np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments="")


ALL = ["frequency", "loss_db", "loss_pads_db", "fext_db", "next_db", "loss_strobe_db", "fext_pads_db",
       "next_pads_db", "zin_re", "zin_im"]


def test_plot_missing_data_fails(tmp_path):
    assert run_plot(tmp_path).returncode != 0


def test_plot_garbled_data_fails(tmp_path):
    (tmp_path / "channel_ac.txt").write_text("frequency loss_db\n1 2\nnot numbers\n")
    assert run_plot(tmp_path).returncode != 0


@pytest.mark.parametrize("column", ["fext_pads_db", "zin_im"])
def test_plot_missing_column_fails(tmp_path, column):
    write_table(tmp_path, [name for name in ALL if name != column])
    result = run_plot(tmp_path)
    assert result.returncode != 0 and column in result.stderr


def test_plot_known_data(tmp_path):
    write_table(tmp_path, ALL)
    result = run_plot(tmp_path)
    assert result.returncode == 0, result.stderr
    assert 1000 < (tmp_path / "out.png").stat().st_size < 150_000
