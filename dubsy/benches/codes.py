"""Trim code of a corner, read from the trim table by its process and resistor corner."""

from pathlib import Path

from .. import csvfile

TABLE = Path("design/trim_table.csv")
CODES = range(16)


class CodeError(ValueError):
    pass


def trim_code(process, res, path=TABLE):
    """The code of the trim row (cornerMOSlv against cornerRES); no row or two codes for one row fail."""
    try:
        table = csvfile.rows(path, ["process", "res", "code"])
    except csvfile.CsvError as error:
        raise CodeError(f"trim codes: {error}") from None

    found = set()
    for number, row in enumerate(table, start=1):
        try:
            code = int(row["code"])
        except (TypeError, ValueError):
            raise CodeError(f"{path}: data row {number} has no whole number for its code: {row['code']!r}") from None
        if code not in CODES:
            raise CodeError(f"{path}: data row {number} has code {code}, outside 0 to {CODES[-1]}")
        if row["process"] == process and row["res"] == res:
            found.add(code)
    if not found:
        raise CodeError(f"{path}: no trim row for process {process} and res {res}")
    if len(found) > 1:
        raise CodeError(f"{path}: process {process} and res {res} have codes {sorted(found)}, not one")
    return found.pop()
