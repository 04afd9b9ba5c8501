# ============================================================================
# rawfile.py   ngspice raw file reader
# ============================================================================
"""Read the vectors of an ngspice raw file, binary or ASCII."""

import numpy as np


class RawFileError(ValueError):
    """The raw file is missing, truncated or not understood."""


def _header(data):
    lines = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError("raw file ends inside its header")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        lines.append(line)
        if line.startswith("Binary:") or line.startswith("Values:"):
            return lines, position


def read(path):
    """Return {name: numpy array} for the first plot of the raw file."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error}") from error
    if not data:
        raise RawFileError(f"{path} is empty")

    lines, body = _header(data)
    fields = {}
    names = []
    in_variables = False
    for line in lines:
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawFileError(f"garbled variable line: {line!r}")
            names.append(parts[1].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"raw file header lacks its sizes: {error}") from error
    if len(names) != count or count == 0:
        raise RawFileError(f"raw file names {len(names)} of {count} variables")
    is_complex = "complex" in fields.get("flags", "").lower()
    width = 2 if is_complex else 1

    if lines[-1].startswith("Binary:"):
        expected = points * count * width
        available = (len(data) - body) // 8
        if available < expected:
            raise RawFileError(f"raw file truncated: {available} of {expected} values")
        values = np.frombuffer(data, dtype="<f8", count=expected, offset=body)
        values = values.reshape(points, count * width)
    else:
        values = _ascii_values(data[body:].decode("latin-1"), points, count, is_complex)

    if is_complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def _ascii_values(text, points, count, is_complex):
    tokens = text.split()
    values = np.empty((points, count * (2 if is_complex else 1)))
    position = 0
    for point in range(points):
        if position >= len(tokens):
            raise RawFileError(f"raw file truncated at point {point} of {points}")
        if int(tokens[position]) != point:
            raise RawFileError(f"raw file point {point} is out of order")
        position += 1
        for variable in range(count):
            if position >= len(tokens):
                raise RawFileError(f"raw file truncated at point {point} of {points}")
            token = tokens[position]
            position += 1
            try:
                if is_complex:
                    real, imaginary = token.split(",")
                    values[point, 2 * variable] = float(real)
                    values[point, 2 * variable + 1] = float(imaginary)
                else:
                    values[point, variable] = float(token)
            except ValueError as error:
                raise RawFileError(f"garbled value {token!r}") from error
    return values
