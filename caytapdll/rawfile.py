# ngspice raw file reader

import re
from pathlib import Path

import numpy as np


TOKEN = re.compile(rb"\S+")
TITLE = re.compile(rb"\s*Title:")
BLANK_END = re.compile(rb"\s*\Z")


class RawFileError(Exception):
    pass


def vector_key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


class Waveforms:
    def __init__(self, path, plot_name, time, vectors):
        self.path = Path(path)
        self.plot_name = plot_name
        self.time = time
        self.vectors = vectors

    def __contains__(self, name):
        return vector_key(name) in self.vectors

    def __getitem__(self, name):
        key = vector_key(name)
        if key not in self.vectors:
            known = ", ".join(sorted(self.vectors)) or "none"
            raise RawFileError(f"{self.path}: no vector '{name}' (the file holds: {known})")
        return self.vectors[key]

    def require(self, *names):
        missing = [name for name in names if vector_key(name) not in self.vectors]
        if missing:
            known = ", ".join(sorted(self.vectors)) or "none"
            raise RawFileError(f"{self.path}: missing vectors {', '.join(missing)} "
                               f"(the file holds: {known})")


def _header_value(fields, key, path):
    if key not in fields:
        raise RawFileError(f"{path}: header has no '{key}' line")
    return fields[key]


def _read_plot(data, position, path):
    fields = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: file ends inside a header")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            layout = line[:-1].lower()
            break
        if line.startswith("\t") or line.startswith(" "):
            if "variables" in fields:
                parts = line.split()
                if len(parts) < 3:
                    raise RawFileError(f"{path}: unreadable variable line '{line.strip()}'")
                names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()

    flags = _header_value(fields, "flags", path).lower()
    plot_name = _header_value(fields, "plotname", path)
    try:
        count = int(_header_value(fields, "no. variables", path))
        points = int(_header_value(fields, "no. points", path))
    except ValueError:
        raise RawFileError(f"{path}: unreadable variable or point count") from None
    if len(names) != count:
        raise RawFileError(f"{path}: header lists {len(names)} variables, expected {count}")
    complex_values = "complex" in flags

    # complex plots are stepped over and give no table
    if layout == "binary":
        width = count * (16 if complex_values else 8)
        if len(data) - position < width * points:
            found = (len(data) - position) // width
            raise RawFileError(f"{path}: file is cut off, {found} of {points} points present")
        table = None
        if not complex_values:
            table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
            table = table.reshape(points, count)
        position += width * points
    else:
        table = None if complex_values else np.empty((points, count))
        tokens = TOKEN.finditer(data, position)
        for row in range(points):
            words = [match for _, match in zip(range(count + 1), tokens)]
            if len(words) < count + 1:
                raise RawFileError(f"{path}: file is cut off, {row} of {points} points present")
            try:
                if int(words[0].group()) != row:
                    raise ValueError
                if table is not None:
                    table[row] = [float(word.group()) for word in words[1:]]
            except ValueError:
                raise RawFileError(f"{path}: unreadable values at point {row}") from None
            position = words[-1].end()
    return plot_name, names, table, position


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: raw file not found")
    data = path.read_bytes()
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")

    # collect every transient plot in the file
    plots = []
    position = 0
    while not BLANK_END.match(data, position):
        if not TITLE.match(data, position):
            raise RawFileError(f"{path}: no 'Title:' line where a plot should start")
        plot_name, names, table, position = _read_plot(data, position, path)
        plots.append((plot_name, names, table))
    transient = [plot for plot in plots
                 if plot[2] is not None and plot[1] and plot[1][0].lower() == "time"]
    if not transient:
        found = ", ".join(plot[0] + (" with complex data" if plot[2] is None else "")
                          for plot in plots)
        raise RawFileError(f"{path}: no real transient plot (found: {found})")
    if len(transient) > 1:
        raise RawFileError(f"{path}: {len(transient)} transient plots, expected one")

    plot_name, names, table = transient[0]
    time = np.array(table[:, 0])
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time vector is too short or not increasing")
    vectors = {}
    for column, name in enumerate(names[1:], start=1):
        vectors[vector_key(name)] = np.array(table[:, column])
    return Waveforms(path, plot_name, time, vectors)


def write(path, time, vectors, title="caytapdll waveforms", binary=True):
    names = ["time"] + [f"v({name})" for name in vectors]
    columns = [np.asarray(time, dtype=float)] + [np.asarray(value, dtype=float)
                                                  for value in vectors.values()]
    if any(column.shape != columns[0].shape for column in columns):
        raise RawFileError(f"{path}: vectors differ in length")
    table = np.column_stack(columns)

    header = [f"Title: {title}",
              "Date: none",
              "Plotname: Transient Analysis",
              "Flags: real",
              f"No. Variables: {len(names)}",
              f"No. Points: {len(table)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    with open(path, "wb") as stream:
        if binary:
            stream.write(("\n".join(header) + "\nBinary:\n").encode("ascii"))
            stream.write(table.astype("<f8").tobytes())
        else:
            stream.write(("\n".join(header) + "\nValues:\n").encode("ascii"))
            for row, values in enumerate(table):
                lines = [f" {row}\t{values[0]:.16e}"] + [f"\t{value:.16e}" for value in values[1:]]
                stream.write(("\n".join(lines) + "\n\n").encode("ascii"))
