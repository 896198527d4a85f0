# ---------------------------------------------------------------------------
# test_powerup.py  Power-up measure on synthetic waveforms
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

import powerup
import rawfile
import schedule
from powerup_cases import EDGE, PowerupCase
from rawwrite import truncate, write_raw

RAMP = schedule.POWERUP_RAMP
SETTLED = RAMP + schedule.POWERUP_SETTLE


def figures(tmp_path, case, log=None):
    path = write_raw(tmp_path / "powerup.raw", case.vectors())
    return powerup.measure(rawfile.read_plot(path), log=log)


def test_clean_powerup(tmp_path):
    notes = []
    result = figures(tmp_path, PowerupCase(), notes.append)
    assert result == {
        "wl_pulses": 0, "wl_peak_v": 0.0, "rwl_pulses": 0, "rwl_peak_v": 0.0, "ws_pulses": 0, "ws_peak_v": 0.0,
        "pulses_open": 0, "lines_left_high": 0, "rbl_not_precharged": 0, "busy_left": 0,
        "t_lines_low_ns": -RAMP * 1e9, "bit_errors": 0,
    }
    assert any("t_last_fall_ns is not printed" in note for note in notes)


def test_schedule_runs_after_the_settling():
    timeline, _, _ = schedule.powerup()
    assert timeline.windows[1].stop == pytest.approx(SETTLED)
    assert timeline.cycles[0].start == pytest.approx(SETTLED)
    for cycle in timeline.cycles:
        assert cycle.high == pytest.approx(schedule.T_HIGH_MIN)
        assert cycle.period == pytest.approx(schedule.LEAST_PERIOD)
    assert [cycle.kind for cycle in timeline.cycles] == ["write", "write", "read", "read"]
    assert schedule.POWERUP_MASK != schedule.ALL


def test_pulse_during_ramp(tmp_path):
    # WL5 follows VDD for 5 ns at 0.6 us, where VDD is 1.08 V; WS3 fires 20 ns into the settling
    case = PowerupCase(pulses={"wl5": [(600e-9, 605e-9)], "xcore.ws3": [(RAMP + 20e-9, RAMP + 30e-9)]})
    notes = []
    result = figures(tmp_path, case, notes.append)
    assert result["wl_pulses"] == 1
    assert result["ws_pulses"] == 1
    assert result["rwl_pulses"] == 0
    assert result["wl_peak_v"] == pytest.approx(1.08 * 605 / 600, rel=2e-3)
    assert result["ws_peak_v"] == pytest.approx(1.8, rel=1e-3)
    assert result["t_last_fall_ns"] == pytest.approx(30.0 + EDGE / 2 * 1e9, abs=2e-3)
    assert result["t_lines_low_ns"] == pytest.approx(30.0 + 0.9 * EDGE * 1e9, abs=2e-3)
    assert result["lines_left_high"] == 0
    assert result["pulses_open"] == 0
    assert any(note.startswith("# fired: wl5 600.0 to 605.0 ns") for note in notes)
    assert any(note.startswith("# fired: xcore.ws3") for note in notes)
    assert any(note.startswith("# last line below 10% of VDD: xcore.ws3") for note in notes)


def test_low_lines_are_not_pulses(tmp_path):
    # RWL2 at 0.25 V is over half of VDD early in the ramp but under 0.3 V;
    # WL9 at 0.5 V after the ramp is over 0.3 V but under half of VDD
    case = PowerupCase(pulses={"rwl2": [(100e-9, 300e-9, 0.25)], "wl9": [(RAMP + 10e-9, RAMP + 40e-9, 0.5)]})
    result = figures(tmp_path, case)
    assert result["rwl_pulses"] == 0
    assert result["wl_pulses"] == 0
    assert result["rwl_peak_v"] == pytest.approx(0.25)
    assert result["wl_peak_v"] == pytest.approx(0.5)


def test_two_pulses_of_one_line(tmp_path):
    case = PowerupCase(pulses={"rwl4": [(700e-9, 702e-9), (RAMP + 5e-9, RAMP + 8e-9)]})
    result = figures(tmp_path, case)
    assert result["rwl_pulses"] == 2
    assert result["t_last_fall_ns"] == pytest.approx(8.0 + EDGE / 2 * 1e9, abs=2e-3)


def test_line_left_high(tmp_path):
    # RWL7 rises 50 ns into the settling and stays up through the run
    case = PowerupCase(pulses={"rwl7": [(RAMP + 50e-9, 1.0)]}, levels={"rbl7": (RAMP + 60e-9, 0.0)})
    notes = []
    result = figures(tmp_path, case, notes.append)
    assert result["rwl_pulses"] == 1
    assert result["pulses_open"] == 1
    assert result["lines_left_high"] == 1
    assert result["rbl_not_precharged"] == 1
    assert "t_last_fall_ns" not in result
    assert "t_lines_low_ns" not in result
    assert any("rwl7 at 1.800 V" in note for note in notes)
    assert any("rbl7 at 0.000 V" in note for note in notes)


def test_busy_sequence_counted(tmp_path):
    case = PowerupCase(levels={"wbusy": (RAMP + 10e-9, 1.8)})
    assert figures(tmp_path, case)["busy_left"] == 1


def test_read_errors_only_where_written(tmp_path):
    # bit 4 is masked in both writes, bits 0 and 15 are written
    assert schedule.POWERUP_MASK & 0x8011 == 0x8001
    assert figures(tmp_path, PowerupCase(flip_read={0: 0x0010, 1: 0x0010}))["bit_errors"] == 0
    assert figures(tmp_path, PowerupCase(flip_read={0: 0x0001, 1: 0x8011}))["bit_errors"] == 3
    assert figures(tmp_path, PowerupCase(masked_q=0))["bit_errors"] == 0


def test_slow_ramp_schedule(tmp_path):
    case = PowerupCase(bench=schedule.powerup_slow, pulses={"wl0": [(5e-6, 5.01e-6)]})
    path = write_raw(tmp_path / "powerup_slow.raw", case.vectors())
    result = powerup.measure(rawfile.read_plot(path), bench=schedule.powerup_slow)
    assert result["wl_pulses"] == 1
    assert result["t_last_fall_ns"] == pytest.approx(-4990.0 + EDGE / 2 * 1e9, abs=2e-3)


def test_missing_vector_fails(tmp_path):
    vectors = PowerupCase().vectors()
    del vectors["wbusy"]
    write_raw(tmp_path / "powerup.raw", vectors)
    run = subprocess.run([sys.executable, powerup.__file__, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "wbusy" in run.stderr


def test_truncated_raw_fails(tmp_path):
    truncate(write_raw(tmp_path / "powerup.raw", PowerupCase().vectors()), 0.5)
    run = subprocess.run([sys.executable, powerup.__file__, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
