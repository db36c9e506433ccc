"""ngspice raw file reader."""

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path):
    """Return the last plot of an ngspice raw file as a dict of arrays."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: {error}") from error
    if not data:
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots[-1]


def _read_plot(data, position, path):
    header = {}
    names = []

    # Read the text header
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends early")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            mode = line.split(":")[0]
            break
        if line.startswith("Variables:"):
            count = _count(header, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list ends early")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: bad variable line {fields}")
                names.append(fields[1])
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()

    variables = _count(header, "No. Variables", path)
    points = _count(header, "No. Points", path)
    if len(names) != variables:
        raise RawFileError(f"{path}: {len(names)} names for {variables} variables")
    flags = header.get("Flags", "real").lower()
    complex_values = "complex" in flags

    # Read the values
    if mode == "Binary":
        width = 16 if complex_values else 8
        size = variables * points * width
        if len(data) - position < size:
            raise RawFileError(f"{path}: binary data is short")
        values = np.frombuffer(data, dtype=np.float64, count=size // 8, offset=position)
        position += size
        if complex_values:
            values = values.reshape(points, variables, 2)
            values = values[:, :, 0] + 1j * values[:, :, 1]
        else:
            values = values.reshape(points, variables)
    else:
        values, position = _read_ascii(data, position, variables, points, complex_values, path)

    while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
        position += 1
    plot = {name.lower(): np.array(values[:, index]) for index, name in enumerate(names)}
    return plot, position


def _read_ascii(data, position, variables, points, complex_values, path):
    tokens = []
    needed = points * (variables + 1)
    while len(tokens) < needed:
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        line = data[position:end].decode("ascii", errors="replace").split()
        position = end + 1
        if not line:
            if position >= len(data):
                break
            continue
        tokens.extend(line)
    if len(tokens) < needed:
        raise RawFileError(f"{path}: ascii data is short")
    table = np.zeros((points, variables), dtype=complex if complex_values else float)
    for point in range(points):
        row = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
        try:
            if int(row[0]) != point:
                raise RawFileError(f"{path}: point {row[0]} out of order")
            for index, text in enumerate(row[1:]):
                if complex_values:
                    real, imaginary = text.split(",")
                    table[point, index] = complex(float(real), float(imaginary))
                else:
                    table[point, index] = float(text)
        except ValueError as error:
            raise RawFileError(f"{path}: bad value in point {point}") from error
    return table, position


def _count(header, key, path):
    try:
        value = int(header[key])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: no valid '{key}' line") from error
    if value <= 0:
        raise RawFileError(f"{path}: '{key}' is {value}")
    return value
