"""Figures of signoff sim runs kept as records outside the sign-off."""

import csv
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW = re.compile(rf"^row (\w+), ([^:]+): ({NUMBER}) ?([^\s(]*) \(([^)]*)\) at (\w+)")
FIELDS = ["bench", "corner", "row", "status", "value", "unit", "limit"]


class RecordError(ValueError):
    """A run whose output lacks what the record needs."""


def figures(text, bench, corner):
    """{name: (least, greatest)} from the line 'BENCH CORNER: name=value, name=low..high, ...'."""
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise RecordError(f"expected one figure line for {bench} at {corner}, found {len(lines)}")
    found = {}
    for item in lines[0].split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"\w+", name):
            raise RecordError(f"garbled figure {item!r}")
        parts = value.split("..")
        try:
            numbers = [float(part) for part in parts]
        except ValueError as error:
            raise RecordError(f"garbled figure {item!r}") from error
        if len(numbers) not in (1, 2):
            raise RecordError(f"garbled figure {item!r}")
        found[name] = (min(numbers), max(numbers))
    return found


def rows(text, bench, corner):
    """Judged rows of one run, each a dict of FIELDS; a run that judged no row is an error."""
    found = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise RecordError(f"garbled row line {line!r}")
        name, status, value, unit, limit, where = match.groups()
        if where != corner:
            raise RecordError(f"row {name} was judged at {where}, not {corner}")
        found.append({"bench": bench, "corner": corner, "row": name, "status": status.strip(),
                      "value": float(value), "unit": unit, "limit": limit})
    if not found:
        raise RecordError(f"{bench} at {corner} judged no row")
    return found


def met(record):
    return record["status"].startswith("met")


def write(path, records):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(records)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != FIELDS:
            raise RecordError(f"{path}: columns {reader.fieldnames}, expected {FIELDS}")
        records = list(reader)
    if not records:
        raise RecordError(f"{path} holds no record")
    return records


def table(records):
    """A Markdown table, one line a record."""
    lines = ["| Bench | Corner | Row | Value | Unit | Limit | Status |", "|---|---|---|---|---|---|---|"]
    for record in records:
        value = record["value"]
        text = value if isinstance(value, str) else f"{value:.6g}"
        lines.append(f"| {record['bench']} | {record['corner']} | {record['row']} | {text} | "
                     f"{record['unit']} | {record['limit']} | {record['status']} |")
    return "\n".join(lines)
