import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Read an ngspice binary raw file of a real analysis into a dict of arrays."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from error

    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = blob[:marker].decode("latin-1").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()

    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path}: complex data is not read here")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks the variable or point count") from error
    if count != len(names) or count == 0:
        raise RawError(f"{path}: {len(names)} names for {count} variables")

    start = marker + len(b"Binary:\n")
    expected = 8 * count * points
    if len(blob) - start != expected:
        raise RawError(f"{path}: {len(blob) - start} bytes of data, expected {expected} for {points} points of {count} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=start)
    table = data.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}
