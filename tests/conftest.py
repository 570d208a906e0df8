import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))


def write_raw(path, vectors, binary=True, points=None):
    """An ngspice-style raw file of real vectors; `points` can misstate the count to make a garbled file."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    if binary:
        Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        body = []
        for index, row in enumerate(table):
            body.append(f"{index}\t{row[0]:.15e}")
            body += [f"\t{value:.15e}" for value in row[1:]]
        Path(path).write_text("\n".join(header) + "\nValues:\n" + "\n".join(body) + "\n")
