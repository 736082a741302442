from __future__ import annotations

import math
import numbers
import re
from typing import Any, Iterable, Iterator, Sequence

__all__ = [
    "LibertyError",
    "Value",
    "Attribute",
    "Group",
    "values_attribute",
    "index_attribute",
    "parse_number_list",
    "count_number_list",
    "is_number",
    "NUMBER_PATTERN",
]

# A Liberty number: optional sign, digits with an optional fraction (or a
# fraction alone), optional exponent.  No underscores, no nan/inf, no hex.
# [0-9] rather than \d: \d would accept other scripts' digits.
_MAGNITUDE = r"(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?"
NUMBER_PATTERN = r"[+-]?" + _MAGNITUDE
_NUMBER_RE = re.compile(NUMBER_PATTERN)

# An entry of an index or values string takes no leading '+': OpenSTA reads
# "+0.02" there as no float and the row comes out one entry short.
LIST_NUMBER_PATTERN = r"-?" + _MAGNITUDE
_LIST_NUMBER_RE = re.compile(LIST_NUMBER_PATTERN)

# Must match the WORD terminal of grammar.lark.
_WORD_RE = re.compile(r"[A-Za-z0-9_.+\-!$]+(?:\[[0-9]+(?::[0-9]+)?\][A-Za-z0-9_.+\-!$]*)*")
# Must match the STRING terminal of grammar.lark (without the quotes).
_STRING_BODY_RE = re.compile(r'(?:[^"\\\n]|\\\r\n|\\[\s\S])*')
_CONTINUATION_RE = re.compile(r"\\[ \t]*\r?\n")

# A whole number list in one regex, for the fast path of parse_number_list.
# The same numbers as LIST_NUMBER_PATTERN, written with possessive quantifiers
# (no backtracking: about twice as fast on the kits' 80 000 table rows).
_NUMBER_POSSESSIVE = r"-?(?:[0-9]++(?:\.[0-9]*+)?+|\.[0-9]++)(?:[eE][+-]?[0-9]++)?+"
_NUMBER_LIST_RE = re.compile(
    r"[ \t]*+(?:%s)[ \t]*+(?:,[ \t]*+(?:%s)[ \t]*+)*+" % (_NUMBER_POSSESSIVE, _NUMBER_POSSESSIVE)
)


class LibertyError(Exception):
    """Any error reading, checking or looking up Liberty.

    ``.file`` and ``.line`` say where (either may be None when unknown);
    ``.message`` is the bare message.  ``str(err)`` is ``file:line: message``.
    """

    def __init__(self, message: str, file: str | None = None, line: int | None = None):
        self.message = message
        self.file = file
        self.line = line
        super().__init__(self._format())

    def _format(self) -> str:
        if self.file is not None and self.line is not None:
            return f"{self.file}:{self.line}: {self.message}"
        if self.file is not None:
            return f"{self.file}: {self.message}"
        if self.line is not None:
            return f"line {self.line}: {self.message}"
        return self.message


def is_number(text: str) -> bool:
    """True if ``text`` is a strict Liberty number (see NUMBER_PATTERN)."""
    return _NUMBER_RE.fullmatch(text) is not None


def _number_text(x: Any) -> str:
    """repr(float(x)) for a finite real number; LibertyError otherwise."""
    if isinstance(x, bool) or not isinstance(x, numbers.Real):
        raise LibertyError(f"not a number: {x!r}")
    f = float(x)
    if not math.isfinite(f):
        raise LibertyError(f"Liberty has no {f!r}: numbers must be finite")
    return repr(f)


def count_number_list(text: str, file: str | None = None, line: int | None = None) -> int:
    """Check a comma-separated number string as parse_number_list does and
    return how many entries it has, without converting them."""
    body = text
    if "\\" in body:
        body = _CONTINUATION_RE.sub(" ", body)
    if _NUMBER_LIST_RE.fullmatch(body):
        return body.count(",") + 1
    return len(parse_number_list(text, file, line))


def parse_number_list(text: str, file: str | None = None, line: int | None = None) -> list[float]:
    """Split a comma-separated number string (an index_N or values row).

    Every entry must be a strict Liberty number; an empty entry (such as a
    trailing comma) is an error.  ``line`` is the line where ``text`` starts;
    the error's line counts continuation newlines inside the string.
    Backslash-newline continuations inside the string are allowed between
    entries.
    """
    body = text
    if "\\" in body:
        body = _CONTINUATION_RE.sub(" ", body)
    if _NUMBER_LIST_RE.fullmatch(body):
        return [float(e) for e in body.split(",")]
    # Slow path: check entry by entry, to find the first bad one and its line.
    out = []
    offset = 0
    for entry in text.split(","):
        stripped = _CONTINUATION_RE.sub(" ", entry).strip(" \t\r\n")
        if not _LIST_NUMBER_RE.fullmatch(stripped):
            lead = len(entry) - len(entry.lstrip(" \t\r\n\\"))
            at = None if line is None else line + text.count("\n", 0, offset + lead)
            if stripped == "":
                raise LibertyError(f"empty entry in number list \"{text}\"", file, at)
            if stripped.startswith("+") and _NUMBER_RE.fullmatch(stripped):
                raise LibertyError(f"bad number {stripped!r} in \"{text}\" (a leading '+' is not read as a "
                                   "number in an index or values string)", file, at)
            raise LibertyError(f"bad number {stripped!r} in \"{text}\"", file, at)
        out.append(float(stripped))
        offset += len(entry) + 1
    return out


class Value:
    """One Liberty token with its source text.

    ``kind`` is ``"number"`` (a bare strict number), ``"string"`` (a quoted
    string; ``text`` is what stood between the quotes, unchanged) or
    ``"word"`` (any other bare token, e.g. ``table_lookup``, ``0_1k``).
    ``value`` gives the Python value: float for numbers, str otherwise.
    """

    NUMBER = "number"
    STRING = "string"
    WORD = "word"
    KINDS = (NUMBER, STRING, WORD)

    __slots__ = ("text", "kind", "line")

    def __init__(self, text: str, kind: str, line: int | None = None):
        if kind == Value.NUMBER:
            if not isinstance(text, str) or not _NUMBER_RE.fullmatch(text):
                raise LibertyError(f"not a Liberty number: {text!r}")
        elif kind == Value.WORD:
            if not isinstance(text, str) or not _WORD_RE.fullmatch(text):
                raise LibertyError(f"not a bare Liberty word (quote it): {text!r}")
        elif kind == Value.STRING:
            if not isinstance(text, str) or not _STRING_BODY_RE.fullmatch(text):
                raise LibertyError(
                    f"string cannot be written between quotes (contains a quote or newline): {text!r}"
                )
        else:
            raise LibertyError(f"unknown value kind {kind!r}")
        self.text = text
        self.kind = kind
        self.line = line

    @classmethod
    def _raw(cls, text: str, kind: str, line: int | None) -> "Value":
        # Reader's fast path: the lexer already checked the text.
        v = object.__new__(cls)
        v.text = text
        v.kind = kind
        v.line = line
        return v

    # -- builders ---------------------------------------------------------
    @classmethod
    def number(cls, x: Any) -> "Value":
        """A number written as repr(float(x))."""
        return cls(_number_text(x), cls.NUMBER)

    @classmethod
    def string(cls, s: str) -> "Value":
        """A quoted string."""
        return cls(str(s), cls.STRING)

    @classmethod
    def word(cls, s: str) -> "Value":
        """A bare word (or a bare number given as text: kind follows the text)."""
        s = str(s)
        return cls(s, cls.NUMBER if _NUMBER_RE.fullmatch(s) else cls.WORD)

    @classmethod
    def of(cls, x: Any, quoted: bool | None = None) -> "Value":
        """Convert a Python value.

        Value: itself.  bool: the word true/false.  Real number: a number
        (repr(float)).  str: quoted=True a quoted string, quoted=False a bare
        word, quoted=None (auto) a bare word if it is a valid one, else a
        quoted string.
        """
        if isinstance(x, Value):
            return x
        if isinstance(x, bool):
            return cls(("true" if x else "false"), cls.WORD)
        if isinstance(x, numbers.Real):
            return cls.number(x)
        if isinstance(x, str):
            if quoted:
                return cls.string(x)
            if quoted is None and not _WORD_RE.fullmatch(x):
                return cls.string(x)
            return cls.word(x)
        raise LibertyError(f"cannot make a Liberty value of {type(x).__name__} {x!r}")

    # -- reading ----------------------------------------------------------
    @property
    def value(self) -> float | str:
        """float for a number; for a string the text between the quotes with
        backslash-newline continuations removed; for a word its text."""
        if self.kind == Value.NUMBER:
            return float(self.text)
        if self.kind == Value.STRING and "\\" in self.text:
            return _CONTINUATION_RE.sub("", self.text)
        return self.text

    def source(self) -> str:
        """The token as written in a file."""
        if self.kind == Value.STRING:
            return '"' + self.text + '"'
        return self.text

    def numbers(self, file: str | None = None) -> list[float]:
        """The entries of a comma-separated number string (strict check)."""
        return parse_number_list(self.text, file, self.line)

    def __eq__(self, other: object) -> bool:
        if not isinstance(other, Value):
            return NotImplemented
        return self.kind == other.kind and self.text == other.text

    def __hash__(self) -> int:
        return hash((self.kind, self.text))

    def __repr__(self) -> str:
        return f"Value({self.text!r}, {self.kind!r})"

    def __str__(self) -> str:
        return self.source()


class _ComplexFlag:
    """``Attribute.complex(...)`` builds a complex attribute;
    ``attr.complex`` on an instance is the bool flag."""

    def __get__(self, obj, cls):
        if obj is None:
            return cls._build_complex
        return obj.is_complex

    def __set__(self, obj, value):
        obj.is_complex = bool(value)


def _check_name(name: str, what: str) -> str:
    if not isinstance(name, str) or not _WORD_RE.fullmatch(name) or _NUMBER_RE.fullmatch(name):
        raise LibertyError(f"bad {what} name {name!r}")
    return name


class Attribute:
    """A simple (``name : value ;``) or complex (``name (v, ...) ;``) attribute.

    ``values`` is a list of Value (one for a simple attribute).  Python values
    given to the constructor are converted with ``Value.of`` (auto quoting).
    """

    __slots__ = ("name", "values", "is_complex", "line", "file")

    complex = _ComplexFlag()

    def __init__(self, name: str, values: Iterable[Any], complex: bool,
                 line: int | None = None, file: str | None = None):
        self.name = _check_name(name, "attribute")
        if isinstance(values, (str, Value)) or not isinstance(values, Iterable):
            values = [values]
        self.values = [Value.of(v) for v in values]
        self.is_complex = bool(complex)
        if not self.is_complex and len(self.values) != 1:
            raise LibertyError(f"simple attribute {name} needs exactly one value", file, line)
        self.line = line
        self.file = file

    @classmethod
    def _raw(cls, name, values, is_complex, line):
        a = object.__new__(cls)
        a.name = name
        a.values = values
        a.is_complex = is_complex
        a.line = line
        a.file = None
        return a

    @classmethod
    def simple(cls, name: str, value: Any, quoted: bool | None = None) -> "Attribute":
        """``name : value ;``.  quoted: see Value.of (None = auto)."""
        return cls(name, [Value.of(value, quoted)], False)

    @classmethod
    def _build_complex(cls, name: str, values: Iterable[Any], quoted: bool | None = None) -> "Attribute":
        """``name (v, v, ...) ;``.  Numbers stay numbers; strs follow quoted
        (see Value.of, None = auto)."""
        if isinstance(values, (str, Value)):
            values = [values]
        return cls(name, [Value.of(v, quoted) for v in values], True)

    @property
    def value(self) -> Any:
        """Python value: the single value of a simple attribute, a list of
        values for a complex one."""
        if self.is_complex:
            return [v.value for v in self.values]
        return self.values[0].value

    def __eq__(self, other: object) -> bool:
        if not isinstance(other, Attribute):
            return NotImplemented
        return (self.name == other.name and self.is_complex == other.is_complex
                and self.values == other.values)

    __hash__ = None  # mutable

    def __repr__(self) -> str:
        if self.is_complex:
            return f"<Attribute {self.name}({', '.join(v.source() for v in self.values)})>"
        return f"<Attribute {self.name} : {self.values[0].source()}>"


class Group:
    """``type (args) { statements }``.

    ``args`` is a list of Value; ``statements`` a list of Group and Attribute
    in file order.  Python args are converted with ``Value.of(arg, quoted)``
    (quoted=None: bare if a valid word, else quoted).
    """

    __slots__ = ("type", "args", "statements", "line", "file", "end_line")

    def __init__(self, type: str, args: Iterable[Any] = (), statements: Iterable[Any] = (),
                 line: int | None = None, file: str | None = None, quoted: bool | None = None):
        self.type = _check_name(type, "group")
        if isinstance(args, (str, Value)):
            args = [args]
        self.args = [Value.of(a, quoted) for a in args]
        self.statements = []
        for s in statements:
            self.add(s)
        self.line = line
        self.file = file
        self.end_line = None

    @classmethod
    def _raw(cls, type, args, statements, line, end_line=None):
        g = object.__new__(cls)
        g.type = type
        g.args = args
        g.statements = statements
        g.line = line
        g.file = None
        g.end_line = end_line
        return g

    # -- names --------------------------------------------------------------
    @property
    def name(self) -> str | None:
        """The first argument's Python value as str (quotes removed), or None."""
        if not self.args:
            return None
        a = self.args[0]
        return a.value if a.kind == Value.STRING else a.text

    def _err(self, message: str) -> LibertyError:
        return LibertyError(message, self.file, self.line)

    def _where(self) -> str:
        return f"{self.type} ({', '.join(a.source() for a in self.args)})"

    # -- navigation ---------------------------------------------------------
    def groups(self, type: str | None = None) -> list["Group"]:
        """Child groups, in order; only those of ``type`` if given."""
        return [s for s in self.statements
                if isinstance(s, Group) and (type is None or s.type == type)]

    def group(self, type: str, name: str | None = None) -> "Group":
        """The one child group of ``type`` whose name is ``name`` (any name if
        None).  LibertyError if there is none or more than one."""
        found = [g for g in self.groups(type) if name is None or g.name == name]
        if len(found) != 1:
            what = f"{type} ({name})" if name is not None else type
            if not found:
                raise self._err(f"no group {what} in {self._where()}")
            lines = ", ".join(str(g.line) for g in found)
            raise self._err(f"{len(found)} groups {what} in {self._where()} (lines {lines})")
        return found[0]

    def walk(self) -> Iterator["Group"]:
        """This group and every group below it, depth first, in order."""
        stack = [self]
        while stack:
            g = stack.pop()
            yield g
            stack.extend(reversed([s for s in g.statements if isinstance(s, Group)]))

    def attributes(self, name: str | None = None) -> list[Attribute]:
        """Attributes of this group (not below it), in order; only ``name`` if given."""
        return [s for s in self.statements
                if isinstance(s, Attribute) and (name is None or s.name == name)]

    def attribute(self, name: str) -> Attribute | None:
        """The attribute ``name``, or None.  LibertyError if there are several
        (use ``attributes(name)`` for repeated ones such as voltage_map)."""
        found = self.attributes(name)
        if not found:
            return None
        if len(found) > 1:
            lines = ", ".join(str(a.line) for a in found)
            raise self._err(f"attribute {name} appears {len(found)} times in {self._where()} (lines {lines})")
        return found[0]

    def get(self, name: str, default: Any = None) -> Any:
        """Python value of attribute ``name``: float for numbers, str (without
        quotes) for strings and words; a list of such for a complex attribute.
        ``default`` if absent."""
        a = self.attribute(name)
        if a is None:
            return default
        return a.value

    # -- editing ------------------------------------------------------------
    def add(self, statement: "Group | Attribute") -> "Group | Attribute":
        """Append a Group or Attribute; returns it."""
        if not isinstance(statement, (Group, Attribute)):
            raise LibertyError(f"a group holds Group and Attribute, not {type(statement).__name__}")
        self.statements.append(statement)
        return statement

    def set(self, name: str, value: Any, quoted: bool | None = None) -> Attribute:
        """Set attribute ``name``: replace it in place if present, else append.

        ``value`` may be an Attribute (its name must be ``name``), a list or
        tuple (a complex attribute) or a scalar (a simple attribute).
        """
        if isinstance(value, Attribute):
            if value.name != name:
                raise LibertyError(f"set({name!r}) given attribute {value.name!r}")
            new = value
        elif isinstance(value, (list, tuple)):
            new = Attribute.complex(name, value, quoted=quoted)
        else:
            new = Attribute.simple(name, value, quoted=quoted)
        idx = [i for i, s in enumerate(self.statements)
               if isinstance(s, Attribute) and s.name == name]
        if len(idx) > 1:
            raise self._err(f"set({name!r}): attribute appears {len(idx)} times in {self._where()}")
        if idx:
            self.statements[idx[0]] = new
        else:
            self.statements.append(new)
        return new

    def delete(self, name: str) -> int:
        """Remove every attribute ``name`` of this group; returns how many."""
        before = len(self.statements)
        self.statements = [s for s in self.statements
                           if not (isinstance(s, Attribute) and s.name == name)]
        return before - len(self.statements)

    # -- comparison -----------------------------------------------------------
    def __eq__(self, other: object) -> bool:
        """Same type, args and statements (file and line are not compared)."""
        if not isinstance(other, Group):
            return NotImplemented
        # Iterative to avoid deep recursion on big libraries.
        stack = [(self, other)]
        while stack:
            a, b = stack.pop()
            if a.type != b.type or a.args != b.args or len(a.statements) != len(b.statements):
                return False
            for x, y in zip(a.statements, b.statements):
                if isinstance(x, Group):
                    if not isinstance(y, Group):
                        return False
                    stack.append((x, y))
                elif x != y:
                    return False
        return True

    __hash__ = None  # mutable

    def __repr__(self) -> str:
        return f"<Group {self._where()}: {len(self.statements)} statements>"


def _is_row_list(rows: list) -> bool:
    """True for a list of rows, False for a flat list of numbers."""
    first = rows[0]
    if isinstance(first, numbers.Real):
        return False
    if isinstance(first, (str, bytes)) or not isinstance(first, Iterable):
        raise LibertyError(f"table entries must be numbers or rows of numbers, not {first!r}")
    return True


def values_attribute(rows: Sequence[Sequence[float]] | Sequence[float]) -> Attribute:
    """``values ("a, b", "c, d") ;`` with one string per row, numbers written
    as repr(float).  A flat list of numbers gives a one-row (1-D) table.
    The writer puts one row on a line, continued with a backslash."""
    rows = list(rows)
    if not rows:
        raise LibertyError("values_attribute: no rows")
    if _is_row_list(rows):
        strings = [", ".join(_number_text(x) for x in row) for row in rows]
        if any(s == "" for s in strings):
            raise LibertyError("values_attribute: empty row")
    else:
        strings = [", ".join(_number_text(x) for x in rows)]
    return Attribute("values", [Value(s, Value.STRING) for s in strings], True)


def index_attribute(n: int, points: Sequence[float]) -> Attribute:
    """``index_n ("p0, p1, ...") ;`` with numbers written as repr(float)."""
    points = list(points)
    if not points:
        raise LibertyError(f"index_{n}: no points")
    return Attribute(f"index_{int(n)}", [Value(", ".join(_number_text(x) for x in points), Value.STRING)], True)
