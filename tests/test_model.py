# ---------------------------------------------------------------------------
# test_model.py  Model characterisation measures on synthetic runs
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawfile
import schedule
from macro_cases import LN10, VDD
from model_cases import LEVELS, SliceCase, cell_vectors, records_log, table_current
from rawwrite import truncate, write_raw
from waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402

TAU = 0.2e-9
V_RETAIN = 0.55


def slice_figures(tmp_path, case):
    return characterise.slice_figures(rawfile.read_plot(write_raw(tmp_path / "model_slice.raw", case.vectors())))


# ===========================================================================
# Slice
# ===========================================================================
def test_known_slice_times(tmp_path):
    case = SliceCase(tau=TAU, ws_delay=1.2e-9, write=lambda value: 0.5e-9 if value else 0.2e-9,
                     access=lambda value: 2.1e-9 if value else 1.6e-9)
    result = slice_figures(tmp_path, case)
    assert result["slice_read_errors"] == 0
    assert result["t_ws_ns"] == pytest.approx(1.2, rel=0.02)
    assert result["t_write_one_ns"] == pytest.approx((0.5e-9 + TAU * LN10) * 1e9, rel=0.03)
    assert result["t_write_zero_ns"] == pytest.approx((0.2e-9 + TAU * LN10) * 1e9, rel=0.03)
    assert result["t_access_one_ns"] == pytest.approx((2.1e-9 + TAU * LN10) * 1e9, rel=0.03)
    assert result["t_access_zero_ns"] == pytest.approx((1.6e-9 + TAU * LN10) * 1e9, rel=0.03)


@pytest.mark.parametrize("slow", [0, 1])
def test_write_time_is_the_slower_polarity(tmp_path, slow):
    case = SliceCase(tau=TAU, write=lambda value: 0.9e-9 if value == slow else 0.2e-9)
    values = characterise.parameters(slice_figures(tmp_path, case), cell_figures(tmp_path), VDD, V_RETAIN)
    assert values["T_WRITE_NS"] == pytest.approx((0.9e-9 + TAU * LN10) * 1e9, rel=0.03)


def test_wrong_read_counted_and_timed_to_the_sample(tmp_path):
    timeline = schedule.model_slice()[0]
    first_read = next(index for index, cycle in enumerate(timeline.cycles) if cycle.kind == "read")
    result = slice_figures(tmp_path, SliceCase(tau=TAU, wrong=(first_read,)))
    assert result["slice_read_errors"] == 1
    assert result["t_access_one_ns"] > 20


def test_energies_and_currents(tmp_path):
    def charge(rail, cycle, value):
        scale = {"vdd": 2e-12, "vddc": 0.5e-12, "vdda": 0.1e-12}[rail]
        if cycle.kind == "write" and not cycle.mask & 1:
            return scale / 2
        return scale * (1 + value)
    case = SliceCase(charge=charge)
    result = slice_figures(tmp_path, case)
    cycle = schedule.model_slice()[0].reads()[0]

    def column(kind, value):
        return sum(case.energy(rail, cycle, value) for rail in ("vddc", "vdda")) * 1e12 if kind != "masked" else \
            sum(VDD * (charge(rail, masked, 0) + case.leak[rail] * masked.period) for rail in ("vddc", "vdda")) * 1e12

    masked = next(cycle for cycle in schedule.model_slice()[0].writes() if not cycle.mask & 1)
    assert result["e_read_column_1_pj"] == pytest.approx(column("read", 1), rel=0.01)
    assert result["e_read_column_0_pj"] == pytest.approx(column("read", 0), rel=0.01)
    assert result["e_write_column_masked_pj"] == pytest.approx(column("masked", 0), rel=0.01)
    assert result["i_shared_low_ua"] == pytest.approx(0.01, rel=0.01)
    assert result["i_column_high_ua"] == pytest.approx(0.001, rel=0.01)


def test_truncated_slice_fails(tmp_path):
    path = truncate(write_raw(tmp_path / "model_slice.raw", SliceCase().vectors()), 0.5)
    with pytest.raises((rawfile.RawError, MeasureError)):
        characterise.slice_figures(rawfile.read_plot(path))


# ===========================================================================
# Cells and parameters
# ===========================================================================
CURRENTS = {("vvdda", 0): 3.2e-9, ("vwbl", 0): 0.48e-9, ("vrbl", 0): 0.06e-9,
            ("vvdda", 1): 0.9e-9, ("vwbl", 1): 0.05e-9, ("vrbl", 1): 0.25e-9}


def cell_figures(tmp_path, flipped=False, **changes):
    path = write_raw(tmp_path / "model_cells.raw", cell_vectors(CURRENTS, flipped, **changes))
    return characterise.cell_figures(rawfile.read_plot(path))


def test_known_cell_currents(tmp_path):
    result = cell_figures(tmp_path)
    assert result["i_cell_zero_ua"] == pytest.approx(3.2e-3 / 16, rel=1e-3)
    assert result["i_rbl_one_ua"] == pytest.approx(0.25e-3 / 16, rel=1e-3)


def test_lost_cell_data_fails(tmp_path):
    with pytest.raises(MeasureError):
        cell_figures(tmp_path, flipped=True)


def test_periphery_takes_out_the_bitlines(tmp_path):
    slice_ = slice_figures(tmp_path, SliceCase())
    cells = cell_figures(tmp_path)
    values = characterise.parameters(slice_, cells, VDD, V_RETAIN)
    ones = slice_["slice_column_ones"]
    bitlines = ones * (cells["i_wbl_one_ua"] + cells["i_rbl_one_ua"]) \
        + (16 - ones) * (cells["i_wbl_zero_ua"] + cells["i_rbl_zero_ua"])
    assert values["I_PERIPHERY_LOW_UA"] == pytest.approx(0.01 + 16 * (0.001 - bitlines), rel=1e-6)
    assert values["I_BITLINE_ZERO_UA"] == pytest.approx((0.48e-9 + 0.06e-9) / 16 * 1e6, rel=1e-3)
    assert values["I_BITLINE_ONE_UA"] == pytest.approx((0.05e-9 + 0.25e-9) / 16 * 1e6, rel=1e-3)
    assert values["V_RETAIN_V"] == V_RETAIN
    assert values["T_RECOVER_NS"] == pytest.approx(20.0)


# ===========================================================================
# Leakage table
# ===========================================================================
def expected_table(supplies=LEVELS):
    """Levels rising to the operating one, with each cell's current in uA."""
    operating = supplies[0]
    order = sorted((level, index) for index, level in enumerate(supplies) if index and level < operating)
    order.append((operating, 0))
    zero = [CURRENTS[("vvdda", 0)] / 16 if index == 0 else table_current(index, 0) for _, index in order]
    one = [CURRENTS[("vvdda", 1)] / 16 if index == 0 else table_current(index, 1) for _, index in order]
    return [level for level, _ in order], [value * 1e6 for value in zero], [value * 1e6 for value in one]


def test_known_table(tmp_path):
    result = cell_figures(tmp_path)
    levels, zero, one = expected_table()
    assert result["levels_v"] == pytest.approx(levels, abs=1e-9)
    assert list(result["levels_v"]) == [0.6, 0.7, 0.8, 1.0, 1.2, 1.4, VDD]
    assert result["i_array_zero_ua"] == pytest.approx(zero, rel=1e-6)
    assert result["i_array_one_ua"] == pytest.approx(one, rel=1e-6)
    printed = characterise.table_figures(result)
    assert printed["i_cell_one_0v7_ua"] == pytest.approx(table_current(2, 1) * 1e6, rel=1e-6)
    assert printed["i_cell_zero_1v4_ua"] == pytest.approx(table_current(6, 0) * 1e6, rel=1e-6)
    assert printed["i_cell_zero_vdd_ua"] == pytest.approx(3.2e-9 / 16 * 1e6, rel=1e-6)
    assert len(printed) == 2 * len(LEVELS)


def test_levels_at_or_over_the_operating_supply_left_out(tmp_path):
    supplies = (1.2,) + schedule.MODEL_CELLS_LEVELS
    result = cell_figures(tmp_path, supplies=supplies)
    levels, zero, _ = expected_table(supplies)
    assert list(result["levels_v"]) == [0.6, 0.7, 0.8, 1.0, 1.2]
    assert result["i_array_zero_ua"] == pytest.approx(zero, rel=1e-6)


@pytest.mark.parametrize("index", [1, 4, 6])
def test_missing_level_fails(tmp_path, index):
    with pytest.raises(MeasureError):
        cell_figures(tmp_path, missing=(index,))


@pytest.mark.parametrize("cell", [(1, 1), (3, 0), (6, 1)])
def test_table_cell_that_lost_its_data_fails(tmp_path, cell):
    with pytest.raises(MeasureError):
        cell_figures(tmp_path, lost=(cell,))


def test_swapped_level_supplies_fail(tmp_path):
    supplies = list(LEVELS)
    supplies[2], supplies[3] = supplies[3], supplies[2]
    with pytest.raises(MeasureError):
        cell_figures(tmp_path, supplies=tuple(supplies))


def test_unsettled_leakage_fails(tmp_path):
    with pytest.raises(MeasureError):
        cell_figures(tmp_path, drifting=((2, 1),))


def test_single_cell_must_stand_for_the_column(tmp_path):
    table = {(index, value): table_current(index, value) for index in range(len(LEVELS)) for value in (0, 1)}
    table[(0, 0)] = CURRENTS[("vvdda", 0)] / 16 * 1.05
    table[(0, 1)] = CURRENTS[("vvdda", 1)] / 16
    with pytest.raises(MeasureError):
        cell_figures(tmp_path, table=table)


def test_table_interpolated_by_the_model(tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    cells = cell_figures(tmp_path)
    values = characterise.parameters(slice_figures(tmp_path, SliceCase()), cells, VDD, V_RETAIN)
    characterise.write_parameters(values, characterise.leakage_table(cells), tmp_path, "test")
    binary = tmp_path / "table.vvp"
    bench = ROOT / "tests" / "cases" / "krill_table_tb.sv"
    subprocess.run([iverilog, "-g2012", "-o", str(binary), f"-I{tmp_path}", str(bench), str(characterise.MODEL)],
                   check=True, capture_output=True, text=True)
    log = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    rows = [tuple(float(value) for value in match)
            for match in re.findall(r"^vdda (\S+) zero (\S+) one (\S+)$", log, re.M)]
    assert len(rows) == 47
    levels, zero, one = expected_table()
    for vdda, got_zero, got_one in rows:
        # from zero at 0 V, linear between the levels, held over the top one
        for got, points in ((got_zero, zero), (got_one, one)):
            expected = 0.0 if vdda <= 0 else float(np.interp(vdda, [0.0] + levels, [0.0] + points))
            assert got == pytest.approx(expected, rel=1e-6, abs=1e-15), f"VDDA {vdda} V"
    middle = next(row for row in rows if row[0] == pytest.approx(0.9))
    assert middle[1] == pytest.approx((zero[2] + zero[3]) / 2, rel=1e-6)


# ===========================================================================
# Model replay
# ===========================================================================
def replay_log(shift=0.0, words=None):
    timeline, _, q_preset = schedule.model_read()
    reads = timeline.reads()
    words = words or [schedule.checkerboard(cycle.address) for cycle in reads]
    lines = [f"q 0.0010 {q_preset:04x}"]
    for cycle, word, delay in zip(reads, words, (2.0, 2.5)):
        rise = (cycle.rise + schedule.EDGE / 2) * 1e9
        lines.append(f"q {rise + delay - 0.1 + shift:.4f} 0000")
        lines.append(f"q {rise + delay + shift:.4f} {word:04x}")
    return "\n".join(lines), timeline


@pytest.mark.parametrize("shift", [0.0, 0.4])
def test_model_access_is_the_last_bit_of_the_slowest_read(shift):
    log, timeline = replay_log(shift)
    access, errors = characterise.model_access(log, timeline)
    assert errors == 0
    assert access == pytest.approx(2.5 + shift, abs=1e-3)


def test_model_wrong_word_counted_and_timed_to_the_edge():
    log, timeline = replay_log(words=[0x5555, 0x5555])
    access, errors = characterise.model_access(log, timeline)
    assert errors == 1
    assert access > 20


def test_model_silent_replay_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.model_access("nothing printed", schedule.model_read()[0])


# ===========================================================================
# Model records
# ===========================================================================
def test_records_read_each_violation_flag():
    figures = characterise.records_figures(records_log({"setup": 1, "hold": 0}))
    assert figures["clock_violations_flagged"] == 1
    assert figures["setup_violations_flagged"] == 1
    assert figures["hold_violations_flagged"] == 0
    assert figures["random_accesses"] == 12000


@pytest.mark.parametrize("flag", ["retention_loss", "retention_access"])
def test_records_read_each_retention_flag(flag):
    figures = characterise.records_figures(records_log({flag: 0}))
    assert figures[f"{flag}_flagged"] == 0
    other = next(name for name in characterise.RETENTION_FLAGS if name != f"{flag}_flagged")
    assert figures[other] == 1
    assert figures["retention_errors"] == 0
    assert figures["i_retention_ua"] == pytest.approx(0.017853)


@pytest.mark.parametrize("name", ["clock_violations_flagged", "setup_violations_flagged", "hold_violations_flagged",
                                  "retention_loss_flagged", "retention_access_flagged", "retention_errors",
                                  "i_retention_ua"])
def test_records_missing_flag_fails(name):
    with pytest.raises(characterise.CharacteriseError):
        characterise.records_figures(records_log(missing=(name,)))
