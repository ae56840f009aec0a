import pytest

import corner_table
import crossed
from corner_table import TableError

LIMITS = """
[[spec]]
name = "ffe_range"
figure = "ffe.deemph_max_db"
min = 6.0
unit = "dB"

[[spec]]
name = "ffe_zero"
figure = "ffe.deemph_min_db"
max = 0.1
unit = "dB"

[[spec]]
name = "ffe_steps"
figure = "ffe.steps"
min = 6
unit = "steps"
"""

TRAINING = ("zq_pu = 40\nzq_pd = 41\ndcdl4 = 111\ndcc = 6\ntraining_us = 20.2\ntrain_fail = 0\n"
            "model_eye_height_mv = 126.2\nmodel_eye_width_ui = 0.89\n")
DR1 = "dr1 ss_105c temp=0.0: dr1_margin_min_ps=25.5, dr1_errors=0, dr1_errors_post=0\n"
DR7 = "dr7 ss_105c temp=0.0: dr7_duty_pct=50.9, dr7_swing_pct=103.1\n"


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return corner_table.read_limits(path)


def test_a_deck_takes_only_the_settings_it_names():
    deck = "vvdd vdd 0 {vdd}\nr1 a b {50*rscale}\nvq q 0 {vddq/2}\n"
    settings = {"temp": "0", "vdd": "0.7", "vddq": "0.735", "cscale": "0.8", "rscale": "1.2"}
    assert crossed.taken(deck, settings) == {"temp": "0", "vdd": "0.7", "vddq": "0.735", "rscale": "1.2"}
    # vdd inside vddq's name alone does not count as vdd
    assert crossed.taken("vq q 0 {vddq}\n", {"vdd": "0.7"}) == {}


def test_training_figures_judge_the_blocks():
    met, text = crossed.judge_blocks(crossed.read_training(TRAINING))
    assert met and "20.2 us" in text and "DCDL4 111" in text
    met, text = crossed.judge_blocks(crossed.read_training(TRAINING.replace("train_fail = 0", "train_fail = 1")))
    assert not met
    met, text = crossed.judge_blocks(crossed.read_training("zq_pu = 40\n"))
    assert not met and "training_us" in text


def test_ffe_margins_and_a_miss(tmp_path, limits):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nffe_range,ss_105c temp=0,8.5,dB,s\n"
                    "ffe_zero,ss_105c temp=0,0,dB,s\nffe_steps,ss_105c temp=0,15,steps,s\n")
    met, text = crossed.judge_ffe(limits, corner_table.read_values(path))
    assert met and "8.5 dB (+2.5)" in text
    path.write_text("row,where,value,unit,netlist\nffe_range,ss_105c temp=0,5.5,dB,s\n"
                    "ffe_zero,ss_105c temp=0,0,dB,s\nffe_steps,ss_105c temp=0,15,steps,s\n")
    met, _ = crossed.judge_ffe(limits, corner_table.read_values(path))
    assert not met
    path.write_text("row,where,value,unit,netlist\nffe_range,ss_105c temp=0,8.5,dB,s\n")
    with pytest.raises(TableError, match="ffe_zero"):
        crossed.judge_ffe(limits, corner_table.read_values(path))


def test_review_figures_against_the_plan():
    met, text = crossed.judge_review("dr1", crossed.read_review(DR1, "dr1"), "ss_105c")
    assert met and "dr1_margin_min_ps 25.5" in text
    met, _ = crossed.judge_review("dr1", crossed.read_review(DR1.replace("25.5", "12.0"), "dr1"), "ss_105c")
    assert not met
    met, _ = crossed.judge_review("dr7", crossed.read_review(DR7.replace("50.9", "56.0"), "dr7"), "ss_105c")
    assert not met
    with pytest.raises(TableError):
        crossed.judge_review("dr7", crossed.read_review("dr7 ss_105c: dr7_duty_pct=50\n", "dr7"), "ss_105c")
    with pytest.raises(TableError):
        crossed.read_review("dr1 ss_105c: dr1_errors=none\n", "dr1")


def test_review_figures_come_from_one_corner_of_one_bench():
    assert crossed.read_review("params ss_105c: the command exited with 1\n" + DR1, "dr1") == {
        "dr1_margin_min_ps": 25.5, "dr1_errors": 0.0, "dr1_errors_post": 0.0}
    assert crossed.read_review(DR1, "dr7") == {}
    with pytest.raises(TableError, match="2 corners"):
        crossed.read_review(DR1 + DR1.replace("ss_105c", "ff_0c"), "dr1")


def crossing_folder(tmp_path, params="exit 0", ffe="skipped: its deck takes none of cscale, rscale"):
    folder = tmp_path / "ss_rc_low"
    folder.mkdir()
    (folder / "params.status").write_text(params + "\n")
    (folder / "params.log").write_text("params ss_105c: the command of bench params exited with 1: no op\n")
    (folder / "train.log").write_text(TRAINING)
    (folder / "ffe.status").write_text(ffe + "\n")
    (folder / "dr1.status").write_text("skipped: its deck takes none of cscale, rscale\n")
    (folder / "dr7.status").write_text("exit 0\n")
    (folder / "dr7.log").write_text(DR7)
    return folder


def test_a_crossing_that_works_and_one_that_fails(tmp_path, limits):
    folder = crossing_folder(tmp_path)
    line = crossed.crossing_line(limits, "ss_rc_low", folder)
    assert line[2] == "works"
    assert line[4].startswith("as at ss_105c")
    (folder / "params.status").write_text("exit 1\n")
    line = crossed.crossing_line(limits, "ss_rc_low", folder)
    assert line[2] == "FAILS" and line[3].startswith("FAILED: params")


def test_a_bench_never_run_fails(tmp_path, limits):
    folder = crossing_folder(tmp_path)
    (folder / "dr7.status").unlink()
    with pytest.raises(TableError, match="dr7 was not run"):
        crossed.crossing_line(limits, "ss_rc_low", folder)
