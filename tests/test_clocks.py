# ---------------------------------------------------------------------------
# test_clocks.py  Least-clock measure on synthetic macro waveforms
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

import clocks
import rawfile
import schedule
from macro_cases import MacroCase
from rawwrite import truncate, write_raw


def figures(tmp_path, case):
    return clocks.measure(rawfile.read_plot(write_raw(tmp_path / "clocks.raw", case.vectors(with_cells=False))))


def test_clean_run(tmp_path):
    assert figures(tmp_path, MacroCase("clocks")) == {"bit_errors": 0, "q_hold_errors": 0}


def test_cycles_are_at_the_least_times():
    timeline, _, _ = schedule.clocks()
    for cycle in timeline.cycles:
        assert cycle.high == pytest.approx(schedule.T_HIGH_MIN)
        assert cycle.period - cycle.high == pytest.approx(schedule.T_LOW_MIN)


def test_read_after_write_error_counted(tmp_path):
    # the third cycle reads word 3 right after the write of word 12
    assert figures(tmp_path, MacroCase("clocks", flip_read={0: 0x0003}))["bit_errors"] == 2


def test_slow_q_is_an_error(tmp_path):
    # Q of bit 5 moves only after the next edge's sample in the first read
    case = MacroCase("clocks", access=lambda index, bit: 15.5e-9 if (index, bit) == (0, 5) else 1e-9)
    result = figures(tmp_path, case)
    assert result["bit_errors"] == 1


def test_truncated_raw_fails(tmp_path):
    truncate(write_raw(tmp_path / "clocks.raw", MacroCase("clocks").vectors(with_cells=False)), 0.5)
    run = subprocess.run([sys.executable, clocks.__file__, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
