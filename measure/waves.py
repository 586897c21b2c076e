from pathlib import Path

import numpy as np

MIN_ROWS = 4


class WaveformError(Exception):
    """A waveform file that cannot be measured."""


def column_name(raw):
    name = raw.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_waves(path, names=()):
    """Read an ngspice wrdata file (single scale, vector names) into {name: array}.

    Names are lower-cased and a v(...) wrapper is dropped. Every name in
    `names` must be present. Any fault in the file raises WaveformError, so
    a caller never sees partial data.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read waveform ({error})") from error

    # HEADER
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")
    header_line, header = lines[0]
    header = [column_name(field) for field in header]
    if header[0] != "time":
        raise WaveformError(f"{path}: line {header_line}: header must start with 'time', found '{header[0]}'")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: line {header_line}: repeated column name in header")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: missing column(s): {', '.join(missing)}")

    # ROWS
    rows = lines[1:]
    if len(rows) < MIN_ROWS:
        raise WaveformError(f"{path}: only {len(rows)} data rows, at least {MIN_ROWS} are needed")
    for number, fields in rows:
        if len(fields) != len(header):
            raise WaveformError(
                f"{path}: line {number}: {len(fields)} values, the header names {len(header)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            try:
                [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path}: line {number}: not a number in '{' '.join(fields)}'") from None
        raise
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise WaveformError(f"{path}: line {rows[bad[0]][0]}: value is not finite")

    # TIME AXIS
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        number = rows[backwards[0] + 1][0]
        raise WaveformError(f"{path}: line {number}: time goes backwards")

    return {name: np.ascontiguousarray(data[:, column]) for column, name in enumerate(header)}
