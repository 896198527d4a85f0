# ---------------------------------------------------------------------------
# rawwrite.py  Writes test waveforms as ngspice raw files
# ---------------------------------------------------------------------------

import numpy as np


def write_raw(path, vectors, binary=True, plotname="Transient Analysis"):
    """vectors: dict name -> array, the first one being time."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [
        "Title: test case",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else ("current" if "#branch" in name or name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for point in range(points):
                for index in range(len(names)):
                    prefix = f"{point}" if index == 0 else ""
                    handle.write(f"{prefix}\t{table[point, index]:.15e}\n".encode())
    return path


def truncate(path, keep=0.5):
    data = open(path, "rb").read()
    with open(path, "wb") as handle:
        handle.write(data[: int(len(data) * keep)])
    return path
