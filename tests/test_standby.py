# ---------------------------------------------------------------------------
# test_standby.py  Standby and retention measures on synthetic waveforms
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

import rawfile
import retention
import standby
from macro_cases import MacroCase
from rawwrite import truncate, write_raw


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


def test_current_into_the_supply_fails(tmp_path):
    with pytest.raises(Exception):
        standby_figures(tmp_path, {"zeros_write_low": -1e-6})


def test_truncated_standby_fails(tmp_path):
    truncate(write_raw(tmp_path / "standby.raw", MacroCase("standby").vectors(with_cells=False)), 0.5)
    run = subprocess.run([sys.executable, standby.__file__, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0


def test_retention_read_back(tmp_path):
    path = write_raw(tmp_path / "retention.raw", MacroCase("retention").vectors(with_cells=False))
    assert retention.measure(rawfile.read_plot(path))["bit_errors"] == 0
    path = write_raw(tmp_path / "retention.raw", MacroCase("retention", flip_read={3: 0x8001}).vectors(with_cells=False))
    assert retention.measure(rawfile.read_plot(path))["bit_errors"] == 2


def test_truncated_retention_fails(tmp_path):
    truncate(write_raw(tmp_path / "retention.raw", MacroCase("retention").vectors(with_cells=False)), 0.5)
    run = subprocess.run([sys.executable, retention.__file__, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
