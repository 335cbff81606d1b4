import os

import numpy as np


class MissingVectorError(KeyError):
    def __str__(self):
        return str(self.args[0])


def canonical_name(name):
    name = name.strip().lower()
    if name.endswith("#branch"):
        return "i(" + name[: -len("#branch")] + ")"
    return name


def read_wrdata(path, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of vector name to array, with the scale under its own name.
    Names are lower case and a source current written as vdd#branch is stored
    as i(vdd). Lines starting with # are skipped.
    """
    path = os.fspath(path)
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: no such waveform file")

    with open(path) as handle:
        lines = [
            (number, line.split())
            for number, line in enumerate(handle, start=1)
            if line.strip() and not line.lstrip().startswith("#")
        ]
    if not lines:
        raise ValueError(f"{path}: empty waveform file")

    # header row
    header_line, names = lines[0]
    if _is_number(names[0]):
        raise ValueError(
            f"{path}: line {header_line} has no vector names "
            "(write it with set wr_vecnames)"
        )
    names = [canonical_name(name) for name in names]
    if names.count(scale) > 1:
        raise ValueError(
            f"{path}: {scale} appears {names.count(scale)} times "
            "(write it with set wr_singlescale)"
        )
    if names[0] != scale:
        raise ValueError(f"{path}: first column is {names[0]}, expected {scale}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}: repeated vector names: {', '.join(repeated)}")

    # data rows
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    for number, fields in rows:
        if len(fields) != len(names):
            raise ValueError(
                f"{path}: line {number} has {len(fields)} fields, "
                f"the header has {len(names)} (truncated file?)"
            )
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for column, field in enumerate(fields):
                if not _is_number(field):
                    raise ValueError(
                        f"{path}: line {number}, column {names[column]}: "
                        f"'{field}' is not a number"
                    ) from None
        raise

    # values
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise ValueError(
            f"{path}: line {rows[row][0]}, column {names[column]}: "
            f"{table[row, column]} is not finite"
        )
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        row = int(np.argmax(step < 0)) + 1
        raise ValueError(
            f"{path}: line {rows[row][0]}: {scale} {table[row, 0]:.6e} "
            f"does not increase on {table[row - 1, 0]:.6e}"
        )

    # ngspice writes a breakpoint twice; the later row holds the value after it
    table = table[np.append(step > 0, True)]

    return {name: table[:, column].copy() for column, name in enumerate(names)}


def require(data, names, source="waveform data"):
    """Return the named vectors in order, raising one error for all missing ones."""
    if isinstance(names, str):
        names = [names]
    missing = [name for name in names if canonical_name(name) not in data]
    if missing:
        present = ", ".join(sorted(data)) or "none"
        raise MissingVectorError(
            f"{source}: missing vector(s) {', '.join(missing)} (present: {present})"
        )
    return tuple(data[canonical_name(name)] for name in names)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_raw_ascii(path):
    """Read an ngspice raw file written with filetype=ascii: {vector name: array}, names in lower case."""
    path = os.fspath(path)
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: no such raw file")
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in the header (not an ascii raw file?)") from None
    if "complex" in header.get("flags", ""):
        raise ValueError(f"{path}: complex data, only real analyses are read")

    # variable list
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise ValueError(f"{path}: variable line '{line.strip()}' is out of order or garbled")
        names.append(fields[1].lower())
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise ValueError(f"{path}: no 'Values:' after {count} variables")

    # values, point by point
    numbers = [field for line in lines[index + 1:] for field in line.split()]
    per_point = count + 1
    if len(numbers) != points * per_point:
        raise ValueError(f"{path}: {len(numbers)} values, the header promises {points} points of {count} "
                         "(truncated file?)")
    try:
        table = np.array(numbers, dtype=float).reshape(points, per_point)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: point indices are out of order")
    if not np.all(np.isfinite(table[:, 1:])):
        raise ValueError(f"{path}: a value is not finite")
    return {name: table[:, column + 1].copy() for column, name in enumerate(names)}
