# ----------------------------------------------------------------------------
# record.py   reader for ngspice wrdata records
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


def read_record(path, names):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read ({error})") from None

    numbered = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise RecordError(f"{path}: empty record")

    # header
    header = numbered[0][1].lower().split()
    if _is_number(header[0]):
        raise RecordError(f"{path}: no header line")
    width = len(header)
    columns = {}
    for name in (name.lower() for name in names):
        # wrdata writes a node as rfp or v(rfp) depending on how the deck named it
        matches = [index for index, field in enumerate(header) if field in (name, f"v({name})")]
        if len(matches) != 1:
            found = "missing" if not matches else "repeated"
            raise RecordError(f"{path}: column {name} {found} in header")
        columns[name] = matches[0]

    # data rows
    body = numbered[1:]
    if not body:
        raise RecordError(f"{path}: no data rows")
    try:
        table = np.loadtxt([line for _, line in body], ndmin=2, comments=None)
    except ValueError:
        table = None
    if table is None or table.shape[1] != width:
        raise RecordError(_first_bad_row(path, body, width))
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        number = body[int(np.argmin(finite))][0]
        raise RecordError(f"{path}:{number}: non-finite field")

    # scale
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        number = body[int(np.argmax(steps <= 0)) + 1][0]
        raise RecordError(f"{path}:{number}: {header[0]} not strictly increasing")

    return {name: table[:, column].copy() for name, column in columns.items()}


def _first_bad_row(path, body, width):
    # numpy's message counts rows of its own input, so the line is found again here
    for number, line in body:
        fields = line.split()
        if len(fields) != width:
            return f"{path}:{number}: {len(fields)} fields, header has {width}"
        if not all(map(_is_number, fields)):
            return f"{path}:{number}: unparsable field"
    return f"{path}: unreadable data"


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
