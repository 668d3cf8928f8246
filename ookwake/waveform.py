# ----------------------------------------------------------------------------
# waveform.py  reader for ngspice wrdata files
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """The file is missing, empty or not a time series."""


def read(path, columns=1):
    """Time and the first `columns` signals of a wrdata file.

    wrdata writes a time column before every vector unless wr_singlescale is
    set, so both layouts are accepted: 1 + n columns or 2 n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if not all(map(math.isfinite, values)):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    if len({len(row) for row in rows}) != 1:
        raise WaveformError(f"{path}: rows of different lengths")
    data = np.array(rows)
    width = data.shape[1]
    if width == 1 + columns:
        time, signals = data[:, 0], data[:, 1:]
    elif width == 2 * columns:
        time, signals = data[:, 0], data[:, 1::2]
    else:
        raise WaveformError(f"{path}: {width} columns, expected {1 + columns} or {2 * columns}")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return time, signals
