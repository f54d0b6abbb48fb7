import subprocess
import sys
from argparse import Namespace
from pathlib import Path

import pytest

from palisade import cal

ROOT = Path(__file__).resolve().parents[1]


def run_cal(tmp_path, *arguments):
    return subprocess.run([sys.executable, "-m", "palisade.cal", "--out", str(tmp_path / "cal"), *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("vcm", ["0.9", "0.04", "-0.1"])
def test_common_mode_outside_range_refused(tmp_path, vcm):
    result = run_cal(tmp_path, "--vcm", vcm)
    assert result.returncode == 2
    assert "outside the specified 0.05 to 0.3 V" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "cal").exists()


def test_unknown_corner_refused(tmp_path):
    result = run_cal(tmp_path, "--corner", "nokit")
    assert result.returncode == 2
    assert "unknown corner 'nokit'" in result.stderr
    assert "ss_cold_bcs" in result.stderr


@pytest.mark.parametrize("corner, vcm", [("ss_cold_bcs", 0.05), ("typ", 0.3), ("cold", 0.05)])
def test_project_corners_and_range_ends_accepted(tmp_path, corner, vcm):
    parser = cal.sample_parser("cal", str(tmp_path))
    setup, taken = cal.sample_setup(parser, Namespace(corner=corner, seed="1", vcm=vcm, out=str(tmp_path)))
    assert taken == vcm
    assert setup.header.is_file()


def test_make_takes_own_corner():
    result = subprocess.run(["make", "-n", "cal", "CORNER=ss_cold_bcs", "VCM=0.05"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "--corner ss_cold_bcs --seed 1 --vcm 0.05" in result.stdout
