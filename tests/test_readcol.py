# ---------------------------------------------------------------------------
# test_readcol.py  Read-column measure on synthetic waveforms
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

import rawfile
import readcol
import waves
from macro_cases import LN10, expected_enables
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


# ===========================================================================
# Read enables
# ===========================================================================
def test_known_enables(tmp_path):
    result = figures(tmp_path, ReadcolCase(tau=TAU))
    for name, value in expected_enables(1.0e-9, TAU).items():
        assert result[name] == pytest.approx(value, rel=0.03), name


SLOW = {
    "t_len_rise_ns":  {"len": (2.0e-9, 0.5e-9, 3.6e-9, 0.25e-9)},
    "t_len_fall_ns":  {"len": (2.0e-9, 0.2e-9, 3.6e-9, 0.6e-9)},
    "t_rle_rise_ns":  {"rle": (0.8e-9, 0.45e-9, 3.9e-9, 0.2e-9)},
    "t_rle_fall_ns":  {"rle": (0.8e-9, 0.2e-9, 3.9e-9, 0.45e-9)},
    "t_pchn_rise_ns": {"pchn": (0.5e-9, 0.4e-9, 4.6e-9, 0.2e-9)},
    "t_pchn_fall_ns": {"pchn": (0.5e-9, 0.2e-9, 4.6e-9, 0.4e-9)},
}


@pytest.mark.parametrize("slow", [0, 1])
@pytest.mark.parametrize("name", sorted(SLOW))
def test_slowest_edge_in_either_order(tmp_path, name, slow):
    timing = SLOW[name]
    result = figures(tmp_path, ReadcolCase(tau=TAU, enables=lambda index: timing if index == slow else {}))
    assert result[name] == pytest.approx(expected_enables(1.0e-9, TAU, timing)[name], rel=0.03)


LEAST = {
    # RWL starts before PCHN is up, so the lead is negative
    "t_pchn_lead_ns":      {"rwl": (0.55e-9, 0.3e-9, 4.1e-9, 0.3e-9)},
    "t_len_width_ns":      {"len": (2.0e-9, 0.2e-9, 2.7e-9, 0.25e-9)},
    "t_capture_margin_ns": {"len": (0.8e-9, 0.2e-9, 1.5e-9, 0.25e-9)},
}


@pytest.mark.parametrize("short", [0, 1])
@pytest.mark.parametrize("name", sorted(LEAST))
def test_least_timing_in_either_order(tmp_path, name, short):
    timing = LEAST[name]
    result = figures(tmp_path, ReadcolCase(tau=TAU, enables=lambda index: timing if index == short else {}))
    assert result[name] == pytest.approx(expected_enables(1.0e-9, TAU, timing)[name], rel=0.03, abs=2e-3)


def test_negative_lead_and_margin_keep_their_sign(tmp_path):
    timing = {"rwl": (0.4e-9, 0.3e-9, 4.1e-9, 0.3e-9), "len": (1.0e-9, 0.2e-9, 1.2e-9, 0.25e-9)}
    result = figures(tmp_path, ReadcolCase(tau=TAU, enables=lambda index: timing))
    assert result["t_pchn_lead_ns"] == pytest.approx(0.43 - 0.68, rel=0.03)
    assert result["t_capture_margin_ns"] == pytest.approx(1.325 - (1.0 + TAU * LN10 * 1e9), rel=0.03)


def test_latch_enable_short_of_its_rail_fails(tmp_path):
    vectors = ReadcolCase(tau=TAU).vectors()
    vectors["len"] = vectors["len"] * 0.85
    with pytest.raises(waves.MeasureError):
        readcol.measure(rawfile.read_plot(write_raw(tmp_path / "readcol.raw", vectors)))


@pytest.mark.parametrize("missing", ["len", "pchn", "rwl15"])
def test_missing_enable_fails(tmp_path, missing):
    vectors = ReadcolCase(tau=TAU).vectors()
    del vectors[missing]
    write_raw(tmp_path / "readcol.raw", vectors)
    run = subprocess.run([sys.executable, readcol.__file__, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "t_access_ns" not in run.stdout
