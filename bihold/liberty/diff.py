from __future__ import annotations

import os
import re
from dataclasses import dataclass

from .reader import read
from .tree import Attribute, Group, LibertyError, Value, is_number, parse_number_list

__all__ = ["Difference", "diff", "diff_files", "KEY_ATTRIBUTES", "REPEATED_ATTRIBUTES"]

# KEYS OF UNNAMED GROUPS
KEY_ATTRIBUTES = {
    "timing": ("related_pin", "timing_type", "timing_sense", "when", "sdf_cond"),
    "internal_power": ("related_pin", "related_pg_pin", "when"),
    "leakage_power": ("when", "related_pg_pin"),
}

# Complex attributes keyed by name and first value even when they appear once.
REPEATED_ATTRIBUTES = frozenset(("voltage_map", "define", "fanout_length", "wire_load_from_area"))

SHOWN_ENTRIES = 3  # differing table entries named in one message

_INDEX_RE = re.compile(r"index_([0-9]+)")
_NUMBER_START = frozenset("0123456789+-.")


@dataclass(frozen=True)
class Difference:
    path: str
    message: str
    file_a: str | None
    line_a: int | None
    file_b: str | None
    line_b: int | None

    def __str__(self) -> str:
        side_a = "-" if self.line_a is None else self.line_a
        side_b = "-" if self.line_b is None else self.line_b
        return f"A:{side_a} B:{side_b} {self.path}: {self.message}"


# VALUES

def _plain(v: Value) -> float | str:
    """A value as compared: a float for a number, bare or quoted; text otherwise."""
    if v.kind == Value.NUMBER:
        return float(v.text)
    text = v.value
    if text[:1] in _NUMBER_START and is_number(text):
        return float(text)
    return text


def _attribute_plain(s: Attribute):
    if len(s.values) == 1:
        return _plain(s.values[0])
    return tuple(_plain(v) for v in s.values)


def _show(x) -> str:
    if isinstance(x, float):
        text = repr(x)
        return text[:-2] if text.endswith(".0") else text
    if isinstance(x, tuple):
        return "(" + ", ".join(_show(e) for e in x) + ")"
    if x is None:
        return "None"
    return x


def _is_number_list(name: str) -> bool:
    return name == "values" or (name.startswith("index_") and _INDEX_RE.fullmatch(name) is not None)


class _Comparison:
    def __init__(self, a: Group, b: Group, limit: int | None, relative: float, absolute: float):
        self.file_a = a.file
        self.file_b = b.file
        self.limit = limit
        self.relative = relative
        self.absolute = absolute
        self.exact = relative == 0 and absolute == 0
        self.numbers: dict[str, tuple[float, ...]] = {}
        self.out: list[Difference] = []

    # NUMBERS

    def number_list(self, v: Value, s: Attribute) -> tuple[float, ...]:
        if v.kind == Value.NUMBER:
            return (float(v.text),)
        found = self.numbers.get(v.text)
        if found is None:
            found = self.numbers[v.text] = tuple(parse_number_list(v.text, s.file, v.line))
        return found

    def same(self, x, y) -> bool:
        if x == y:
            return True
        if self.exact or type(x) is not float or type(y) is not float:
            return False
        return abs(x - y) <= max(self.absolute, self.relative * max(abs(x), abs(y)))

    # KEYS

    def group_key(self, g: Group) -> tuple:
        args = tuple(_plain(v) for v in g.args)
        names = KEY_ATTRIBUTES.get(g.type)
        if names is not None:
            found = {}
            for s in g.statements:
                if type(s) is Attribute and s.name in names and s.name not in found:
                    found[s.name] = _attribute_plain(s)
            return (g.type, args, tuple((name, found.get(name)) for name in names))
        if g.type == "vector":
            reference = None
            indices = {}
            for s in g.statements:
                if type(s) is not Attribute:
                    continue
                if s.name == "reference_time":
                    if reference is None:
                        reference = _attribute_plain(s)
                elif s.name.startswith("index_"):
                    m = _INDEX_RE.fullmatch(s.name)
                    if m and s.values:
                        indices.setdefault(int(m.group(1)), s)

            # The last index is the time axis, not part of the key.
            ordered = sorted(indices)[:-1]
            extra = [("reference_time", reference)]
            for n in ordered:
                s = indices[n]
                points = self.number_list(s.values[0], s)
                extra.append((s.name, points[0] if len(points) == 1 else points))
            return (g.type, args, tuple(extra))
        return (g.type, args, ())

    def keys(self, statements: list, repeated: set) -> list:
        out = []
        for s in statements:
            if type(s) is Attribute:
                if s.name in repeated:
                    out.append((s.name, _plain(s.values[0]) if s.values else None))
                else:
                    out.append(s.name)
            else:
                out.append(self.group_key(s))
        return out

    # LABELS

    @staticmethod
    def group_label(key: tuple) -> str:
        kind, args, extra = key
        label = kind
        if args:
            label += " (" + ", ".join(_show(x) for x in args) + ")"
        shown = [f"{name}={_show(x)}" for name, x in extra if x is not None]
        if shown:
            label += " [" + ", ".join(shown) + "]"
        return label

    def label(self, key) -> str:
        if type(key) is str:
            return key
        if len(key) == 2:
            return f"{key[0]} ({_show(key[1])})"
        return self.group_label(key)

    # DIFFERENCES

    def difference(self, path: str, message: str, x, y) -> Difference:
        return Difference(
            path, message,
            None if x is None else (x.file or self.file_a),
            None if x is None else x.line,
            None if y is None else (y.file or self.file_b),
            None if y is None else y.line,
        )

    def compare_attributes(self, x: Attribute, y: Attribute) -> str | None:
        if x.is_complex != y.is_complex:
            kinds = ("simple", "complex")
            return f"{kinds[x.is_complex]} in A, {kinds[y.is_complex]} in B"
        if x.values == y.values:
            return None
        if x.is_complex and _is_number_list(x.name):
            return self.compare_number_lists(x, y)
        if len(x.values) != len(y.values):
            return f"{len(x.values)} values in A, {len(y.values)} in B"
        differing = []
        for position, (u, v) in enumerate(zip(x.values, y.values), 1):
            if u == v or self.same(_plain(u), _plain(v)):
                continue
            differing.append((position, u, v))
        if not differing:
            return None
        if not x.is_complex:
            _, u, v = differing[0]
            return f"{u.source()} in A, {v.source()} in B"
        return "; ".join(f"value {position}: {u.source()} in A, {v.source()} in B"
                         for position, u, v in differing)

    def compare_number_lists(self, x: Attribute, y: Attribute) -> str | None:
        one_row = x.name != "values" and len(x.values) == 1 and len(y.values) == 1
        notes = []
        shown = []
        count = 0
        if len(x.values) != len(y.values):
            notes.append(f"{len(x.values)} rows in A, {len(y.values)} in B")
        for row, (u, v) in enumerate(zip(x.values, y.values), 1):
            if u == v:
                continue
            entries_a = self.number_list(u, x)
            entries_b = self.number_list(v, y)
            if len(entries_a) != len(entries_b):
                where = "" if one_row else f"row {row} has "
                notes.append(f"{where}{len(entries_a)} entries in A, {len(entries_b)} in B")
            for column, (p, q) in enumerate(zip(entries_a, entries_b), 1):
                if p == q or self.same(p, q):
                    continue
                count += 1
                if len(shown) < SHOWN_ENTRIES:
                    where = f"entry {column}" if one_row else f"row {row} column {column}"
                    shown.append(f"{where}: {_show(p)} in A, {_show(q)} in B")
        if count:
            notes.extend(shown)
            notes.append(f"{count} {'entry differs' if count == 1 else 'entries differ'}")
        return "; ".join(notes) if notes else None

    def compare_groups(self, ga: Group, gb: Group, path: str) -> list:
        """Differences and child pairs of one group pair, in report order."""
        repeated = set(REPEATED_ATTRIBUTES)
        for statements in (ga.statements, gb.statements):
            seen = set()
            for s in statements:
                if type(s) is Attribute:
                    if s.name in seen:
                        repeated.add(s.name)
                    seen.add(s.name)
        keys_a = self.keys(ga.statements, repeated)
        keys_b = self.keys(gb.statements, repeated)
        members_a: dict = {}
        members_b: dict = {}
        for s, key in zip(ga.statements, keys_a):
            members_a.setdefault(key, []).append(s)
        for s, key in zip(gb.statements, keys_b):
            members_b.setdefault(key, []).append(s)

        items = []
        base = path + "/"

        # A's statements in order
        taken: dict = {}
        for s, key in zip(ga.statements, keys_a):
            k = taken.get(key, 0)
            taken[key] = k + 1
            own = members_a[key]
            other = members_b.get(key, ())
            label = self.label(key)
            if len(own) > 1 or len(other) > 1:
                named = f"{base}{label} #{k + 1}"
            else:
                named = base + label
            if k < len(other):
                t = other[k]
                if type(s) is Group:
                    items.append((s, t, named))
                else:
                    message = self.compare_attributes(s, t)
                    if message is not None:
                        items.append(self.difference(named, message, s, t))
                continue
            if k == len(other) and other:
                items.append(self.difference(base + label, f"{len(own)} in A, {len(other)} in B",
                                             own[0], other[0]))
            items.append(self.difference(named, "only in A", s, None))

        # B-only statements in B's order
        taken = {}
        for s, key in zip(gb.statements, keys_b):
            k = taken.get(key, 0)
            taken[key] = k + 1
            own = members_b[key]
            other = members_a.get(key, ())
            if k < len(other):
                continue
            label = self.label(key)
            if k == len(other) and other:
                items.append(self.difference(base + label, f"{len(other)} in A, {len(own)} in B",
                                             other[0], own[0]))
            named = f"{base}{label} #{k + 1}" if len(own) > 1 or len(other) > 1 else base + label
            items.append(self.difference(named, "only in B", None, s))
        return items

    def run(self, a: Group, b: Group) -> list[Difference]:
        if self.limit == 0:
            return self.out
        key_a = self.group_key(a)
        key_b = self.group_key(b)
        path = self.group_label(key_a)
        stack: list = []
        if key_a != key_b:
            stack.append(self.difference(path, f"{path} in A, {self.group_label(key_b)} in B", a, b))
        stack.append((a, b, path))
        stack.reverse()

        # Depth first, in A's order
        out = self.out
        while stack:
            item = stack.pop()
            if type(item) is Difference:
                out.append(item)
                if self.limit is not None and len(out) >= self.limit:
                    break
                continue
            items = self.compare_groups(*item)
            items.reverse()
            stack.extend(items)
        return out


def diff(a: Group, b: Group, limit: int | None = None, *,
         relative: float = 0.0, absolute: float = 0.0) -> list[Difference]:
    """Semantic differences of two groups of the same type, normally two libraries.

    Unnamed groups are matched by KEY_ATTRIBUTES (vector groups by
    reference_time and every index but the last), repeated attributes by
    name and first value, and members with equal keys in order.  Numbers
    are equal when abs(x - y) <= max(absolute, relative * max(abs(x), abs(y))),
    so exactly equal with the defaults.
    """
    if not isinstance(a, Group) or not isinstance(b, Group):
        raise LibertyError("diff() needs two groups")
    if a.type != b.type:
        raise LibertyError(f"diff() of a {a.type} group and a {b.type} group")
    if limit is not None and (isinstance(limit, bool) or not isinstance(limit, int) or limit < 0):
        raise LibertyError(f"diff() limit must be a count or None, not {limit!r}")
    if relative < 0 or absolute < 0:
        raise LibertyError("diff() tolerances must not be negative")
    return _Comparison(a, b, limit, float(relative), float(absolute)).run(a, b)


def diff_files(path_a: str | os.PathLike, path_b: str | os.PathLike, limit: int | None = None, *,
               relative: float = 0.0, absolute: float = 0.0) -> list[Difference]:
    """Read two Liberty files and diff their libraries (see diff)."""
    return diff(read(path_a), read(path_b), limit, relative=relative, absolute=absolute)
