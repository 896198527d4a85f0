# ---------------------------------------------------------------------------
# test_address.py  Address measure on synthetic macro waveforms
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

import address
import rawfile
import schedule
from macro_cases import MacroCase
from rawwrite import truncate, write_raw


def figures(tmp_path, case):
    path = write_raw(tmp_path / "address.raw", case.vectors(with_cells=False))
    return address.measure(rawfile.read_plot(path))


def test_clean_run(tmp_path):
    assert figures(tmp_path, MacroCase("address")) == {"bit_errors": 0, "q_hold_errors": 0}


def test_aliased_rows_are_seen_by_the_read_all_pass(tmp_path):
    # words 0 and 8 on one row: the read-all pass gets word 8 back at address 0
    timeline, preset, _ = schedule.address()
    reads = schedule.expected_reads(timeline, preset)
    index = next(i for i, (cycle, _) in enumerate(reads) if i >= 16 and cycle.address == 0)
    wrong = schedule.address_unique(0) ^ schedule.address_unique(8)
    result = figures(tmp_path, MacroCase("address", flip_read={index: wrong}))
    assert result["bit_errors"] == bin(wrong).count("1")


@pytest.mark.parametrize("cycle_index", [0, 30])
def test_q_glitch_before_an_edge(tmp_path, cycle_index):
    timeline, _, _ = schedule.address()
    cycle = timeline.cycles[cycle_index]
    glitch = (5, cycle.rise - 3e-9, cycle.rise + 0.2e-9)
    result = figures(tmp_path, MacroCase("address", q_glitch=glitch))
    assert result["q_hold_errors"] == 1


def test_truncated_raw_fails(tmp_path):
    truncate(write_raw(tmp_path / "address.raw", MacroCase("address").vectors(with_cells=False)), 0.5)
    run = subprocess.run([sys.executable, address.__file__, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
