"""Reports and tables in CSV with '#' comment lines, read by named columns."""

import csv
from pathlib import Path


class CsvError(ValueError):
    pass


def rows(path, columns):
    """Each data row as a dict; a missing file or column, or a row with more or fewer fields, fails."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise CsvError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CsvError(f"{path} is not text") from None
    reader = csv.DictReader(lines)
    missing = set(columns) - set(reader.fieldnames or ())
    if missing:
        raise CsvError(f"{path}: no column {', '.join(sorted(missing))}")
    found = list(reader)
    for number, row in enumerate(found, start=1):
        if None in row or None in row.values():
            first = reader.fieldnames[0]
            raise CsvError(f"{path}: data row {number} ({first} {row[first]}) does not have one field a column")
    return found
