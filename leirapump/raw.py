"""Read ngspice raw files (binary or ASCII) into name -> list of floats."""
import struct
from pathlib import Path


def read_raw(path):
    data = Path(path).read_bytes()
    names = []
    points = count = None
    binary = None
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise ValueError(f"{path}: header ends before the data")
        line = data[offset:end].decode("ascii", errors="replace").strip()
        offset = end + 1
        if line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex data is not read here")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise ValueError(f"{path}: variable count missing")
            for _ in range(count):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode().split()
                offset = end + 1
                if len(fields) < 3:
                    raise ValueError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
        elif line.startswith("Binary:"):
            binary = True
            break
        elif line.startswith("Values:"):
            binary = False
            break
    if points is None or not names:
        raise ValueError(f"{path}: no points or variables")
    columns = {name: [] for name in names}
    if binary:
        size = 8 * len(names) * points
        if len(data) - offset < size:
            raise ValueError(f"{path}: {points} points announced, fewer stored")
        values = struct.unpack_from(f"<{len(names) * points}d", data, offset)
        for index, name in enumerate(names):
            columns[name] = list(values[index::len(names)])
    else:
        tokens = data[offset:].decode().split()
        index = 0
        for _ in range(points):
            index += 1  # point number
            for name in names:
                columns[name].append(float(tokens[index]))
                index += 1
    return columns
