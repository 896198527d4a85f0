# ---------------------------------------------------------------------------
# test_readcol.py  Read-column measure on synthetic waveforms
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

import rawfile
import readcol
from macro_cases import LN10
from rawwrite import truncate, write_raw
from readcol_cases import ReadcolCase

TAU = 0.2e-9


def figures(tmp_path, case):
    return readcol.measure(rawfile.read_plot(write_raw(tmp_path / "readcol.raw", case.vectors())))


def test_known_access(tmp_path):
    result = figures(tmp_path, ReadcolCase(tau=TAU))
    assert result["read_errors"] == 0
    assert result["t_access_ns"] == pytest.approx((1.0e-9 + TAU * LN10) * 1e9, rel=0.03)


@pytest.mark.parametrize("slow", [0, 1])
def test_worst_read_in_either_order(tmp_path, slow):
    # read 0 moves Q up, read 1 moves it down
    case = ReadcolCase(tau=TAU, delay=lambda index: 2.5e-9 if index == slow else 1.0e-9)
    assert figures(tmp_path, case)["t_access_ns"] == pytest.approx((2.5e-9 + TAU * LN10) * 1e9, rel=0.03)


@pytest.mark.parametrize("wrong", [0, 1])
def test_wrong_read_counted(tmp_path, wrong):
    assert figures(tmp_path, ReadcolCase(tau=TAU, wrong=(wrong,)))["read_errors"] == 1


def test_truncated_raw_fails(tmp_path):
    truncate(write_raw(tmp_path / "readcol.raw", ReadcolCase().vectors()), 0.5)
    run = subprocess.run([sys.executable, readcol.__file__, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
