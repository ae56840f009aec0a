import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import channel_fit  # noqa: E402


@pytest.fixture(scope="module")
def values():
    fitted, error = channel_fit.fit()
    assert error < 0.02
    return fitted


def test_target_loss(values):
    assert channel_fit.insertion_loss_db(values, 8e9) == pytest.approx(9.0, abs=0.01)


def test_loss_rises_with_frequency(values):
    losses = [channel_fit.insertion_loss_db(values, f) for f in (1e9, 4e9, 8e9, 16e9)]
    assert losses == sorted(losses) and losses[0] < 4.5 < losses[-1]


def test_crosstalk_is_symmetric_and_below_through(values):
    far, near = channel_fit.terminated(values, 8e9)
    assert abs(far[1, 0]) == pytest.approx(abs(far[1, 2]), rel=1e-6)
    assert abs(far[1, 0]) < abs(near[1, 0]) < abs(far[1, 1])


def run_plot(folder):
    return subprocess.run([sys.executable, str(ROOT / "tools/channel_fit.py"), "--plot", str(folder),
                           "--output", str(folder / "out.png")], capture_output=True, text=True)


def test_plot_missing_data_fails(tmp_path):
    assert run_plot(tmp_path).returncode != 0


def test_plot_garbled_data_fails(tmp_path):
    (tmp_path / "channel_ac.txt").write_text("frequency loss_db\n1 2\nnot numbers\n")
    assert run_plot(tmp_path).returncode != 0


def test_plot_known_data(tmp_path):
    frequency = np.linspace(25e6, 30e9, 400)
    loss = 9.0 * frequency / 8e9
    table = np.column_stack([frequency, loss, loss, -50 + 0 * frequency, -30 + 0 * frequency, loss])
    header = "frequency loss_db loss_pads_db fext_db next_db loss_strobe_db"
    np.savetxt(tmp_path / "channel_ac.txt", table, header=header, comments="")
    result = run_plot(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.png").stat().st_size > 1000
