"""Reading of ngspice wrdata tables into named vectors."""

from pathlib import Path

import numpy


class WaveError(ValueError):
    pass


def read_wrdata(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty")

    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated vector name in {names}; was wr_singlescale set?")
    if len(lines) < 2:
        raise WaveError(f"{path}: no data rows")

    # ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise WaveError(f"{path}: NaN or infinite value")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise WaveError(f"{path}: {names[0]} does not increase")

    return {name: table[:, column].copy() for column, name in enumerate(names)}


def require(waves, *names):
    """The named vectors in the order asked, or WaveError naming the absent ones."""
    keys = [name.lower() for name in names]
    missing = [key for key in keys if key not in waves]
    if missing:
        raise WaveError(f"missing vectors {missing}; present {sorted(waves)}")
    return tuple(waves[key] for key in keys)
