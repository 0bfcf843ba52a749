import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ngspice_cpu  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "ngspice_cpu.py"


def test_parse_of_known_stat_line():
    stat = "4242 (ng (spice)) S 4241 4242 4242 0 -1 4194304 100 0 0 0 1250 37 0 0 20 0 1 0 99 0 0"
    assert ngspice_cpu.parse(stat) == ("ng (spice)", 4241, 1287)


def test_parse_takes_user_and_system_not_children():
    stat = "7 (ngspice) R 6 7 7 0 -1 0 0 0 0 0 300 100 5000 6000 20 0 1 0 1 0 0"
    assert ngspice_cpu.parse(stat)[2] == 400


def test_garbled_stat_line_fails():
    with pytest.raises(ValueError):
        ngspice_cpu.parse("4242 ngspice S 4241")
    with pytest.raises(ValueError):
        ngspice_cpu.parse("4242 (ngspice) S 4241 x")


def test_no_ngspice_above_fails():
    with pytest.raises(ValueError):
        ngspice_cpu.ngspice_seconds(os.getpid())
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "cpu_s" not in done.stdout
