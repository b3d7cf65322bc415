# ---------------------------------------------------------------------------
# wave.py: reader for ngspice wrdata files
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from measure import MeasureError


def _parse_number(token, path, line_number):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{path}:{line_number}: non-numeric text {token!r}") from None
    if not np.isfinite(value):
        raise MeasureError(f"{path}:{line_number}: non-finite value {token!r}")
    return value


def _header_matches(header_name, name):
    header_name = header_name.lower()
    name = name.lower()
    if header_name == name:
        return True
    return header_name.startswith("v(") and header_name.endswith(")") and header_name[2:-1] == name


def read_wrdata(path, names=None):
    """Read a wrdata file into a dict of numpy arrays keyed by names and "time".

    Both layouts are accepted: time and value pairs for every vector, and one
    time column followed by the vectors (set wr_singlescale). A header line
    (set wr_vecnames) is checked against names, where a header v(x) also
    matches the name x. With names None the header's names are used.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    if names is not None:
        names = list(names)
        if not names:
            raise MeasureError(f"{path}: no vector names given")
        if "time" in names:
            raise MeasureError(f"{path}: 'time' is reserved for the time column")
        if len(set(names)) != len(names):
            raise MeasureError(f"{path}: repeated vector name in {names}")

    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header line
    header = None
    first_number, first_tokens = lines[0]
    try:
        float(first_tokens[0])
    except ValueError:
        header = first_tokens
        if header[0].lower() != "time":
            raise MeasureError(f"{path}:{first_number}: first line is neither data nor a "
                               f"header starting with 'time'")
        lines = lines[1:]
        if not lines:
            raise MeasureError(f"{path}: header but no data")

    width = len(lines[0][1])
    for number, tokens in lines:
        if len(tokens) != width:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns where line "
                               f"{lines[0][0]} has {width}")

    # Convert in one call and go line by line only to name a bad token.
    try:
        data = np.array([tokens for _, tokens in lines], dtype=float)
        clean = bool(np.all(np.isfinite(data)))
    except ValueError:
        clean = False
    if not clean:
        for number, tokens in lines:
            for token in tokens:
                _parse_number(token, path, number)
        raise MeasureError(f"{path}: numbers that numpy cannot read")

    if header is not None and len(header) != width:
        raise MeasureError(f"{path}:{first_number}: header has {len(header)} names for {width} columns")
    if names is None:
        if header is None:
            raise MeasureError(f"{path}: no header line, so vector names must be given")
        if width > 2 and header[0].lower() == "time" and header[2].lower() == "time" \
                and width % 2 == 0:
            names = header[1::2]
        else:
            names = header[1:]

    # layout from the column count
    count = len(names)
    if width == count + 1:
        time = data[:, 0]
        values = data[:, 1:]
        header_names = header[1:] if header is not None else None

        # A paired file read with one name too many would pass as single-scale.
        if header is None and any(np.array_equal(data[:, k], time) for k in range(2, width, 2)):
            raise MeasureError(f"{path}: a value column repeats the time column, so the file "
                               f"looks paired and {count} names do not fit it")
    elif width == 2 * count:
        time = data[:, 0]
        for k in range(1, count):
            if not np.array_equal(data[:, 2 * k], time):
                raise MeasureError(f"{path}: time column of vector {k + 1} differs from the first")
        values = data[:, 1::2]
        header_names = header[1::2] if header is not None else None
    else:
        raise MeasureError(f"{path}: {width} columns do not fit {count} vectors "
                           f"({count + 1} single-scale or {2 * count} paired)")

    if header_names is not None:
        for header_name, name in zip(header_names, names):
            if not _header_matches(header_name, name):
                raise MeasureError(f"{path}: header names {header_name!r} where {name!r} was asked for")

    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if np.any(np.diff(time) < 0):
        index = int(np.argmax(np.diff(time) < 0))
        raise MeasureError(f"{path}: time goes backwards after t = {time[index]:.6e} s")

    result = {"time": time}
    for k, name in enumerate(names):
        result[name] = values[:, k].copy()
    return result
