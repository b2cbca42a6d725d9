"""Frequency sweeps written by ngspice's wrdata: an optional header line, then one row a frequency."""

import math


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_columns(path, count, error, least=10):
    """Rows of count numbers, frequencies positive and rising; anything else raises error."""
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    rows = []
    for words in lines:
        if len(words) != count:
            raise error(f"{path}: expected {count} columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise error(f"{path}: not a number in {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}: value not finite in {' '.join(words)}")
        rows.append(values)
    if len(rows) < least:
        raise error(f"{path}: {len(rows)} frequencies, too few")
    frequencies = [row[0] for row in rows]
    if frequencies[0] <= 0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise error(f"{path}: frequencies not positive and increasing")
    return rows
