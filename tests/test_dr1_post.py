import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from pytest import approx

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import dr1_post  # noqa: E402
from dr1_post import sample_bits, setup_hold, trigger_delays, window  # noqa: E402
from measure import MeasureError, compare_bits, prbs7  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(dr1_post.__file__)
PS = 1e-12
SPACINGS = [69.5, 57.0, 66.5, 57.0]   # ck0 to ck90 and on, skewed like the deck


def ps(*values):
    return np.array(values, dtype=float) * PS


def skewed_rises(count, first=247.0):
    """Rising edges of the four phases with the deck's spacings, in seconds."""
    steps = np.resize(SPACINGS, count - 1)
    return (first + np.concatenate(([0.0], np.cumsum(steps)))) * PS


def nrz(bits, launches, rise_delay, fall_delay, ramp=8 * PS, lead=100 * PS, end=None):
    """Linear-edged 0 to 0.7 V waveform, bit k launched on launches[k] and seen a delay later."""
    level = [0.0, 0.7]
    points = [(launches[0] - lead, level[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            cross = launches[index] + (rise_delay if bits[index] else fall_delay)
            points += [(cross - ramp / 2, level[bits[index - 1]]), (cross + ramp / 2, level[bits[index]])]
    points.append((end if end is not None else launches[-1] + 2 * lead, level[bits[-1]]))
    return np.array(points).T


# SETUP AND HOLD

@pytest.mark.parametrize("changes", [
    ps(-30, 90, 180, 330, 420, 560),
    ps(-80, 60, 180, 330, 470, 590),
], ids=["setup first, hold last", "setup last, hold first"])
def test_setup_hold_known_answer(changes):
    # Setups 30 70 80 and holds 90 80 60, then setups 80 70 30 and holds 60 80 90.
    assert setup_hold(changes, ps(0, 250, 500)) == approx((30 * PS, 60 * PS), abs=1e-18)


@pytest.mark.parametrize("changes, captures", [
    (ps(), ps(0, 250, 500)),
    (ps(-30, -10), ps(0, 250, 500)),
    (ps(510, 600), ps(0, 250, 500)),
    (ps(-30, 90, 180), ps()),
], ids=["no change", "changes only before", "changes only after", "no capture"])
def test_setup_hold_missing_side_raises(changes, captures):
    with pytest.raises(MeasureError):
        setup_hold(changes, captures)


# READ WINDOW

OPENS = ps(0, 250, 500, 750)
FREES = ps(122, 372, 622, 872)   # read window of 122 ps, free window of 128 ps


@pytest.mark.parametrize("changes, distance", [
    (ps(200, 410, 700), 38),
    (ps(140, 430, 690), 18),
    (ps(180, 440, 735), 15),
    (ps(260, 410, 700), -10),
    (ps(200, 290, 700), -40),
    (ps(200, 410, 860), -12),
], ids=["known", "worst first", "worst last", "inside first", "inside", "inside last"])
def test_window_known_distance(changes, distance):
    assert window(changes, OPENS, FREES) == approx(distance * PS, abs=1e-18)


def test_window_swapped_clocks_turn_negative():
    assert window(ps(200, 410, 700), FREES, OPENS) == approx(-50 * PS, abs=1e-18)


@pytest.mark.parametrize("changes", [ps(), ps(-40, -20)], ids=["no change", "before the clocks"])
def test_window_no_change_raises(changes):
    with pytest.raises(MeasureError):
        window(changes, OPENS, FREES)


@pytest.mark.xfail(strict=True, reason="window skips a change whose read UI has no closing free edge "
                                       "(a stopped clock), so a change inside the read UIs is dropped "
                                       "and the figure passes")
def test_window_change_past_last_free_is_not_dropped():
    try:
        distance = window(ps(200, 800), OPENS, FREES[:3])
    except MeasureError:
        return
    assert distance < 0


# TRIGGER DELAYS

@pytest.mark.parametrize("first_rising", [True, False], ids=["rise first", "fall first"])
def test_trigger_delays_rise_and_fall(first_rising):
    boundaries = skewed_rises(40)
    rising = (np.arange(3, 36) % 2 == 0) == first_rising
    delays = np.where(rising, 32 * PS, 29 * PS)
    found = trigger_delays(boundaries[3:36] + delays, boundaries)
    assert found == approx(delays, abs=1e-18)


def test_trigger_delays_past_the_shortest_ui():
    # 62 ps puts every edge launched ahead of a 57 ps spacing after the next rise.
    boundaries = skewed_rises(40)
    found = trigger_delays(boundaries[3:36] + 62 * PS, boundaries)
    assert found == approx(np.full(33, 62 * PS), abs=1e-18)


@pytest.mark.xfail(strict=True, reason="trigger_delays ties the true delay with the delay from the next "
                                       "rise once the delay exceeds the longest UI (69.5 ps here), and "
                                       "the scan keeps the smaller, one UI short")
def test_trigger_delays_past_the_longest_ui():
    boundaries = skewed_rises(40)
    found = trigger_delays(boundaries[3:36] + 75 * PS, boundaries)
    assert found == approx(np.full(33, 75 * PS), abs=1e-18)


def test_trigger_delays_edge_before_every_rise_raises():
    boundaries = skewed_rises(12)
    with pytest.raises((MeasureError, ValueError)):
        trigger_delays(np.concatenate(([boundaries[0] - 20 * PS], boundaries[3:8] + 30 * PS)), boundaries)


# BITS

def test_sample_bits_known_pattern():
    # At about 38 ps of delay, a sample without the shift or with it reversed reads the bit before.
    boundaries = skewed_rises(60)
    bits = prbs7(60)
    t, v = nrz(bits, boundaries, 40 * PS, 36 * PS)
    assert list(sample_bits(t, v, 0.35, boundaries)) == bits[:59]


def test_sample_bits_stuck_output_counts_as_errors():
    boundaries = skewed_rises(60)
    t = np.array([boundaries[0] - 100 * PS, boundaries[-1] + 200 * PS])
    received = sample_bits(t, np.zeros(2), 0.35, boundaries)
    assert len(received) == 59 and not received.any()
    errors, _, _ = compare_bits(prbs7(40), received, 16)
    assert errors > 0


def test_sample_bits_waveform_starting_late_raises():
    boundaries = skewed_rises(60)
    bits = prbs7(60)
    t, v = nrz(bits, boundaries, 40 * PS, 36 * PS)
    late = t > boundaries[3]
    with pytest.raises(MeasureError):
        sample_bits(t[late], v[late], 0.35, boundaries)


def test_sample_bits_time_backwards_raises():
    boundaries = skewed_rises(60)
    t, v = nrz(prbs7(60), boundaries, 40 * PS, 36 * PS)
    t[[10, 11]] = t[[11, 10]]
    with pytest.raises(MeasureError):
        sample_bits(t, v, 0.35, boundaries)


# SYNTHETIC SERIALIZER RUN
# Times in ps. The clocks rise like the deck's, ck2g first rises 20 ps after the second
# ck90 rise, and the run ends 40 ps after the last ck270 rise.

VDD = 0.7
FIRST_RISE = {"ck0": 247.0, "ck90": 316.5, "ck180": 373.5, "ck270": 440.0}
CK2G_RISE = 586.5
PERIODS = 10
END = 2730.0
LAG = 3
RETIME_CLOCK = ["ck270", "ck270", "ck90", "ck90"]


def toggles(times, ramp=10.0):
    """PWL points of a waveform starting at 0 and switching between 0 and VDD at each time."""
    level = 0.0
    points = [(-1000.0, level)]
    for time in np.sort(times):
        points += [(time - ramp / 2, level), (time + ramp / 2, VDD - level)]
        level = VDD - level
    points.append((END + 1000.0, level))
    return points


def load_pulses(rises, falls, farads):
    """Supply current of a clock pin: a 20 ps triangle of C * VDD drawn on each rise, returned on each fall."""
    peak = 2 * farads * VDD / (20 * PS)
    points = [(-1000.0, 0.0), (END + 1000.0, 0.0)]
    for edges, sign in ((rises, -1), (falls, 1)):
        for edge in edges:
            points += [(edge - 5, 0.0), (edge + 5, sign * peak), (edge + 15, 0.0)]
    return sorted(points)


def serializer_run(mux84_after_ck0=(109.5, 111.5, 113.5, 115.5), retime_delay=(22, 24, 26, 28),
                   rise_delay=32.0, fall_delay=29.0, loads_ff=(2.0, 3.0, 2.5, 1.5), stuck=()):
    """wrdata text (wr_singlescale) of a serializer run with the given edge placements."""
    cycles = 250.0 * np.arange(PERIODS)
    rises = {phase: first + cycles for phase, first in FIRST_RISE.items()}
    waves = {}
    for index, phase in enumerate(dr1_post.PHASES):
        waves[phase] = toggles(np.concatenate([rises[phase], rises[phase] + 125]))
        waves["i" + phase] = load_pulses(rises[phase], rises[phase] + 125, loads_ff[index] * 1e-15)
    waves["ck2g"] = toggles(CK2G_RISE + cycles)

    for index in range(4):
        waves[f"s{index}"] = toggles(rises["ck0"] + mux84_after_ck0[index])
        waves[f"r{index}"] = toggles(rises[RETIME_CLOCK[index]] + retime_delay[index])

    # The bit of UI n is launched on the n-th rise, and PRBS7 reaches main LAG UIs after ck2g.
    launches = np.sort(np.concatenate(list(rises.values())))
    first = int(np.count_nonzero(launches <= CK2G_RISE)) + LAG
    bits = [0] * first + prbs7(len(launches) - first)
    for name, pattern in (("main", bits), ("post", [0] + bits[:-1])):
        t, v = nrz(pattern, launches, rise_delay, fall_delay, ramp=8.0, lead=100.0, end=END + 1000.0)
        waves[name] = list(zip(t, v))
    waves["vdd"] = [(-1000.0, VDD), (END + 1000.0, VDD)]
    for name in stuck:
        waves[name] = [(-1000.0, 0.0), (END + 1000.0, 0.0)]

    grid = np.unique(np.concatenate([[0.0, END]] + [np.array(points)[:, 0] for points in waves.values()]))
    grid = grid[(grid >= 0) & (grid <= END)]
    columns = [grid * PS]
    for name in dr1_post.NAMES:
        times, values = np.array(sorted(waves[name])).T
        columns.append(np.interp(grid, times, values))
    rows = np.array(columns).T
    return "".join(" ".join(f"{value:.10g}" for value in row) + "\n" for row in rows)


def run_main(monkeypatch, capsys, folder):
    monkeypatch.setattr(sys, "argv", ["dr1_post.py", str(folder)])
    status = dr1_post.main()
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def run_variant(monkeypatch, capsys, tmp_path, **changes):
    (tmp_path / "dr1_serializer.txt").write_text(serializer_run(**changes))
    return run_main(monkeypatch, capsys, tmp_path)


# MAIN

KNOWN = {
    "dr1_setup_s0_ps": 83.5, "dr1_hold_s0_ps": 166.5,
    "dr1_setup_s1_ps": 81.5, "dr1_hold_s1_ps": 168.5,
    "dr1_setup_s2_ps": 206.0, "dr1_hold_s2_ps": 44.0,
    "dr1_setup_s3_ps": 204.0, "dr1_hold_s3_ps": 46.0,
    "dr1_window_s0_ps": 35.0, "dr1_window_s1_ps": 24.0,
    "dr1_window_s2_ps": 31.0, "dr1_window_s3_ps": 28.0,
    "dr1_margin_min_ps": 24.0,
    "dr1_errors": 0, "dr1_bits": 30, "dr1_errors_post": 0, "dr1_bits_post": 29,
    "dr1_delta_ps": 3.0,
    "dr1_mux84_change_ui": 1.8,
    "dr1_clock_load_ck0_ff": 2.0, "dr1_clock_load_ck90_ff": 3.0,
    "dr1_clock_load_ck180_ff": 2.5, "dr1_clock_load_ck270_ff": 1.5,
}


def test_case_file_matches_its_generator():
    assert (CASES / "dr1_serializer.txt").read_text() == serializer_run()


def test_main_known_figures(monkeypatch, capsys):
    status, figures, errors = run_main(monkeypatch, capsys, CASES)
    assert status == 0 and errors == ""
    assert set(figures) == set(KNOWN) | {"dr1_main_delay_ps"}
    for name, value in KNOWN.items():
        assert figures[name] == approx(value, abs=0.01), name
    # Ten rises at 32 ps and eight falls at 29 ps lie in the analysis window.
    assert figures["dr1_main_delay_ps"] == approx((10 * 32 + 8 * 29) / 18, abs=0.01)


def test_main_worst_first_and_negative_delta(monkeypatch, capsys, tmp_path):
    status, figures, _ = run_variant(monkeypatch, capsys, tmp_path, mux84_after_ck0=(178, 111.5, 113.5, 115.5),
                                     rise_delay=27.0, fall_delay=33.0)
    assert status == 0
    assert figures["dr1_setup_s0_ps"] == approx(15.0, abs=0.01)
    assert figures["dr1_margin_min_ps"] == approx(15.0, abs=0.01)
    assert figures["dr1_delta_ps"] == approx(-6.0, abs=0.01)


def test_main_change_inside_read_window_is_negative_and_last(monkeypatch, capsys, tmp_path):
    # r3 changes 16.5 ps after the ck270 rise that opens its main UI.
    status, figures, _ = run_variant(monkeypatch, capsys, tmp_path, retime_delay=(22, 24, 26, 140))
    assert status == 0
    assert figures["dr1_window_s3_ps"] == approx(-16.5, abs=0.01)
    assert figures["dr1_margin_min_ps"] == approx(-16.5, abs=0.01)


def test_main_stuck_retimed_stream_fails(monkeypatch, capsys, tmp_path):
    status, figures, errors = run_variant(monkeypatch, capsys, tmp_path, stuck=("r0",))
    assert status == 1
    assert "dr1_window_s0_ps" not in figures and "dr1_margin_min_ps" not in figures
    assert "stream 0 window" in errors


def test_main_stuck_output_counts_errors(monkeypatch, capsys, tmp_path):
    status, figures, errors = run_variant(monkeypatch, capsys, tmp_path, stuck=("main",))
    assert status == 1
    assert figures["dr1_errors"] > 0
    assert "dr1_delta_ps" not in figures and "delta" in errors


@pytest.mark.xfail(strict=True, reason="the 8:4 change position is a plain median of positions in 0 to 4 UI, "
                                       "so changes spread across a ck0 rise read as 2 UI")
def test_main_change_position_across_ck0(monkeypatch, capsys, tmp_path):
    _, figures, _ = run_variant(monkeypatch, capsys, tmp_path, mux84_after_ck0=(-3, -1, 1, 3))
    position = figures["dr1_mux84_change_ui"] % 4
    assert min(position, 4 - position) < 0.1


def test_main_ck2g_never_rising_raises(monkeypatch, capsys, tmp_path):
    (tmp_path / "dr1_serializer.txt").write_text(serializer_run(stuck=("ck2g",)))
    with pytest.raises(MeasureError):
        run_main(monkeypatch, capsys, tmp_path)


def garble(tmp_path, change):
    lines = (CASES / "dr1_serializer.txt").read_text().splitlines()
    (tmp_path / "dr1_serializer.txt").write_text("\n".join(change(lines)) + "\n")
    return tmp_path


def with_field(line, index, text):
    fields = line.split()
    fields[index] = text
    return " ".join(fields)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:50] + [lines[50].rsplit(None, 1)[0]] + lines[51:],
    lambda lines: [line.rsplit(None, 1)[0] for line in lines],
    lambda lines: lines[:50] + [with_field(lines[50], 14, "nan")] + lines[51:],
    lambda lines: lines[:50] + [with_field(lines[50], 6, "0.7V")] + lines[51:],
    lambda lines: lines[:50] + [lines[51], lines[50]] + lines[52:],
    lambda lines: [],
], ids=["short row", "vdd column missing", "nan", "unit suffix", "rows swapped", "empty"])
def test_main_garbled_file_raises(monkeypatch, capsys, tmp_path, change):
    with pytest.raises(MeasureError):
        run_main(monkeypatch, capsys, garble(tmp_path, change))


def test_main_missing_file_raises(monkeypatch, capsys, tmp_path):
    with pytest.raises(MeasureError):
        run_main(monkeypatch, capsys, tmp_path)


def test_script_exits_nonzero_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == "" and "dr1_post:" in result.stderr


# Running this file rewrites the case file after a change to serializer_run.
if __name__ == "__main__":
    (CASES / "dr1_serializer.txt").write_text(serializer_run())
