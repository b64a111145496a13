# ============================================================================
# rawfile.py: ngspice raw file writer for test inputs
# ============================================================================

from pathlib import Path

import numpy as np


def kind(name):
    if name == "time":
        return "time"
    if name.startswith("v("):
        return "voltage"
    if name.startswith("i("):
        return "current"
    return "notype"


def write_raw(path, time, vectors, binary=True, plotname="Transient Analysis", flags="real"):
    """Write one plot in the layout that ngspice's write command uses."""
    names = ["time"] + list(vectors)
    table = np.column_stack([time] + [np.asarray(vectors[name], dtype=float) for name in vectors])
    lines = [
        "Title: deskew test input",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(time)}",
        "Variables:",
    ]
    lines += [f"\t{number}\t{name}\t{kind(name)}" for number, name in enumerate(names)]

    path = Path(path)
    if binary:
        lines.append("Binary:")
        path.write_bytes(("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes())
    else:
        lines.append("Values:")
        points = []
        for number, row in enumerate(table):
            values = "".join(f"\t{value:.16e}\n" for value in row[1:])
            points.append(f" {number}\t{row[0]:.16e}\n{values}\n")
        path.write_text("\n".join(lines) + "\n" + "".join(points))
    return path
