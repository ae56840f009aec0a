import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from pytest import approx

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import deck  # noqa: E402

PS = 1e-12
STEP = 100 * PS
BOUNCE = 0.020
LINE_DELAY = 168 * PS          # the ladder's delay at 8 GHz, balls left out


def lane_channels():
    return deck.dq_channel() + deck.aggressor_sources(0.0, 0, 0.0, active=False)


def return_step(tmp_path, channels):
    """dq_far against node 0 after a 20 mV step of the die's VSS, the DQ driver quiet and low."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    text = "channel return step\n.param rscale=1 cscale=1\n"
    text += "".join(f".include {ROOT / path}\n" for path in deck.CHANNEL)
    text += f"vbounce vss_die 0 pwl(0 0 {STEP:.6g} 0 {STEP + 10 * PS:.6g} {BOUNCE})\n"
    text += "vdie vddq_die vss_die 0.7\nvterm vterm 0 0.7\nvterm_dq vterm_dq 0 0.7\n"
    text += "rdriver dq_pad vss_die 48\n"
    text += channels
    text += ".tran 1p 1.6n 0 1p\n.control\nset wr_singlescale\nrun\nwrdata step.txt v(dq_far)\n.endc\n.end\n"
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not (tmp_path / "step.txt").is_file():
        pytest.fail(f"ngspice failed: {done.stdout[-2000:]}{done.stderr[-2000:]}")
    table = np.loadtxt(tmp_path / "step.txt", ndmin=2)
    return table[:, 0], table[:, 1]


def arrival(t, v, share=0.1):
    """First time after the step at which dq_far has moved share of its final move, and that move."""
    before = np.interp(STEP, t, v)
    moved = v - before
    final = moved[-1]
    after = np.flatnonzero((t > STEP) & (np.abs(moved) > share * abs(final)))
    if not after.size:
        raise AssertionError("dq_far never moved")
    return t[after[0]] - STEP, final


def test_die_bounce_reaches_the_dram_pad_after_the_line_delay(tmp_path):
    delay, final = arrival(*return_step(tmp_path, lane_channels()))
    # 48 ohm to the die's VSS against 50 ohm to VDDQ on the board: half the bounce, less the route's ohm.
    # The skin-effect tail still holds it about 5 % short 1.5 ns after the step.
    assert final == approx(BOUNCE * 50 / (48 + 50 + 1), rel=0.08)
    assert 0.95 * LINE_DELAY < delay < 1.3 * LINE_DELAY


def test_every_shunt_on_the_die_brings_the_bounce_at_once(tmp_path):
    channels = lane_channels()
    wired = channels.replace(" vss_die 0 dq_channel", " vss_die vss_die dq_channel")
    assert wired != channels
    delay, final = arrival(*return_step(tmp_path, wired))
    assert final == approx(BOUNCE * 50 / (48 + 50 + 1), rel=0.08)
    assert delay < 0.2 * LINE_DELAY
