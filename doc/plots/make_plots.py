#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_plots.py  Butterfly and read waveforms from bench runs
# ---------------------------------------------------------------------------
"""Draws doc/plots/butterfly.png from the snm runs and doc/plots/read_ss_cold.png
from the checker run at ss_cold. Run `make sim PATTERN=snm CORNER=ss` and
`make sim PATTERN=checker CORNER=ss` first, then this script from the root
(or name another checker run folder as its argument).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "measure"))
import rawfile  # noqa: E402
import schedule  # noqa: E402

OUT = Path(__file__).resolve().parent
SNM = ROOT / "build/signoff/krill.sim.snm/spec/snm"
CHECKER = ROOT / "build/signoff/krill.sim.checker/spec/checker/ss_cold"


def butterfly():
    figure, axes = plt.subplots(figsize=(4.2, 4.2), dpi=100)
    for index, folder in enumerate(sorted(SNM.glob("ss_cold_temp_85_sample_*"))[:40]):
        plot = rawfile.read_plot(folder / "snm.raw", "DC")
        axes.plot(plot["vin"], plot["q"], color="tab:blue", lw=0.5, alpha=0.5)
        axes.plot(plot["qb"], plot["vin"], color="tab:red", lw=0.5, alpha=0.5)
    axes.set_xlabel("QB (V)")
    axes.set_ylabel("Q (V)")
    axes.set_title("Hold butterfly, ss 1.62 V 85 C, 40 samples", fontsize=9)
    axes.set_aspect("equal")
    figure.tight_layout()
    figure.savefig(OUT / "butterfly.png")


def read_waveforms():
    plot = rawfile.read_plot(CHECKER / "checker.raw")
    timeline, _, _ = schedule.checker()
    first = timeline.reads()[0]
    start, stop = first.rise - 2e-9, first.rise + 8e-9
    inside = (plot.time >= start) & (plot.time <= stop)
    time = (plot.time[inside] - first.rise) * 1e9
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.plot(time, plot["clk"][inside], label="CLK")
    for bit in (0, 1):
        axes.plot(time, plot[f"q{bit}"][inside], label=f"Q{bit}")
    axes.set_xlabel("time from CLK rising (ns)")
    axes.set_ylabel("V")
    axes.set_title("First read of the checkerboard at ss_cold", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "read_ss_cold.png")


if __name__ == "__main__":
    if len(sys.argv) > 1:
        CHECKER = Path(sys.argv[1])
    butterfly()
    read_waveforms()
