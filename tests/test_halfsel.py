# ---------------------------------------------------------------------------
# test_halfsel.py  Half-select measure on synthetic slice waveforms
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

import halfsel
import rawfile
from halfsel_cases import HalfselCase
from macro_cases import LN10, VDD
from rawwrite import truncate, write_raw

TAU = 0.2e-9


def figures(tmp_path, case):
    return halfsel.measure(rawfile.read_plot(write_raw(tmp_path / "halfsel.raw", case.vectors())))


def test_quiet_slice(tmp_path):
    result = figures(tmp_path, HalfselCase(tau=TAU))
    assert result["dv_max_mv"] < 1.0
    assert result["write_errors"] == 0
    assert result["flips"] == 0
    assert result["t_write_ns"] == pytest.approx((0.3e-9 + TAU * LN10) * 1e9, rel=0.03)


@pytest.mark.parametrize("bump", [(2, 5, 1, "q", 0.12), (17, 0, 0, "qb", -0.12), (9, 3, 0, "q", 0.12)])
def test_known_bump(tmp_path, bump):
    # masked column, an earlier row of the written column, a later one
    result = figures(tmp_path, HalfselCase(tau=TAU, bumps=[bump]))
    assert result["dv_max_mv"] == pytest.approx(120, rel=0.03)


@pytest.mark.parametrize("heights", [(0.05, 0.14), (0.14, 0.05)])
def test_worst_bump_in_either_order(tmp_path, heights):
    bumps = [(3, 7, 1, "q", heights[0]), (15, 2, 1, "qb", heights[1])]
    assert figures(tmp_path, HalfselCase(tau=TAU, bumps=bumps))["dv_max_mv"] == pytest.approx(140, rel=0.03)


def test_reference_is_taken_before_each_write(tmp_path):
    # every cell of the written column ends a full swing from its first level,
    # which must not count as a move of the cells that are only half-selected
    result = figures(tmp_path, HalfselCase(tau=TAU))
    assert result["dv_max_mv"] < 150


def test_flip_counts_full_swing(tmp_path):
    result = figures(tmp_path, HalfselCase(tau=TAU, flip=(6, 11, 1)))
    assert result["flips"] == 1
    assert result["dv_max_mv"] == pytest.approx(VDD * 1e3, rel=0.01)


def test_flip_with_the_clock_low_counts(tmp_path):
    # a masked cell that flips before the edge belongs to that write, not to a later one
    result = figures(tmp_path, HalfselCase(tau=TAU, flip=(6, 11, 1), flip_offset=-8e-9))
    assert result["flips"] == 1
    assert result["write_errors"] == 0
    assert result["dv_max_mv"] == pytest.approx(VDD * 1e3, rel=0.01)


def test_lost_write_counted(tmp_path):
    result = figures(tmp_path, HalfselCase(tau=TAU, lost_write=8))
    assert result["write_errors"] >= 1


@pytest.mark.parametrize("slow", [2, 17])
def test_worst_write_in_either_order(tmp_path, slow):
    case = HalfselCase(tau=TAU, write=lambda index: 1.2e-9 if index == slow else 0.3e-9)
    assert figures(tmp_path, case)["t_write_ns"] == pytest.approx((1.2e-9 + TAU * LN10) * 1e9, rel=0.03)


def test_truncated_raw_fails(tmp_path):
    truncate(write_raw(tmp_path / "halfsel.raw", HalfselCase(tau=TAU).vectors()), 0.5)
    run = subprocess.run([sys.executable, halfsel.__file__, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "dv_max_mv" not in run.stdout
