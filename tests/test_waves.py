# ---------------------------------------------------------------------------
# test_waves.py  Edge and energy measures on a simulated RC step
# ---------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import rawfile
import waves
from rawwrite import truncate, write_raw

CASES = Path(__file__).resolve().parent / "cases"
TAU = 1e-9          # 1 kOhm into 1 pF
STEP = 1.0005e-9    # middle of the source edge


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_step.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True)
    return rawfile.read_plot(folder / "rc_step.raw")


def test_rising_delay(rc):
    crossing = waves.first_crossing(rc.time, rc["out"], 0.9, 0, 20e-9, +1)
    assert crossing - STEP == pytest.approx(TAU * math.log(2), rel=0.02)


def test_falling_delay(rc):
    crossing = waves.first_crossing(rc.time, rc["out"], 0.9, 20e-9, 40e-9, -1)
    assert crossing - (STEP + 20e-9) == pytest.approx(TAU * math.log(2), rel=0.02)


def test_direction_is_kept(rc):
    assert waves.first_crossing(rc.time, rc["out"], 0.9, 0, 20e-9, -1) is None
    assert waves.first_crossing(rc.time, rc["out"], 0.9, 20e-9, 40e-9, +1) is None


@pytest.mark.parametrize("start, target", [(0.0, 1.8), (20e-9, 0.0)])
def test_settling_both_edges(rc, start, target):
    settled = waves.settled_at(rc.time, rc["out"], target, 0.18, start + 0.5e-9, start + 19e-9)
    assert settled - (STEP + start) == pytest.approx(TAU * math.log(10), rel=0.02)


def test_source_energy(rc):
    # charging C from a step source draws C V^2, half of it lost in R
    energy = waves.supply_energy(rc.time, rc["in"], rc["vin#branch"], 0.5e-9, 19e-9)
    assert energy == pytest.approx(1e-12 * 1.8 ** 2, rel=0.02)


def test_window_outside_run_fails(rc):
    with pytest.raises(waves.MeasureError):
        waves.average(rc.time, rc["out"], 30e-9, 50e-9)


def test_ascii_and_binary_agree(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    vectors = {"time": time, "v(a)": time * 1e9, "i(vs)": -time}
    binary = rawfile.read_plot(write_raw(tmp_path / "b.raw", vectors))
    text = rawfile.read_plot(write_raw(tmp_path / "a.raw", vectors, binary=False))
    assert np.allclose(binary["a"], text["a"])
    assert np.allclose(binary["vs#branch"], -time)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_fails(tmp_path, binary):
    time = np.linspace(0, 1e-9, 101)
    path = write_raw(tmp_path / "t.raw", {"time": time, "v(a)": time}, binary=binary)
    truncate(path, 0.6)
    with pytest.raises(rawfile.RawError):
        rawfile.read_plot(path)


def test_missing_vector_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    plot = rawfile.read_plot(write_raw(tmp_path / "m.raw", {"time": time, "v(a)": time}))
    with pytest.raises(rawfile.RawError):
        plot["b"]


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "g.raw"
    path.write_bytes(b"Title: x\nPlotname: Transient Analysis\nNo. Variables: two\nBinary:\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read_plot(path)


def test_inner_net_of_a_flattened_block(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    vectors = {"time": time, "v(xdut.xcore.xc3_xr7_q)": time, "v(xdut.xcore.ws3)": 2 * time}
    plot = rawfile.read_plot(write_raw(tmp_path / "f.raw", vectors))
    assert np.allclose(plot["xdut.xcore.xc3.xr7.q"], time)
    assert np.allclose(plot["xdut.xcore.ws3"], 2 * time)
    with pytest.raises(rawfile.RawError):
        plot["xdut.xcore.xc3.xr6.q"]


# ===========================================================================
# Edges and spans
# ===========================================================================
@pytest.mark.parametrize("start, direction", [(0.0, +1), (20e-9, -1)])
def test_edge_of_an_rc_step(rc, start, direction):
    # 10% to 90% of an RC step takes tau*ln(9), either way
    begin, end = waves.transition(rc.time, rc["out"], 0.18, 1.62, start, start + 20e-9, direction)
    assert end - begin == pytest.approx(TAU * math.log(9), rel=0.02)
    assert begin == pytest.approx(STEP + start + TAU * math.log(10 / 9), rel=0.02)


def test_edge_direction_is_kept(rc):
    assert waves.transition(rc.time, rc["out"], 0.18, 1.62, 0, 20e-9, -1) is None
    assert waves.transition(rc.time, rc["out"], 0.18, 1.62, 20e-9, 40e-9, +1) is None


def trapezoid(time, points):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


TIME = np.linspace(0, 10e-9, 10001)


def test_edge_after_a_step_that_turns_back():
    # up to 60%, back to 0, then a full 0.4 ns rise from 4 ns
    wave = trapezoid(TIME, [(0, 0), (1e-9, 0), (1.3e-9, 1.08), (2e-9, 0), (4e-9, 0), (4.5e-9, 1.8), (10e-9, 1.8)])
    begin, end = waves.transition(TIME, wave, 0.18, 1.62, 0, 10e-9, +1)
    assert begin == pytest.approx(4.05e-9, rel=1e-3)
    assert end - begin == pytest.approx(0.4e-9, rel=1e-3)


def test_edge_short_of_its_rail():
    wave = trapezoid(TIME, [(0, 0), (1e-9, 0), (2e-9, 1.5), (10e-9, 1.5)])
    assert waves.transition(TIME, wave, 0.18, 1.62, 0, 10e-9, +1) is None


def test_span_above_a_level():
    # 0.4 ns ramps each way, at 1.8 V from 2.5 to 5 ns
    wave = trapezoid(TIME, [(0, 0), (2e-9, 0), (2.5e-9, 1.8), (5e-9, 1.8), (5.5e-9, 0), (10e-9, 0)])
    enter, leave = waves.span_above(TIME, wave, 1.62, 0, 10e-9)
    assert enter == pytest.approx(2.45e-9, rel=1e-3)
    assert leave - enter == pytest.approx(2.6e-9, rel=1e-3)


@pytest.mark.parametrize("points", [
    [(0, 0), (2e-9, 0), (3e-9, 1.5), (10e-9, 0)],        # never above
    [(0, 0), (2e-9, 0), (3e-9, 1.8), (10e-9, 1.8)],      # never back
])
def test_span_that_does_not_close(points):
    assert waves.span_above(TIME, trapezoid(TIME, points), 1.62, 0, 10e-9) is None
