# ==============================================================================
# table.py : read and write ngspice wrdata tables
# ==============================================================================
import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
def read_table(path, columns=(), prefixes=(), scale="time"):
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    numbers = [number for number, line in enumerate(lines, start=1) if line.strip()]
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # header
    names = lines[0].lower().split()
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is '{names[0]}', not '{scale}' "
                           "(write the deck with set wr_vecnames and wr_singlescale)")
    wanted = [scale] + [name for name in columns if name != scale]
    for prefix in prefixes:
        wanted += [name for name in names if name.startswith(prefix) and name not in wanted]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    # rows
    rows = [line.split() for line in lines[1:]]
    numbers = numbers[1:]
    for number, fields in zip(numbers, rows):
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, "
                               f"the header names {len(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        number, bad = next((number, field) for number, fields in zip(numbers, rows)
                           for field in fields if not _is_float(field))
        raise MeasureError(f"{path}: line {number}: '{bad}' is not a number") from None
    if not np.isfinite(data).all():
        number = numbers[int(np.argmax(~np.isfinite(data).all(axis=1)))]
        raise MeasureError(f"{path}: line {number}: value is not finite")

    # scale order
    step = np.diff(data[:, 0])
    if np.any(step <= 0):
        row = int(np.argmax(step <= 0)) + 1
        raise MeasureError(f"{path}: {scale} does not increase at line {numbers[row]} "
                           f"({scale} = {data[row, 0]:.12g})")

    return {name: data[:, names.index(name)] for name in wanted}


def _is_float(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------
def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<20s}" for name in names).rstrip() + "\n")
        for row in data:
            stream.write("".join(f" {value: .12e}" for value in row) + "\n")
