"""Reader for ngspice raw files, ASCII or binary."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {plotname: {vector: array}} for every plot in the file."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawError(f"{path}: empty raw file")
    plots = {}
    position = 0
    while position < len(data):
        position, name, vectors = _read_plot(data, position, path)
        key = name
        index = 1
        while key in plots:
            index += 1
            key = f"{name}#{index}"
        plots[key] = vectors
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    return plots


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header["no. variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list ends early")
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks variable or point count") from error
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")
    complex_data = "complex" in header.get("flags", "").lower()
    width = 2 if complex_data else 1
    if binary:
        size = points * count * width * 8
        if position + size > len(data):
            raise RawError(f"{path}: binary data truncated")
        values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
        position += size
        values = values.reshape(points, count * width)
        if complex_data:
            values = values[:, 0::2] + 1j * values[:, 1::2]
    else:
        values, position = _read_ascii(data, position, points, count, complex_data, path)
    vectors = {name: values[:, column].copy() for column, name in enumerate(names)}
    return position, header.get("plotname", ""), vectors


def _read_ascii(data, position, points, count, complex_data, path):
    dtype = complex if complex_data else float
    values = np.zeros((points, count), dtype=dtype)
    tokens = []
    end = len(data)
    for row in range(points):
        while len(tokens) < count + 1:
            stop = data.find(b"\n", position)
            if stop < 0:
                stop = end
            if position >= end:
                raise RawError(f"{path}: ASCII data truncated")
            tokens += data[position:stop].decode("ascii", "replace").split()
            position = stop + 1
        try:
            int(tokens[0])
            for column in range(count):
                text = tokens[1 + column]
                if complex_data:
                    real, imaginary = text.split(",")
                    values[row, column] = complex(float(real), float(imaginary))
                else:
                    values[row, column] = float(text)
        except ValueError as error:
            raise RawError(f"{path}: garbled value in row {row}") from error
        tokens = tokens[count + 1:]
    return values, position
