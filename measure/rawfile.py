from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Vectors of an ngspice binary raw file (real data), by lower-case name."""
    blob = Path(path).read_bytes()
    marker = b"Binary:\n"
    cut = blob.find(marker)
    if cut < 0:
        raise RawFileError(f"{path}: no binary section")
    header = blob[:cut].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawFileError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise RawFileError(f"{path}: complex data is not read here")
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, header says {count}")
    body = blob[cut + len(marker):]
    if len(body) != 8 * count * points:
        raise RawFileError(f"{path}: {len(body)} data bytes, header implies {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: data[:, index].copy() for index, name in enumerate(names)}


def write(path, vectors):
    """Write vectors (first one the scale) in the same format; for tests and fixtures."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: written by measure.rawfile", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}")
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode("ascii") + data.tobytes())
