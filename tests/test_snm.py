# ---------------------------------------------------------------------------
# test_snm.py  Largest-square margin of synthetic butterflies
# ---------------------------------------------------------------------------

import subprocess
import sys

import numpy as np
import pytest

import rawfile
import snm
from rawwrite import truncate, write_raw

VDD = 1.62
SWEEP = np.linspace(0, VDD, 3241)


def inverter(trip, steepness=0.002):
    return VDD / 2 * (1 - np.tanh((SWEEP - trip) / (2 * steepness)))


def figures(tmp_path, left, right):
    path = write_raw(tmp_path / "snm.raw", {"v(v-sweep)": SWEEP, "vin": SWEEP, "q": left, "qb": right},
                     plotname="DC transfer characteristic")
    return snm.measure(rawfile.read_plot(path, "DC"))


def test_symmetric_cell(tmp_path):
    # sharp inverters switching at half supply leave squares of half the supply
    result = figures(tmp_path, inverter(VDD / 2), inverter(VDD / 2))
    assert result["hold_snm_mv"] == pytest.approx(VDD / 2 * 1e3, rel=0.02)


@pytest.mark.parametrize("trips", [(0.5, 0.9), (0.9, 0.5)])
def test_skewed_cell_either_side(tmp_path, trips):
    # lobe sides are min(trip_left, VDD - trip_right) and min(VDD - trip_left, trip_right)
    left, right = trips
    expected = min(min(left, VDD - right), min(VDD - left, right))
    result = figures(tmp_path, inverter(left), inverter(right))
    assert result["hold_snm_mv"] == pytest.approx(expected * 1e3, rel=0.02)


def test_monostable_cell_has_no_margin(tmp_path):
    # a left half whose pull-up is lost holds Q near 0.3 V, leaving one state
    result = figures(tmp_path, np.full_like(SWEEP, 0.3), inverter(0.8))
    assert result["hold_snm_mv"] <= 0


def test_not_a_number_fails():
    bad = inverter(0.8)
    bad[100] = np.nan
    with pytest.raises(Exception):
        snm.largest_squares(SWEEP, bad, inverter(0.8))


def test_truncated_raw_fails(tmp_path):
    path = write_raw(tmp_path / "snm.raw", {"v(v-sweep)": SWEEP, "vin": SWEEP, "q": inverter(0.8), "qb": inverter(0.8)},
                     plotname="DC transfer characteristic")
    truncate(path, 0.5)
    run = subprocess.run([sys.executable, snm.__file__, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
