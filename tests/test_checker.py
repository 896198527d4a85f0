# ---------------------------------------------------------------------------
# test_checker.py  Checkerboard measure on synthetic macro waveforms
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

import checker
import rawfile
from macro_cases import LN10, MacroCase, expected_enables
from rawwrite import truncate, write_raw

SCRIPT = Path(checker.__file__)
TAU = 0.2e-9


def figures(tmp_path, case):
    path = write_raw(tmp_path / "checker.raw", case.vectors())
    return checker.measure(rawfile.read_plot(path))


def test_known_access_and_write(tmp_path):
    result = figures(tmp_path, MacroCase("checker", tau=TAU))
    assert result["bit_errors"] == 0
    assert result["t_access_ns"] == pytest.approx((1.0e-9 + TAU * LN10) * 1e9, rel=0.03)
    assert result["t_write_ns"] == pytest.approx((0.3e-9 + TAU * LN10) * 1e9, rel=0.03)
    assert result["write_incomplete"] == 0


def test_read_energy(tmp_path):
    # 1 pC from 1.8 V in each read plus 1 nA over a 50 ns cycle
    result = figures(tmp_path, MacroCase("checker", tau=TAU))
    assert result["e_read_pj"] == pytest.approx(1.8 + 1.8 * 1e-9 * 50e-9 * 1e12, rel=0.02)


@pytest.mark.parametrize("slow_edge", [0, 1])
def test_rising_and_falling_outputs(tmp_path, slow_edge):
    # Q of every bit alternates, so the slow reads are all one polarity of Q
    case = MacroCase("checker", tau=TAU,
                     access=lambda index, bit: 2.5e-9 if (index + bit) % 2 == slow_edge else 1.0e-9)
    result = figures(tmp_path, case)
    assert result["t_access_ns"] == pytest.approx((2.5e-9 + TAU * LN10) * 1e9, rel=0.03)


@pytest.mark.parametrize("slow", [(0, 3), (15, 12)])
def test_worst_access_in_either_order(tmp_path, slow):
    case = MacroCase("checker", tau=TAU,
                     access=lambda index, bit: 3.0e-9 if (index, bit) == slow else 1.0e-9)
    assert figures(tmp_path, case)["t_access_ns"] == pytest.approx((3.0e-9 + TAU * LN10) * 1e9, rel=0.03)


@pytest.mark.parametrize("slow", [(0, 0), (15, 15), (7, 8)])
def test_worst_write_in_either_order(tmp_path, slow):
    case = MacroCase("checker", tau=TAU,
                     write=lambda row, column: 1.5e-9 if (row, column) == slow else 0.3e-9)
    assert figures(tmp_path, case)["t_write_ns"] == pytest.approx((1.5e-9 + TAU * LN10) * 1e9, rel=0.03)


@pytest.mark.parametrize("first, last", [(2e-12, 1e-12), (1e-12, 2e-12)])
def test_worst_energy_in_either_order(tmp_path, first, last):
    case = MacroCase("checker", tau=TAU, leak=0.0,
                     read_charge=lambda index: first if index == 0 else (last if index == 15 else 0.5e-12))
    assert figures(tmp_path, case)["e_read_pj"] == pytest.approx(1.8 * 2, rel=0.02)


def test_bit_error_counted(tmp_path):
    case = MacroCase("checker", tau=TAU, flip_read={4: 0b101})
    assert figures(tmp_path, case)["bit_errors"] == 2


def test_incomplete_write_counted(tmp_path):
    case = MacroCase("checker", tau=TAU, write=lambda row, column: 40e-9 if (row, column) == (3, 3) else 0.3e-9)
    result = figures(tmp_path, case)
    assert result["write_incomplete"] == 1
    assert result["t_write_ns"] > 2


def test_truncated_raw_fails(tmp_path):
    path = write_raw(tmp_path / "checker.raw", MacroCase("checker", tau=TAU).vectors())
    truncate(path, 0.7)
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "bit_errors" not in run.stdout


def test_missing_raw_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0


def test_script_prints_figures(tmp_path):
    write_raw(tmp_path / "checker.raw", MacroCase("checker", tau=TAU).vectors())
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert {"bit_errors", "t_access_ns", "t_write_ns", "e_read_pj", "t_pchn_lead_ns", "t_capture_margin_ns"} <= set(names)


# ===========================================================================
# Read enables
# ===========================================================================
def test_known_enables(tmp_path):
    result = figures(tmp_path, MacroCase("checker", tau=TAU))
    for name, value in expected_enables(1.0e-9, TAU).items():
        assert result[name] == pytest.approx(value, rel=0.03), name


@pytest.mark.parametrize("odd", [0, 15])
@pytest.mark.parametrize("name, timing", [
    ("t_len_rise_ns", {"len": (2.0e-9, 0.5e-9, 3.6e-9, 0.25e-9)}),
    ("t_pchn_fall_ns", {"pchn": (0.5e-9, 0.2e-9, 4.6e-9, 0.4e-9)}),
    ("t_pchn_lead_ns", {"rwl": (0.55e-9, 0.3e-9, 4.1e-9, 0.3e-9)}),
    ("t_len_width_ns", {"len": (2.0e-9, 0.2e-9, 2.7e-9, 0.25e-9)}),
])
def test_worst_enable_in_either_order(tmp_path, name, timing, odd):
    case = MacroCase("checker", tau=TAU, enables=lambda index: timing if index == odd else {})
    assert figures(tmp_path, case)[name] == pytest.approx(expected_enables(1.0e-9, TAU, timing)[name], rel=0.03)


@pytest.mark.parametrize("slow", [(0, 3), (15, 12)])
def test_capture_margin_of_the_slowest_bit(tmp_path, slow):
    case = MacroCase("checker", tau=TAU, access=lambda index, bit: 3.0e-9 if (index, bit) == slow else 1.0e-9)
    assert figures(tmp_path, case)["t_capture_margin_ns"] == pytest.approx(
        expected_enables(3.0e-9, TAU)["t_capture_margin_ns"], rel=0.03)


@pytest.mark.parametrize("missing", ["rle", "rwl7"])
def test_missing_enable_fails(tmp_path, missing):
    vectors = MacroCase("checker", tau=TAU).vectors()
    del vectors[missing]
    write_raw(tmp_path / "checker.raw", vectors)
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "bit_errors" not in run.stdout


# ===========================================================================
# Retention standby between the writes and the reads
# ===========================================================================
def test_first_read_after_retention(tmp_path):
    # the first read after VDDA is back is slower than the rest
    case = MacroCase("checker", tau=TAU, access=lambda index, bit: 2.2e-9 if index == 0 else 1.0e-9)
    result = figures(tmp_path, case)
    assert result["t_first_read_ns"] == pytest.approx((2.2e-9 + TAU * LN10) * 1e9, rel=0.03)
    assert result["vdda_held_v"] == pytest.approx(checker.schedule.RETENTION_VDDA, abs=1e-3)
    assert result["retention_bit_errors"] == 0


@pytest.mark.parametrize("index", [0, 15])
def test_bits_lost_in_retention_are_counted(tmp_path, index):
    result = figures(tmp_path, MacroCase("checker", tau=TAU, flip_read={index: 0x0180}))
    assert result["retention_bit_errors"] == 2
    assert result["bit_errors"] == 2


def test_array_supply_left_at_vdd_fails(tmp_path):
    vectors = MacroCase("checker", tau=TAU).vectors()
    vectors["vdda"] = vectors["vdd"].copy()
    with pytest.raises(checker.MeasureError):
        checker.measure(rawfile.read_plot(write_raw(tmp_path / "checker.raw", vectors)))
