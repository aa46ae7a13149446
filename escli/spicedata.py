"""Readers for what the benches write: ngspice wrdata tables, print tables and binary raw files."""

import math
import struct


class DataError(ValueError):
    """A bench output that is missing, empty or can't be read."""


def _number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{path}:{line_number}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DataError(f"{path}:{line_number}: not finite: {text!r}")
    return value


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from lower-case vector name to a list of floats; the first
    column is the scale (usually "time").
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")

    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise DataError(f"{path}: repeated column names {names}")
    columns = {name: [] for name in names}
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}:{line_number}: {len(fields)} fields, header has {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(_number(field, path, line_number))

    scale = columns[names[0]]
    if any(b < a for a, b in zip(scale, scale[1:])):
        raise DataError(f"{path}: scale {names[0]} is not monotonic")
    return columns


def read_print_table(path):
    """Vectors from the table that ngspice's `print a b > file` writes.

    The table has an "Index name ..." header, a dashed rule and numbered rows;
    long tables repeat the header, which is skipped.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None

    names = None
    columns = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or set(line.strip()) == {"-"}:
            continue
        if fields[0] == "Index":
            header = [name.lower() for name in fields[1:]]
            if names is None:
                names = header
                columns = {name: [] for name in names}
            elif header != names:
                raise DataError(f"{path}:{line_number}: header changed to {header}")
            continue
        if names is None:
            continue
        if not fields[0].isdigit():
            continue
        if len(fields) != len(names) + 1:
            raise DataError(f"{path}:{line_number}: {len(fields) - 1} values, header has {len(names)}")
        if int(fields[0]) != len(columns[names[0]]):
            raise DataError(f"{path}:{line_number}: row {fields[0]} out of order")
        for name, field in zip(names, fields[1:]):
            columns[name].append(_number(field, path, line_number))

    if not names or not columns[names[0]]:
        raise DataError(f"{path}: no print table")
    return columns


def read_raw(path):
    """Vectors of a binary ngspice raw file with one real plot.

    Returns a dict from lower-case vector name to a list of floats.
    """
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DataError(f"{path}: no binary section (ascii raw files are not read)")
    header = data[:marker].decode("ascii", "replace").splitlines()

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
        raise DataError(f"{path}: complex plots are not read")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise DataError(f"{path}: header has no variable or point count") from None
    if count != len(names) or points < 1:
        raise DataError(f"{path}: {len(names)} variables listed, header says {count}")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise DataError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    values = struct.unpack(f"<{count * points}d", body[:8 * count * points])
    return {name: list(values[index::count]) for index, name in enumerate(names)}
