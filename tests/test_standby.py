# ---------------------------------------------------------------------------
# test_standby.py  Standby and retention measures on synthetic waveforms
# ---------------------------------------------------------------------------

import subprocess
import sys

import numpy as np
import pytest

import leakage_sweep
import rawfile
import retention
import schedule
import standby
from macro_cases import VDD, MacroCase
from rawwrite import truncate, write_raw
from waves import MeasureError


def standby_figures(tmp_path, currents):
    path = write_raw(tmp_path / "standby.raw", MacroCase("standby", standby=currents).vectors(with_cells=False))
    return standby.measure(rawfile.read_plot(path))


def test_known_currents(tmp_path):
    currents = {"zeros_write_low": 1.1e-6, "zeros_read_high": 1.2e-6, "ones_write_high": 1.3e-6, "ones_read_low": 1.25e-6}
    result = standby_figures(tmp_path, currents)
    for label, value in currents.items():
        assert result[f"i_{label}_ua"] == pytest.approx(value * 1e6, rel=1e-3)
    assert result["i_standby_ua"] == pytest.approx(1.3, rel=1e-3)
    assert result["i_vdd_ua"] == pytest.approx(1.3, rel=1e-3)
    assert result["i_vdda_ua"] == pytest.approx(0.0, abs=1e-6)
    assert result["read_errors"] == 0


@pytest.mark.parametrize("order", [("zeros_write_low", "ones_read_high"), ("ones_read_high", "zeros_write_low")])
def test_worst_window_in_either_order(tmp_path, order):
    currents = {order[0]: 1.9e-6, order[1]: 0.7e-6}
    assert standby_figures(tmp_path, currents)["i_standby_ua"] == pytest.approx(1.9, rel=1e-3)


def test_every_window_is_printed(tmp_path):
    result = standby_figures(tmp_path, {})
    for label in ("zeros_write", "zeros_read", "ones_write", "ones_read"):
        for level in ("high", "low"):
            assert f"i_{label}_{level}_ua" in result


def test_retention_windows_apart_with_their_supplies(tmp_path):
    currents = {"zeros_write_low": 0.06e-6, "zeros_retention_low": (0.02e-6, 0.015e-6),
                "ones_retention_high": (0.025e-6, 0.005e-6)}
    result = standby_figures(tmp_path, currents)
    assert result["i_standby_ua"] == pytest.approx(0.06, rel=1e-3)
    assert result["i_retention_ua"] == pytest.approx(0.035, rel=1e-3)
    assert result["i_retention_vdd_ua"] == pytest.approx(0.02, rel=1e-3)
    assert result["i_retention_vdda_ua"] == pytest.approx(0.015, rel=1e-3)
    assert result["i_ones_retention_high_ua"] == pytest.approx(0.03, rel=1e-3)


@pytest.mark.parametrize("order", [("zeros_retention_high", "ones_retention_low"),
                                   ("ones_retention_low", "zeros_retention_high")])
def test_worst_retention_window_in_either_order(tmp_path, order):
    currents = {order[0]: (0.03e-6, 0.02e-6), order[1]: (0.01e-6, 0.01e-6)}
    assert standby_figures(tmp_path, currents)["i_retention_ua"] == pytest.approx(0.05, rel=1e-3)


def test_every_retention_window_is_printed(tmp_path):
    result = standby_figures(tmp_path, {})
    for label in ("zeros", "ones"):
        for level in ("high", "low"):
            assert f"i_{label}_retention_{level}_ua" in result


def test_current_into_the_supply_fails(tmp_path):
    with pytest.raises(Exception):
        standby_figures(tmp_path, {"zeros_write_low": -1e-6})


def test_truncated_standby_fails(tmp_path):
    truncate(write_raw(tmp_path / "standby.raw", MacroCase("standby").vectors(with_cells=False)), 0.5)
    run = subprocess.run([sys.executable, standby.__file__, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0


def test_retention_read_back(tmp_path):
    path = write_raw(tmp_path / "retention.raw", MacroCase("retention").vectors(with_cells=False))
    result = retention.measure(rawfile.read_plot(path))
    assert result["bit_errors"] == 0
    assert result["vdda_held_v"] == pytest.approx(retention.schedule.RETENTION_VDDA, abs=1e-3)
    path = write_raw(tmp_path / "retention.raw", MacroCase("retention", flip_read={3: 0x8001}).vectors(with_cells=False))
    assert retention.measure(rawfile.read_plot(path))["bit_errors"] == 2


def test_truncated_retention_fails(tmp_path):
    truncate(write_raw(tmp_path / "retention.raw", MacroCase("retention").vectors(with_cells=False)), 0.5)
    run = subprocess.run([sys.executable, retention.__file__, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0


# ===========================================================================
# Standby current against VDDA
# ===========================================================================
def sweep_vectors(ones, currents, lost=()):
    """The sweep's windows with VDDA at their levels, a known pair of supply
    currents in each, and every cell at the preset value but those lost."""
    timeline, _, _ = schedule.leakage_sweep()
    time = np.linspace(0.0, timeline.time, 20001)
    vdda = np.full_like(time, VDD)
    i_vdd, i_vdda = np.zeros_like(time), np.zeros_like(time)
    for window in timeline.windows:
        inside = time >= window.start - schedule.sweep_settle(window.label)
        if window.label != "vdd":
            vdda[inside] = float(window.label)
        i_vdd[inside], i_vdda[inside] = (-value for value in currents[window.label])
    vectors = {"time": time, "vdd": np.full_like(time, VDD), "vdda": vdda,
               "vvdd#branch": i_vdd, "vvdda#branch": i_vdda}
    for row in range(schedule.WORDS):
        for column in range(schedule.BITS):
            value = ones ^ ((row, column) in lost)
            vectors[f"xcore.xc{column}.xr{row}.q"] = vdda * value
    return vectors


def sweep_figures(tmp_path, ones, currents, lost=()):
    path = write_raw(tmp_path / "leakage_sweep.raw", sweep_vectors(ones, currents, lost))
    return leakage_sweep.measure(rawfile.read_plot(path), ones)


@pytest.mark.parametrize("ones", [0, 1])
def test_sweep_currents_at_each_level(tmp_path, ones):
    labels = ["vdd"] + [f"{level:g}" for level in schedule.SWEEP_LEVELS]
    currents = {label: (20e-9 + index * 1e-9, 30e-9 - index * 2e-9) for index, label in enumerate(labels)}
    result = sweep_figures(tmp_path, ones, currents)
    assert result["lost_bits"] == 0
    assert result["vdda_0v8_v"] == pytest.approx(0.8, abs=1e-3)
    index = labels.index("0.8")
    assert result["i_vdd_0v8_ua"] == pytest.approx((20 + index) * 1e-3, rel=1e-3)
    assert result["i_vdda_0v8_ua"] == pytest.approx((30 - 2 * index) * 1e-3, rel=1e-3)
    assert result["i_vdda_vdd_ua"] == pytest.approx(0.03, rel=1e-3)


def test_sweep_counts_lost_cells(tmp_path):
    currents = {label: (1e-9, 1e-9) for label in ["vdd"] + [f"{level:g}" for level in schedule.SWEEP_LEVELS]}
    assert sweep_figures(tmp_path, 1, currents, lost={(0, 0), (15, 7)})["lost_bits"] == 2


def test_sweep_with_vdda_off_its_level_fails(tmp_path):
    currents = {label: (1e-9, 1e-9) for label in ["vdd"] + [f"{level:g}" for level in schedule.SWEEP_LEVELS]}
    vectors = sweep_vectors(0, currents)
    vectors["vdda"] = vectors["vdd"].copy()
    with pytest.raises(MeasureError):
        leakage_sweep.measure(rawfile.read_plot(write_raw(tmp_path / "leakage_sweep.raw", vectors)), 0)


def test_sweep_still_settling_fails(tmp_path):
    currents = {label: (1e-9, 1e-9) for label in ["vdd"] + [f"{level:g}" for level in schedule.SWEEP_LEVELS]}
    vectors = sweep_vectors(0, currents)
    timeline, _, _ = schedule.leakage_sweep()
    last = timeline.windows[-1]
    inside = vectors["time"] >= last.start
    vectors["vvdda#branch"][inside] = -1e-9 * (1 + 100e-9 / (vectors["time"][inside] - last.start + 20e-9))
    with pytest.raises(MeasureError, match="between its halves"):
        leakage_sweep.measure(rawfile.read_plot(write_raw(tmp_path / "leakage_sweep.raw", vectors)), 0)
