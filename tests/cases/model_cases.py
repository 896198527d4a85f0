# ---------------------------------------------------------------------------
# model_cases.py  Synthetic slice and leakage waveforms with known figures
# ---------------------------------------------------------------------------

import numpy as np

import schedule
from macro_cases import VDD, ramp, rc_steps, time_grid

WS_TAU = 0.02e-9


class SliceCase:
    """The model slice: WS rises ws_delay after each unmasked write edge and the
    far cell moves write(value) after it, Q moves access(value) after each read
    edge, each as an RC step of tau. Each supply draws a constant current plus
    a charge pulse at every access edge."""

    def __init__(self, tau=0.2e-9, ws_delay=1.0e-9, write=None, access=None, charge=None,
                 leak=None, wrong=()):
        self.timeline, self.preset, self.q_preset = schedule.model_slice()
        self.tau = tau
        self.ws_delay = ws_delay
        self.write = write or (lambda value: 0.3e-9)
        self.access = access or (lambda value: 2.0e-9)
        self.charge = charge or (lambda rail, cycle, value: 1e-12)
        self.leak = leak or {"vdd": 10e-9, "vddc": 1e-9, "vdda": 0.5e-9}
        self.wrong = wrong

    def vectors(self):
        timeline = self.timeline
        spans = [(cycle.rise - 1.5e-9, cycle.rise + 10e-9) for cycle in timeline.cycles]
        time = time_grid(timeline, spans)
        edge = schedule.EDGE / 2
        ws_steps, cell_steps, q_steps = [], [], []
        words = list(self.preset)
        pulses = {rail: [] for rail in self.leak}
        for index, cycle in enumerate(timeline.cycles):
            if cycle.kind == "write" and cycle.mask & 1:
                value = cycle.data & 1
                start = cycle.rise + edge + self.ws_delay
                # WS crosses half supply at start
                ws_steps += [(start - WS_TAU * np.log(2.0), VDD), (start + 3e-9, 0.0)]
                cell_steps.append((start + self.write(value), VDD * value))
            if cycle.kind == "write":
                words[cycle.address] = words[cycle.address] & ~cycle.mask | cycle.data & cycle.mask
            if cycle.kind == "read":
                value = (words[cycle.address] & 1) ^ (index in self.wrong)
                q_steps.append((cycle.rise + edge + self.access(value), VDD * value))
            if cycle.kind != "idle":
                value = cycle.data & 1 if cycle.kind == "write" else words[cycle.address] & 1
                for rail in pulses:
                    pulses[rail].append((cycle.rise + 1e-9, self.charge(rail, cycle, value)))

        vectors = {"time": time, "clk": ramp(timeline.changes["clk"], time), "vdd": np.full_like(time, VDD),
                   "vddc": np.full_like(time, VDD), "vdda": np.full_like(time, VDD)}
        vectors["q0"] = rc_steps(time, VDD * (self.q_preset & 1), q_steps, self.tau)
        vectors["ws"] = rc_steps(time, 0.0, ws_steps, WS_TAU)
        vectors[f"xc0.xr{schedule.MODEL_ROW}.q"] = rc_steps(time, VDD * (self.preset[schedule.MODEL_ROW] & 1),
                                                           cell_steps, self.tau)
        for rail, current in self.leak.items():
            wave = np.full_like(time, -current)
            for start, charge in pulses[rail]:
                # a 1 ns rectangle carrying the charge
                inside = (time >= start) & (time < start + 1e-9)
                wave[inside] -= charge / 1e-9
            vectors[f"v{rail}#branch"] = wave
        return vectors

    def energy(self, rail, cycle, value):
        """Energy of one cycle from one rail, edge to edge."""
        return VDD * (self.charge(rail, cycle, value) + self.leak[rail] * cycle.period)


LEVELS = (VDD,) + schedule.MODEL_CELLS_LEVELS


def table_current(index, value):
    """A current of its own for each cell of the table, in A."""
    return (40 + 13 * index + 5 * value + 1.1 * index * index) * 1e-12


def cell_vectors(currents, flipped=False, table=None, supplies=LEVELS, missing=(), lost=(), drifting=()):
    """Leakage run: constant currents per source, by name, and the two columns'
    data; then one cell of each value at each supply of the table.

    table gives each cell's current by (index, value), by default as
    table_current with the operating level's cells as the columns' cells.
    missing leaves out the vectors of those indexes, lost flips the data of
    those (index, value) cells, and drifting moves their current by a tenth
    across the measure's window.
    """
    stop = schedule.MODEL_CELLS_TIME
    time = np.linspace(0.0, stop, 401)
    vectors = {"time": time, "vdd": np.full_like(time, VDD)}
    for column in (0, 1):
        for source in ("vvdda", "vwbl", "vrbl"):
            vectors[f"{source}{column}#branch"] = np.full_like(time, -currents[(source, column)])
        held = column ^ flipped
        vectors[f"xc{column}.xr0.q"] = np.full_like(time, VDD * held)

    if table is None:
        table = {(index, value): table_current(index, value) for index in range(len(supplies)) for value in (0, 1)}
        for value in (0, 1):
            table[(0, value)] = currents[("vvdda", value)] / schedule.WORDS
    start, end = schedule.MODEL_CELLS_WINDOW
    for index, level in enumerate(supplies):
        if index in missing:
            continue
        for value, state in ((0, "zero"), (1, "one")):
            current = np.full_like(time, table[(index, value)])
            if (index, value) in drifting:
                current *= 1 + 0.1 * np.clip((time - start) / (end - start), 0.0, 1.0)
            vectors[f"vdda{state}{index}"] = np.full_like(time, level)
            vectors[f"vvdda{state}{index}#branch"] = -current
            vectors[f"x{state}{index}.q"] = np.full_like(time, level * (value ^ ((index, value) in lost)))
    return vectors


def records_log(flags=None, missing=()):
    """Lines of a clean records run, with the given violation flags (1 by
    default) and without the lines named in missing."""
    flags = {"clock": 1, "setup": 1, "hold": 1, "retention_loss": 1, "retention_access": 1, **(flags or {})}
    lines = {}
    for record in ("inverse", "walking_one", "walking_zero", "random"):
        lines[f"{record}_errors"] = "0"
        lines[f"{record}_energy_nj"] = "1.000000"
    lines["random_accesses"] = "12000"
    lines["e_read_checker_pj"] = "3.772656"
    lines["i_standby_ua"] = "0.019071"
    lines["retention_errors"] = "0"
    lines["i_retention_ua"] = "0.017853"
    for check, flag in flags.items():
        lines[f"{check}_flagged" if check.startswith("retention") else f"{check}_violations_flagged"] = str(flag)
    return "\n".join(f"{name} = {value}" for name, value in lines.items() if name not in missing) + "\n"
