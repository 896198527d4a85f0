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
from waves import MeasureError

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


# ===========================================================================
# Signed margins of states that may be lost
# ===========================================================================
@pytest.mark.parametrize("trips", [(VDD / 2, VDD / 2), (0.5, 0.9), (0.9, 0.5)])
def test_noise_margins_of_a_bistable_cell_are_the_squares(trips):
    left, right = (inverter(trip) for trip in trips)
    assert snm.noise_margins(SWEEP, left, right) == pytest.approx(snm.largest_squares(SWEEP, left, right), abs=2e-3)


def weak(amplitude, trip=0.81):
    """A soft inverter whose high level is amplitude of the supply."""
    return amplitude * VDD / 2 * (1 - np.tanh((SWEEP - trip) / 0.15))


@pytest.mark.parametrize("order", ["left", "right"])
def test_noise_margin_turns_negative_as_its_lobe_closes(order):
    # a falling high level closes one lobe: its margin falls through zero
    # without a jump, while the other state keeps its margin
    closing, other = [], []
    for amplitude in np.linspace(0.7, 0.1, 61):
        pair = (weak(amplitude), weak(1.0)) if order == "left" else (weak(1.0), weak(amplitude))
        high, low = snm.noise_margins(SWEEP, *pair)
        closing.append(high if order == "left" else low)
        other.append(low if order == "left" else high)
    closing = np.array(closing)
    assert closing[0] > 0.15 and closing[-1] < -0.5
    assert np.all(np.diff(closing) < 0)
    assert np.max(np.abs(np.diff(closing))) < 0.02
    assert np.all(np.array(other) > 0.5)


def test_noise_margin_of_a_lost_pull_up():
    # the left half pulls Q up to 0.5 V only, under the right half's trip at
    # 0.8 V: a stored 1 comes back once noise in its favour adds the 0.3 V that
    # is missing, and a stored 0 is lost once noise against it reaches that
    # trip, the nearer of the two halves' trips
    left = 0.5 / VDD * inverter(0.8)
    high, low = snm.noise_margins(SWEEP, left, inverter(0.8))
    assert high == pytest.approx(-0.3, abs=0.01)
    assert low == pytest.approx(0.8, abs=0.01)


def test_noise_margins_of_a_cell_that_never_holds_two_states_fail():
    with pytest.raises(MeasureError):
        snm.noise_margins(SWEEP, np.full_like(SWEEP, VDD / 2), np.full_like(SWEEP, VDD / 2))
