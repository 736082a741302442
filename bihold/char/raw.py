import json
import math
from pathlib import Path

from bihold.char.cell import ROOT

RAW = ROOT / "build" / "raw"


class RawError(Exception):
    pass


def path(corner, cell, name, root=RAW):
    return Path(root) / corner / cell / f"{name}.jsonl"


def write(records, file):
    file = Path(file)
    file.parent.mkdir(parents=True, exist_ok=True)
    with open(file, "w") as stream:
        for record in records:
            stream.write(json.dumps(record, sort_keys=True) + "\n")


def read(file):
    file = Path(file)
    if not file.is_file():
        raise RawError(f"no raw results {file}")
    records = []
    for number, line in enumerate(file.read_text().splitlines(), 1):
        if not line.strip():
            raise RawError(f"{file}:{number}: blank line")
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise RawError(f"{file}:{number}: {error}") from None
        if not isinstance(record, dict):
            raise RawError(f"{file}:{number}: not a record")
        for key, value in record.items():
            if isinstance(value, float) and not math.isfinite(value):
                raise RawError(f"{file}:{number}: {key} is {value}")
        records.append(record)
    if not records:
        raise RawError(f"{file}: empty")
    return records
