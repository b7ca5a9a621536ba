"""Reader for the waveform tables that the benches write with wrdata."""

import numpy as np

from .measure import RecordError


def read_table(path, names):
    """Columns of an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict from each requested name to its column. A missing file, a missing
    column, a short or non-numeric row, or a table without data is an error.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise RecordError(f"{path} holds no waveform data")

    header = [name.lower() for name in lines[0]]
    width = len(header)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise RecordError(f"{path} line {number} has {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path} line {number} is not numeric") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not finite")

    columns = {}
    for name in names:
        if name.lower() not in header:
            raise RecordError(f"{path} has no column {name}")
        columns[name] = data[:, header.index(name.lower())]
    return columns
