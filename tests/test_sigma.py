# ---------------------------------------------------------------------------
# test_sigma.py  Margins and search of the sigma bench
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "sigma"))

import circuits  # noqa: E402
import rawfile  # noqa: E402
import sigma  # noqa: E402
from rawwrite import truncate, write_raw  # noqa: E402
from waves import MeasureError  # noqa: E402

VDD = 1.62
STEP = 5e-12


def grid(stop):
    return np.linspace(0.0, stop, int(round(stop / STEP)) + 1)


def ramp(time, start, length, low, high):
    return low + (high - low) * np.clip((time - start) / length, 0.0, 1.0)


def plot_of(tmp_path, vectors):
    return rawfile.read_plot(write_raw(tmp_path / "case.raw", vectors))


# ===========================================================================
# Search along a direction
# ===========================================================================
def test_crossing_between_grid_points():
    assert sigma.crossing([(0.0, 3.0), (2.0, 1.0), (4.0, -1.0)]) == (pytest.approx(3.0), True)


def test_crossing_of_a_case_that_never_completes_is_the_middle():
    assert sigma.crossing([(0.0, 1.0), (2.0, 0.5), (4.0, sigma.FAIL)]) == (pytest.approx(3.0), True)


def test_crossing_takes_the_first_failure():
    points = [(0.0, 1.0), (3.0, 1.0), (1.0, -1.0), (2.0, 1.0)]
    assert sigma.crossing(points) == (pytest.approx(0.5), True)


def test_no_crossing_gives_the_grid_end():
    assert sigma.crossing([(0.0, 1.0), (15.0, 0.2)]) == (15.0, False)


class Linear:
    """Margins that fall linearly with each device's shift in sigma, read back
    from the gate offsets as the search writes them."""

    def __init__(self, devices, weights, nominal):
        self.devices = devices
        self.weights = weights
        self.nominal = nominal

    def __call__(self, runner, kind, slots):
        results = []
        for slot in slots:
            shift = {name: value / (sigma_ * (1 if pmos else -1))
                     for name, value in slot.offsets.items() for sigma_, pmos in [self.devices[name]]}
            margin = self.nominal[slot.case] - sum(weight * shift.get(name, 0.0)
                                                   for name, weight in self.weights[slot.case].items())
            results.append({"margin": margin, "time": 1e-9})
        return results


@pytest.mark.parametrize("order", [("da", "db"), ("db", "da")])
def test_search_finds_a_known_distance_and_direction(monkeypatch, order):
    devices = {"da": (0.012, False), "db": (0.020, True)}
    weights = {"write1": {"da": 0.6, "db": 0.8}, "write0": {"da": 0.1, "db": 0.0}}
    monkeypatch.setattr(sigma, "margins", Linear(devices, weights, {"write1": 6.0, "write0": 0.9}))
    search = sigma.Search(None, devices)
    sets = {"write1": list(order), "write0": list(order)}
    nominal, gradients = search.directions("write", ["write1", "write0"], sets)
    assert gradients["write1"] == pytest.approx({"da": -0.6, "db": -0.8})
    distances, units = search.distances("write", ["write1", "write0"], nominal, gradients)
    assert distances["write1"] == (pytest.approx(6.0), True)
    assert distances["write0"] == (pytest.approx(9.0), True)
    assert units["write1"] == pytest.approx({"da": 0.6, "db": 0.8})


def test_search_fails_a_case_that_fails_with_no_offset(monkeypatch):
    devices = {"da": (0.012, False)}
    monkeypatch.setattr(sigma, "margins", Linear(devices, {"write1": {"da": 1.0}, "write0": {"da": 1.0}},
                                                 {"write1": -0.1, "write0": 1.0}))
    with pytest.raises(sigma.SigmaError):
        sigma.Search(None, devices).directions("write", ["write1", "write0"],
                                               {"write1": ["da"], "write0": ["da"]})


# ===========================================================================
# Margins of one column
# ===========================================================================
def write_vectors(done, flip, wl_fall, data=1):
    time = grid(10e-9)
    # q and qb mirror each other, crossing at flip, q past 90% at done
    length = (done - flip) / 0.4
    rising = ramp(time, flip - length / 2, length, 0.0, VDD)
    falling = VDD - rising
    q, qb = (rising, falling) if data else (falling, rising)
    return {"time": time, "vdd": np.full_like(time, VDD), "vdda": np.full_like(time, VDD),
            "wlf": VDD - ramp(time, wl_fall - 0.05e-9, 0.1e-9, 0.0, VDD),
            "wsf0": ramp(time, 1.95e-9, 0.1e-9, 0.0, VDD), "xc0.q": q, "xc0.qb": qb}


def test_write_margin_known(tmp_path):
    plot = plot_of(tmp_path, write_vectors(done=3.4e-9, flip=3.0e-9, wl_fall=4.8e-9))
    result = sigma.write_margin(plot, 0, 1, 1e-9, 10e-9)
    assert result["time"] == pytest.approx(1.4e-9, abs=0.02e-9)
    assert result["margin"] == pytest.approx(0.6e-9, abs=0.02e-9)


def test_write_margin_held_by_the_word_line(tmp_path):
    plot = plot_of(tmp_path, write_vectors(done=3.4e-9, flip=3.0e-9, wl_fall=3.3e-9))
    assert sigma.write_margin(plot, 0, 1, 1e-9, 10e-9)["margin"] == pytest.approx(0.3e-9, abs=0.02e-9)


def test_write_margin_of_the_wrong_edge_fails(tmp_path):
    plot = plot_of(tmp_path, write_vectors(done=3.4e-9, flip=3.0e-9, wl_fall=4.8e-9, data=0))
    assert sigma.write_margin(plot, 0, 1, 1e-9, 10e-9) == {"margin": sigma.FAIL, "time": None}


def read_vectors(settle, stored=1):
    time = grid(9e-9)
    start = 1.0 if stored == 0 else 0.0
    q = VDD * (start + (stored - start) * ramp(time, settle - 0.5e-9, 0.5e-9 / 0.9, 0.0, 1.0))
    return {"time": time, "vdd": np.full_like(time, VDD), "clk": ramp(time, 0.95e-9, 0.1e-9, 0.0, VDD),
            "len": ramp(time, 2.0e-9, 0.1e-9, 0.0, VDD) - ramp(time, 3.45e-9, 0.1e-9, 0.0, VDD), "q0": q}


@pytest.mark.parametrize("stored", [1, 0])
def test_read_margin_known(tmp_path, stored):
    plot = plot_of(tmp_path, read_vectors(2.5e-9, stored))
    result = sigma.read_margin(plot, 0, stored, 1e-9, 9e-9)
    assert result["margin"] == pytest.approx(1.0e-9, abs=0.02e-9)


def test_read_margin_of_a_wrong_read_fails(tmp_path):
    plot = plot_of(tmp_path, read_vectors(2.5e-9, 1))
    assert sigma.read_margin(plot, 0, 0, 1e-9, 9e-9)["margin"] == sigma.FAIL


def halfsel_vectors(first, second, written=True):
    time = grid(27e-9)
    rises = (2e-9, 18e-9)
    # the presets settle in the first nanosecond, before either cycle is watched
    bump = 0.1 * np.exp(-((time - 0.1e-9) / 0.1e-9) ** 2)
    bump += first * np.exp(-((time - 4e-9) / 0.3e-9) ** 2) + second * np.exp(-((time - 20e-9) / 0.3e-9) ** 2)
    other = VDD - ramp(time, 4e-9, 0.3e-9, 0.0, VDD) if written else np.full_like(time, VDD)
    return rises, {"time": time, "vdd": np.full_like(time, VDD), "xc0.q": bump, "xo0.q": other}


@pytest.mark.parametrize("first,second", [(0.05, 0.03), (0.03, 0.05)])
def test_halfsel_margins_in_either_order(tmp_path, first, second):
    rises, vectors = halfsel_vectors(first, second)
    result = sigma.halfsel_margin(plot_of(tmp_path, vectors), 0, rises, 27e-9)
    assert result["ws"] == pytest.approx(sigma.MOVE_LIMIT - first, abs=1e-3)
    assert result["wl"] == pytest.approx(sigma.MOVE_LIMIT - second, abs=1e-3)


def test_halfsel_without_a_real_write_fails(tmp_path):
    rises, vectors = halfsel_vectors(0.05, 0.03, written=False)
    with pytest.raises(MeasureError):
        sigma.halfsel_margin(plot_of(tmp_path, vectors), 0, rises, 27e-9)


# ===========================================================================
# Runs
# ===========================================================================
def test_truncated_raw_fails(tmp_path, monkeypatch):
    cells = circuits.Cells([], set(), set(), {key: 1e-15 for key in ("WL", "RWL", "WS", "WSDN", "WBL", "RBL")},
                           {"xl": set(), "xr": set(), "stack": set()})

    def ngspice(command, cwd, stdout, stderr):
        raw = Path(cwd) / Path(command[-1]).with_suffix(".raw").name
        truncate(write_raw(raw, write_vectors(done=3.4e-9, flip=3.0e-9, wl_fall=4.8e-9)), 0.5)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(sigma.subprocess, "run", ngspice)
    runner = sigma.Runner(tmp_path, tmp_path / "header.spice", cells)
    with pytest.raises(sigma.SigmaError):
        runner.run("write", [circuits.Slot("write1", {})] * circuits.SLOTS, lambda plot: None)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sigma, "TABLE", tmp_path / "none.csv")
    with pytest.raises(sigma.SigmaError):
        sigma.device_sigmas()


def test_table_is_read_in_volts(tmp_path, monkeypatch):
    table = tmp_path / "table.csv"
    table.write_text("# note\nmodel,w_um,l_um,sigma_mv\nsky130_fd_pr__nfet_01v8_lvt,1,0.15,14.5\n")
    monkeypatch.setattr(sigma, "TABLE", table)
    assert sigma.device_sigmas() == {("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.15): pytest.approx(0.0145)}


# ===========================================================================
# Line loads of the chosen cell
# ===========================================================================
def line_core():
    lines = [".subckt krill_core WL7 WL15 RWL7 RWL15 VDDA VSS",
             "C1 WL7 VSS 9e-15", "C2 WL15 VSS 7e-15", "C3 WL7 xc2_xr7_q 8e-17", "C4 WL7 xc3_xr7_q 5e-17",
             "C5 RWL7 VSS 6e-15", "C6 ws2 VSS 4e-15", "C7 wsdn2 VSS 3e-15", "C8 WBL2 VSS 5e-15",
             "C9 RBL2 VSS 5e-15", "C10 ws15 VSS 1e-15", ".ends krill_core"]
    return sigma.spice.subckts("\n".join(lines))["krill_core"]


def test_line_loads_of_the_chosen_cell_leave_out_its_own_couplings():
    loads = sigma.line_loads(line_core(), (2, 7))
    assert loads["WL"] == pytest.approx(9.05e-15)
    assert loads["WS"] == pytest.approx(4e-15)


def test_line_loads_of_a_cell_the_core_lacks_fail():
    with pytest.raises(sigma.SigmaError):
        sigma.line_loads(line_core(), (3, 7))


# ===========================================================================
# Data-retention voltage
# ===========================================================================
class Butterfly(sigma.Retention):
    """Margins of the two stored values as known functions of the array
    supply and each device's shift in sigma, in place of the decks."""

    def __init__(self, devices, high, low):
        super().__init__(None, list(devices), {name: (0.02, False) for name in devices}, ("hold_high", "hold_low"))
        self.functions = {"high": high, "low": low}

    def evaluate(self, columns):
        return [{metric: function(level, shift) for metric, function in self.functions.items()}
                for level, shift in columns]


def linear(slope, foot, weights):
    return lambda level, shift: slope * (level - foot) - sum(weights.get(name, 0.0) * value
                                                             for name, value in shift.items())


@pytest.mark.parametrize("order", [("da", "db", "dc"), ("dc", "db", "da")])
def test_retention_voltage_of_linear_margins(order):
    # each lobe opens 0.4 V a volt above its foot and closes 30 and 40 mV a
    # sigma along its own direction, so the high lobe closes at 6 sigma at
    # 0.3 + 6 * 0.05 / 0.4 = 1.05 V and the low lobe at 0.25 + 6 * 0.04 / 0.4
    high = linear(0.4, 0.3, {"da": 0.03, "db": 0.04})
    low = linear(0.4, 0.25, {"dc": 0.04})
    level, points = Butterfly(order, high, low).voltage(1.8)
    assert level == pytest.approx(1.05, abs=0.005)
    assert points["hold_high"]["da"] == pytest.approx(6 * 0.6, abs=0.1)
    assert points["hold_high"]["db"] == pytest.approx(6 * 0.8, abs=0.1)


def test_retention_walk_finds_the_least_margin_off_the_first_order_line(monkeypatch):
    # the margin falls with the square of db, which has no slope at nominal:
    # the first-order line runs along da alone, the least margin lies off it.
    # Every walk runs to its end here, however far its margin lies from zero.
    monkeypatch.setattr(sigma, "SPHERE_DECIDED", {})

    def high(level, shift):
        return 0.4 * (level - 0.3) - 0.01 * shift.get("da", 0.0) - 0.004 * shift.get("db", 0.0) ** 2

    low = linear(0.4, 0.0, {"da": 0.001})
    butterfly = Butterfly(("da", "db"), high, low)
    margins, points = butterfly.worst([1.0])
    least = 0.4 * 0.7 - (0.01 * 1.25 + 0.004 * (36 - 1.25 ** 2))
    assert margins[1.0] == pytest.approx(least, abs=0.003)
    # on the sphere, 0.01 * a + 0.004 * b^2 with a^2 + b^2 = 36 is largest at a = 1.25
    assert abs(points[(1.0, "hold_high")]["db"]) == pytest.approx(math.sqrt(36 - 1.25 ** 2), abs=0.15)
    assert butterfly.unsettled == 0


def test_retention_voltage_skips_a_margin_that_falls_again_below_it():
    # the margin dips under zero near 0.5 V, rises below, and closes for good
    # under 0.3 V: only the highest crossing counts
    def high(level, shift):
        return 0.4 * (level - 0.3) - 0.1 * math.exp(-((level - 0.5) / 0.05) ** 2) - 0.01 * shift.get("da", 0.0)

    level, _ = Butterfly(("da",), high, linear(0.4, 0.0, {"da": 0.001})).voltage(1.62)
    assert 0.5 < level < 0.7


def test_retention_voltage_open_at_the_foot_fails():
    with pytest.raises(sigma.SigmaError):
        Butterfly(("da",), linear(0.4, -1.0, {"da": 0.01}), linear(0.4, -1.0, {"da": 0.01})).voltage(1.62)


def test_retention_voltage_closed_at_vdd_is_none():
    level, _ = Butterfly(("da",), linear(0.4, 2.0, {"da": 0.01}), linear(0.4, 0.0, {"da": 0.01})).voltage(1.62)
    assert level is None


def test_retention_deck_gives_each_column_its_supply_and_scaled_sweep():
    cells = circuits.Cells(["lib.spice"], set(), set(), {}, {"xl": {"dmpl"}, "xr": {"dmpr"}, "stack": set()})
    slots = [circuits.Slot("hold", {"dmpl": 0.01}), circuits.Slot("hold", {"dmpr": -0.02})]
    deck = circuits.retention_deck(slots, cells, "r.raw", [1.2, 0.6])
    lines = deck.split("\n")
    assert "vvdda0 vdda0 0 1.2" in lines and "vvdda1 vdda1 0 0.6" in lines
    assert "ein1 vin1 0 sweep 0 0.5" in lines
    assert any(line.startswith("xl0 vin0 q0 wsdn vdda0 0 sigma_left dmpl=0.01") for line in lines)
    assert any(line.startswith("xr1 vin1 qb1 vdda1 0 sigma_right dmpr=-0.02") for line in lines)
    assert any(line.startswith(".dc vsweep 0 1.2 ") for line in lines)
