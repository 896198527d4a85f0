# ---------------------------------------------------------------------------
# test_core.py  Core bench measure on synthetic waveforms
# ---------------------------------------------------------------------------

import subprocess
import sys

import numpy as np
import pytest

import core
import rawfile
import schedule
from macro_cases import LN10, VDD, ramp, rc_steps
from rawwrite import truncate, write_raw

TAU = 0.2e-9


def vectors(write=lambda row, column: 0.3e-9, read=lambda row, column: 1.0e-9, wrong=()):
    """WS rises 0.1 ns after WSG; q and the bitlines move as RC steps after their delays."""
    accesses, events, preset, end = schedule.core()
    time = np.unique(np.concatenate([np.arange(0, end + 2e-9, 5e-12), [end + 2e-9]]))
    result = {"time": time, "vdd": np.full_like(time, VDD), "vdda": np.full_like(time, VDD),
              "wsg": ramp(events["wsg"], time)}
    stored = []
    words = dict(preset)
    for access in accesses:
        if access.kind == "write":
            words[access.row] = access.data
        stored.append(words[access.row])
    for bit, column in enumerate(schedule.CORE_COLUMNS):
        ws = [(0.0, 0)]
        cells = {row: [] for row in preset}
        q_steps = []
        for access, word in zip(accesses, stored):
            if access.kind == "write":
                rise = access.ws_rise + 0.1e-9
                ws += [(rise, 1), (rise + 2e-9, 0)]
                cells[access.row].append((rise + schedule.EDGE / 2 + write(access.row, column),
                                          VDD * (access.data >> bit & 1)))
            else:
                value = (word >> bit & 1) ^ ((access.row, column) in wrong)
                start = access.start + 2.0e-9 + read(access.row, column)
                q_steps += [(start, VDD * (1 - value)), (access.start + 5.5e-9, VDD)]
        result[f"xcore.ws{column}"] = ramp(ws, time)
        for row, steps in cells.items():
            result[f"xcore.xc{column}.xr{row}.q"] = rc_steps(time, VDD * (preset[row] >> bit & 1), steps, TAU)
        result[f"rbl{column}"] = rc_steps(time, VDD, q_steps, TAU)
    return result


def figures(tmp_path, **case):
    return core.measure(rawfile.read_plot(write_raw(tmp_path / "core.raw", vectors(**case))))


def test_known_write_time(tmp_path):
    result = figures(tmp_path)
    assert result["bit_errors"] == 0
    assert result["write_errors"] == 0
    assert result["t_write_ns"] == pytest.approx((0.3e-9 + TAU * LN10) * 1e9, rel=0.03)


@pytest.mark.parametrize("slow", [(15, 0), (0, 15)])
def test_worst_write_in_either_order(tmp_path, slow):
    result = figures(tmp_path, write=lambda row, column: 1.2e-9 if (row, column) == slow else 0.3e-9)
    assert result["t_write_ns"] == pytest.approx((1.2e-9 + TAU * LN10) * 1e9, rel=0.03)


def test_lost_write_counted(tmp_path):
    result = figures(tmp_path, write=lambda row, column: 20e-9 if (row, column) == (0, 0) else 0.3e-9)
    assert result["write_errors"] == 1


@pytest.mark.parametrize("wrong", [(15, 0), (0, 15)])
def test_wrong_read_counted(tmp_path, wrong):
    assert figures(tmp_path, wrong=(wrong,))["bit_errors"] == 1


def test_truncated_raw_fails(tmp_path):
    truncate(write_raw(tmp_path / "core.raw", vectors()), 0.5)
    run = subprocess.run([sys.executable, core.__file__, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
