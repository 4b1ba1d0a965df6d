import math
from pathlib import Path


def read_columns(path, count, error, header=None, least=20):
    """Columns of numbers from ngspice's wrdata file, whose first column must rise; error is the caller's
    exception, raised on anything else."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: missing")
    lines = path.read_text().splitlines()
    first = 0
    if header is not None:
        if not lines or lines[0].split() != header:
            raise error(f"{path}, line 1: not the header {' '.join(header)}")
        first = 1
    rows = []
    for line_number, line in enumerate(lines[first:], first + 1):
        words = line.split()
        if len(words) != count:
            raise error(f"{path}, line {line_number}: {len(words)} columns, not {count}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise error(f"{path}, line {line_number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise error(f"{path}, line {line_number}: not finite: {line.strip()!r}")
        rows.append(row)
    if len(rows) < least:
        raise error(f"{path}: only {len(rows)} points")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise error(f"{path}: the first column does not rise")
    return [list(column) for column in zip(*rows)]


def read_complex(path, names, error, least=20):
    """Frequency and each complex vector, by name, of an AC wrdata file with vector names and one scale."""
    header = ["frequency", *[name for name in names for _ in (0, 1)]]
    columns = read_columns(path, len(header), error, header, least)
    return columns[0], {name: [complex(real, imaginary) for real, imaginary in zip(columns[1 + 2 * index],
                                                                               columns[2 + 2 * index])]
                        for index, name in enumerate(names)}
