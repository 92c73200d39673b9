"""Rows and corners of a signoff configuration or limits file."""

import tomllib


def _load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def rows(path):
    """(min, max) of every row, None where a row has no such bound."""
    found = _load(path).get("spec", [])
    if not found:
        raise ValueError(f"{path} holds no [[spec]] row")
    return {row["name"]: (row.get("min"), row.get("max")) for row in found}


def corners(path):
    """Each corner's table by name."""
    found = _load(path).get("corner", [])
    if not found:
        raise ValueError(f"{path} holds no [[corner]]")
    return {corner["name"]: corner for corner in found}
