"""doc/datasheet_plots.py on synthetic start-up runs. The plots need matplotlib, the optional dependency group
datasheet (pip install -e .[test,datasheet]), which CI installs.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

from test_measure import binary_raw

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "datasheet_plots.py"
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_low_rc")


def startup_runs(root):
    time = np.linspace(0, 4e-3, 401)
    for number, corner in enumerate(CORNERS):
        folder = root / "startup" / corner
        folder.mkdir(parents=True)
        level = 0.122 + 0.003 * number
        vref1 = level * (1 - np.exp(-time / 20e-6))
        vref2 = level * (1 - np.exp(-time / 40e-6))
        binary_raw(folder / "startup.raw", ["time", "v(vref1)", "v(vref2)"], list(zip(time, vref1, vref2)))


def draw(root, *plots):
    command = [sys.executable, str(SCRIPT), "--root", str(root), "--samples", str(root / "samples.csv"),
               "--out", str(root), *plots]
    return subprocess.run(command, capture_output=True, text=True, timeout=120, cwd=SCRIPT.parents[1])


def test_the_startup_plot_is_drawn_and_names_its_runs(tmp_path):
    startup_runs(tmp_path)
    done = draw(tmp_path, "startup")
    assert done.returncode == 0, done.stderr
    png = tmp_path / "datasheet_startup.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < png.stat().st_size < 80_000
    assert str(png) in done.stdout
    for corner in CORNERS:
        assert str(tmp_path / "startup" / corner) in done.stdout


def test_a_missing_run_fails_naming_it_and_its_target(tmp_path):
    startup_runs(tmp_path)
    missing = tmp_path / "startup" / "ff_hot" / "startup.raw"
    missing.unlink()
    done = draw(tmp_path, "startup")
    assert done.returncode != 0
    assert str(missing) in done.stderr
    assert "make record" in done.stderr
    assert not (tmp_path / "datasheet_startup.png").exists()


def test_a_missing_samples_file_names_make_montecarlo(tmp_path):
    done = draw(tmp_path, "mismatch")
    assert done.returncode != 0
    assert str(tmp_path / "samples.csv") in done.stderr
    assert "make montecarlo" in done.stderr
