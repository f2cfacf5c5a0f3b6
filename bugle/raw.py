# ------------------------------------------------------------------------------------------
# raw.py
# Reader for ngspice binary raw files
# ------------------------------------------------------------------------------------------
"""One plot of an ngspice raw file written with `set filetype=binary` and `write`: a text
header (Variables: index, name, type) followed by the points, each the variables' values as
little-endian doubles (complex plots: two doubles a value)."""
import numpy as np


class RawError(ValueError):
    """The file is not a complete binary raw file of one plot."""


def read_raw(path):
    """Return {name: array} of the first plot in path."""
    with open(path, "rb") as f:
        data = f.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = data[:marker].decode("latin-1").splitlines()
    fields, names, complex_data = {}, [], False
    i = 0
    while i < len(header):
        line = header[i]
        if line.startswith("Variables:"):
            count = int(fields["No. Variables"])
            for line in header[i + 1:i + 1 + count]:
                parts = line.split("\t")
                parts = [p for p in parts if p != ""]
                if len(parts) < 3:
                    raise RawError(f"{path}: garbled variable line {line!r}")
                names.append(parts[1])
            i += count + 1
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Flags" and "complex" in value:
            complex_data = True
        i += 1
    try:
        nvar, npoint = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count in the header")
    if len(names) != nvar:
        raise RawError(f"{path}: {len(names)} variable names for {nvar} variables")
    width = 2 if complex_data else 1
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size != nvar * npoint * width:
        raise RawError(f"{path}: {body.size} values, expected {nvar * npoint * width}")
    body = body.reshape(npoint, nvar, width)
    values = body[:, :, 0] + 1j * body[:, :, 1] if complex_data else body[:, :, 0]
    return {name: values[:, k] for k, name in enumerate(names)}
