"""Unit orders for matched arrays: common centroid in one and two dimensions, interdigitated, dummies."""

from fractions import Fraction

DUMMY = "dummy"


def _spread(counts):
    """One sequence holding each name counts[name] times, each placed where it lags its even share most."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    sequence = []
    for position in range(total):
        def lag(name):
            return Fraction(counts[name] * (position + 1), total) - placed[name]
        name = max((name for name in counts if placed[name] < counts[name]), key=lag)
        placed[name] += 1
        sequence.append(name)
    return sequence


def _check_counts(counts):
    if not counts:
        raise ValueError("an array needs at least one device")
    for name, count in counts.items():
        if not isinstance(count, int) or count < 1:
            raise ValueError(f"device {name} needs a whole number of units, not {count!r}")
        if name == DUMMY:
            raise ValueError(f"'{DUMMY}' is reserved for dummy units")


def _check_divides(total, rows):
    if total % rows:
        raise ValueError(f"every row holds the same count of units, so {total} units can't fill {rows} rows")


def in_rows(sequence, rows):
    """The sequence cut into rows of equal length, bottom row first."""
    if rows < 1:
        raise ValueError("an array needs at least one row")
    _check_divides(len(sequence), rows)
    columns = len(sequence) // rows
    return [list(sequence[index * columns:(index + 1) * columns]) for index in range(rows)]


def common_centroid_1d(counts):
    """A palindrome, so every device's centroid falls on the row's centre."""
    _check_counts(counts)
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"one row takes one odd count at most, since only its middle unit has no mirror "
                         f"image, and {' and '.join(odd)} are odd")
    half = _spread({name: count // 2 for name, count in counts.items() if count // 2})
    middle = odd[:1]
    return half + middle + half[::-1]


def common_centroid_2d(counts, rows):
    """Rows that are point-symmetric about the array's centre (row r is row rows-1-r reversed)."""
    _check_counts(counts)
    if rows < 1:
        raise ValueError("an array needs at least one row")
    if rows == 1:
        return [common_centroid_1d(counts)]
    odd = [name for name, count in counts.items() if count % 2]
    if odd:
        raise ValueError(f"{rows} rows take only even counts, since each unit has a mirror image about the "
                         f"array's centre, and {' and '.join(odd)} {'is' if len(odd) == 1 else 'are'} odd")
    total = sum(counts.values())
    _check_divides(total, rows)
    columns = total // rows
    sequence = _spread({name: count // 2 for name, count in counts.items()})
    upper = rows // 2
    lower_rows = [sequence[index * columns:(index + 1) * columns] for index in range(upper)]
    if rows % 2:
        rest = sequence[upper * columns:]
        middle = rest + rest[::-1]
        if len(middle) != columns:
            raise ValueError("the middle row can't be made symmetric")
        lower_rows.append(middle)
    else:
        if len(sequence) != upper * columns:
            raise ValueError("the half array doesn't fill whole rows")
    mirrored = [row[::-1] for row in lower_rows[:upper][::-1]]
    return lower_rows + mirrored


def interdigitated(counts):
    """ABAB-style order, each device spread evenly over the row."""
    _check_counts(counts)
    return _spread(counts)


def with_dummies(rows):
    """A dummy unit at both ends of every row."""
    return [[DUMMY] + list(row) + [DUMMY] for row in rows]


def centroids(rows):
    """Centroid of every name in (column, row) steps, dummies left out."""
    sums = {}
    for row_index, row in enumerate(rows):
        for column, name in enumerate(row):
            if name == DUMMY:
                continue
            total = sums.setdefault(name, [0, 0, 0])
            total[0] += column
            total[1] += row_index
            total[2] += 1
    return {name: (Fraction(x, n), Fraction(y, n)) for name, (x, y, n) in sums.items()}
