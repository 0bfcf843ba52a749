import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pllsim import model_meas

ROOT = Path(__file__).resolve().parents[1]
FREQUENCIES = np.array([1e6, 2e6, 3e6, 4e6, 6e6, 9e6, 12e6, 16e6, 22e6, 30e6])

# dips to -4.4 dB at 3 MHz, recovers to +0.8 dB and falls for good between 9 and 12 MHz
MAGNITUDES = np.array([1.0, 0.8, 0.6, 0.85, 1.1, 0.9, 0.5, 0.35, 0.25, 0.15])


def first_and_last_fall():
    decibels = 20 * np.log10(MAGNITUDES)
    level = -10 * np.log10(2)
    falls = np.nonzero((decibels[:-1] >= level) & (decibels[1:] < level))[0]
    return FREQUENCIES[falls[0] + 1], FREQUENCIES[falls[-1]]


def load(path):
    spec = importlib.util.spec_from_file_location("model_meas_copy", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_case_has_a_dip_and_a_later_fall():
    first, last = first_and_last_fall()
    assert first <= 3e6 and last >= 9e6


def test_bandwidth_takes_the_final_fall_after_a_dip():
    bandwidth = model_meas.bandwidth_hz(FREQUENCIES, MAGNITUDES)
    assert 9e6 < bandwidth < 12e6


def test_first_crossing_bug_is_caught(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    (tmp_path / "pllsim").mkdir()
    shutil.copy(ROOT / "pllsim" / "model_meas.py", tmp_path / "pllsim" / "model_meas.py")
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / "bandwidth_first_crossing.patch")],
                   cwd=tmp_path, check=True)
    planted = load(tmp_path / "pllsim" / "model_meas.py")
    bandwidth = planted.bandwidth_hz(FREQUENCIES, MAGNITUDES)
    assert not 9e6 < bandwidth < 12e6
    assert bandwidth < 4e6
