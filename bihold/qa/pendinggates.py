import argparse
import re
import sys
from functools import lru_cache
from pathlib import Path

from bihold.char.cell import ROOT
from bihold.gated import GATED_FLOPS, KIT_PREFIX

PENDING = ROOT / "signoff" / "pending"
CELLS = ROOT / "cells"
SIGNOFF_CHECKS = ("lock", "design", "bench", "coverage", "mutants", "gatesim", "size", "equiv", "rtl", "structure",
                  "crossings", "frozen", "placement", "macros", "grid", "routing", "antenna", "power", "ir", "drc", "lvs",
                  "corners", "parasitics", "slack", "clocks", "electrical", "sdc", "constrained", "exceptions", "rebuilt",
                  "levels", "goals", "faults", "record", "abutment", "pex", "lef", "original", "routed", "logic",
                  "liberty", "arcs", "spec", "reference")

ROW = re.compile(r"(\S+)\s+(\S.*)")
KEY = re.compile(r"[A-Za-z0-9_.*/:-]*:[A-Za-z0-9_.*/:-]*")  # at least one colon
SHORT_NAMES = {flop.removeprefix(KIT_PREFIX): flop for flop in GATED_FLOPS}
FLOP_NAME = re.compile(rf"(?<![a-z0-9])(?:{re.escape(KIT_PREFIX)})?"
                       rf"({'|'.join(re.escape(name) for name in sorted(SHORT_NAMES, key=len, reverse=True))})(?![a-z0-9])")

FIGURE_WORDS = (  # word in a key part, gate, what the row names
    ("unseen", "unseen point", "an unseen-point figure"),
    ("pushout", "push-out", "a push-out figure"),
    ("push_out", "push-out", "a push-out figure"),
    ("timed_path", "timed path", "a timed-path figure"),
    ("timedpath", "timed path", "a timed-path figure"),
    ("kit_median", "kit median", "the kit median"),
    ("kitmedian", "kit median", "the kit median"),
)


class PendingError(Exception):
    pass


@lru_cache(maxsize=None)
def meets(first, second):
    """True when some word matches both patterns, where * stands for any run of characters."""
    if first[:1] == "*":
        return meets(first[1:], second) or (bool(second) and meets(first, second[1:]))
    if second[:1] == "*":
        return meets(first, second[1:]) or (bool(first) and meets(first[1:], second))
    if not first or not second:
        return first == second
    return first[0] == second[0] and meets(first[1:], second[1:])


def _signoff_gates(key):
    """[(gate, reason)] for the signoff items that the key covers."""
    parts = key.split(":", 2)
    check, item = parts[1], parts[2] if len(parts) == 3 else None
    found = []

    # Kit median
    if meets(check, "goals") and (item is None or meets(item, "kit_median_error_*")):
        found.append(("kit median", "covers signoff's kit-median goal kit_median_error_CORNER_constraints_pct"))
    if meets(check, "reference"):
        found.append(("kit median", "covers signoff's reference check, the kit median of delays and slews"))

    # Presence of a gated flop
    if meets(check, "liberty"):
        for flop in GATED_FLOPS:
            if item is None or meets(item, f"{flop}/*/present"):
                found.append((flop, f"covers the presence of the gated kit flop {flop}"))
    return found


def own(key):
    """True for the project's own keys: ours start with plan:, and signoff claims only keys naming one of its checks."""
    name, check = key.split(":", 2)[:2]
    return name == "plan" or not any(meets(check, known) for known in SIGNOFF_CHECKS)


def _own_gates(key, cells_folder):
    """[(gate, reason)] for the figures in any key and the flops in an own key."""
    found = []
    parts = key.casefold().split(":")

    # Gate figures
    for word, gate, named in FIGURE_WORDS:
        if any(word in part for part in parts):
            found.append((gate, f"names {named}"))

    # Gated flops
    if not own(key):
        return found
    named_flops = {SHORT_NAMES[match] for part in parts for match in FLOP_NAME.findall(part)}
    for flop in GATED_FLOPS:
        if flop not in named_flops:
            continue
        if key == f"plan:cell:{flop}":
            # A plan row for a flop with no description yet is allowed; once the description exists it
            # stands for a flop that is built but kept out of the library.
            if (cells_folder / f"{flop}.toml").is_file():
                found.append((flop, f"plans the gated kit flop {flop}, which has a description in "
                                    f"{cells_folder.name}/, so the row stands for its presence"))
        else:
            found.append((flop, f"names the gated kit flop {flop}"))
    return found


def read_rows(path):
    """[(line number, key, reason)] and [(line number, text)] of the garbled lines."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PendingError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: cannot read: {error}") from None

    rows, garbled = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = ROW.fullmatch(stripped)
        if match and KEY.fullmatch(match.group(1)):
            rows.append((number, match.group(1), match.group(2)))
        else:
            garbled.append((number, stripped))
    return rows, garbled


def judge(path=PENDING, cells_folder=CELLS):
    """(one message per offending row, count of rows) for the pending list at path."""
    cells_folder = Path(cells_folder)
    if not cells_folder.is_dir():
        raise PendingError(f"{cells_folder}: no cells folder, so plan rows for kit flops cannot be judged")
    rows, garbled = read_rows(path)

    found = [(number, f"line {number}: garbled, not KEY and reason, so it cannot be cleared: {text!r}")
             for number, text in garbled]
    for number, key, _ in rows:
        reasons = {}
        for gate, reason in _signoff_gates(key) + _own_gates(key, cells_folder):
            reasons.setdefault(gate, reason)
        if reasons:
            found.append((number, f"line {number}: {key}: {'; '.join(reasons.values())}"))
    return [message for _, message in sorted(found)], len(rows) + len(garbled)


def problems(path=PENDING, cells_folder=CELLS):
    return judge(path, cells_folder)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bihold.qa.pendinggates")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--cells", default=str(CELLS))
    args = parser.parse_args(argv)
    try:
        found, total = judge(args.pending, args.cells)
    except Exception as error:  # a check that cannot run fails with its reason
        print(f"pending gates: cannot run: {type(error).__name__}: {error}")
        return 1

    for problem in found:
        print(problem)
    if found:
        print(f"pending gates: {len(found)} rows name an accuracy gate")
        return 1
    print(f"pending gates: none of {total} rows names an accuracy gate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
