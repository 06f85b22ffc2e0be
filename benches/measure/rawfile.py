"""ngspice raw file reader"""

import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """The vectors of the first plot of a binary ngspice raw file, by lower-case name."""
    data = Path(path).read_bytes()
    # The data starts right after this line, so no white space may be taken past its end:
    # the first bytes of a double can look like blanks.
    match = re.search(rb"\nBinary:[ \t]*\n", data)
    if not match:
        raise RawError(f"{path}: no Binary: section (write it with filetype=binary)")
    header = data[:match.start()].decode(errors="replace")
    count = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not count or not points:
        raise RawError(f"{path}: header has no variable or point count")
    count, points = int(count[1]), int(points[1])
    if "complex" in re.search(r"Flags:\s*(.*)", header)[1].lower():
        raise RawError(f"{path}: complex data is not read here")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[-1])
    if len(names) != count:
        raise RawError(f"{path}: {count} variables announced, {len(names)} listed")
    body = data[match.end():]
    if len(body) < 8 * count * points:
        raise RawError(f"{path}: binary data is cut short")
    table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if points < 2 or not np.all(np.isfinite(table)):
        raise RawError(f"{path}: too few points or values that are not finite")
    # ngspice writes a saved device current as i(@q...[ic])
    return {re.sub(r"^i\((@.*)\)$", r"\1", name.lower()): table[:, index].copy() for index, name in enumerate(names)}


def write(path, vectors):
    """A binary raw file of real vectors, the first being the scale (for tests and tools)."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: written by rawfile.write", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())
