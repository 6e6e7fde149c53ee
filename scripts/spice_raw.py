"""Reader for ngspice raw files (binary or ASCII, real data)."""
import numpy as np


def read_raw(path):
    """Return {vector name: numpy array} of the first plot in an ngspice raw file, v(x) named x."""
    with open(path, "rb") as handle:
        data = handle.read()

    header = {}
    names = []
    position = 0
    while True:
        end = data.index(b"\n", position)
        line = data[position:end].decode("ascii", "replace").strip()
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header["No. Variables"])
            for _ in range(count):
                end = data.index(b"\n", position)
                fields = data[position:end].decode("ascii").split()
                position = end + 1
                names.append(fields[1])
            continue
        if line in ("Binary:", "Values:"):
            kind = line
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()

    if "complex" in header.get("Flags", ""):
        raise ValueError(f"{path}: complex data is not read here")
    points = int(header["No. Points"])
    count = len(names)
    if kind == "Binary:":
        values = np.frombuffer(data, dtype="<f8", count=points * count, offset=position)
        values = values.reshape(points, count)
    else:
        numbers = data[position:].decode("ascii").split()
        rows = []
        for index in range(points):
            chunk = numbers[index * (count + 1):(index + 1) * (count + 1)]
            rows.append([float(x) for x in chunk[1:]])
        values = np.array(rows)
    if values.shape != (points, count):
        raise ValueError(f"{path}: {values.shape} values, {points} x {count} expected")
    vectors = {}
    for index, name in enumerate(names):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = values[:, index]
    return vectors
