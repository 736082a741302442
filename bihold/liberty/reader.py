from __future__ import annotations

import gc
import itertools
import os
import re
import threading
from pathlib import Path

from lark import Lark, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken
from lark.lexer import Lexer, Token

from .tree import NUMBER_PATTERN, Attribute, Group, LibertyError, Value, count_number_list

__all__ = ["read", "parse", "check_tables", "find_template", "TEMPLATE_TYPES"]

_GRAMMAR_PATH = Path(__file__).with_name("grammar.lark")
_NUMBER_RE = re.compile(NUMBER_PATTERN)
_INDEX_RE = re.compile(r"index_([0-9]+)")

# Library-level groups that define table templates, searched in this order.
TEMPLATE_TYPES = ("lu_table_template", "power_lut_template")

_TERMINAL_TEXT = {
    "LPAR": "'('", "RPAR": "')'", "LBRACE": "'{'", "RBRACE": "'}'",
    "SEMI": "';'", "SEMICOLON": "';'", "COLON": "':'", "COMMA": "','",
    "WORD": "a name or number", "STRING": "a quoted string", "$END": "end of file",
}


def _value(tok) -> Value:
    if tok.type == "STRING":
        return Value._raw(tok[1:-1], Value.STRING, tok.line)
    text = str(tok)
    return Value._raw(text, Value.NUMBER if _NUMBER_RE.fullmatch(text) else Value.WORD, tok.line)


class _Build(Transformer):
    """Callbacks run by the LALR parser as it reduces: no parse tree is kept."""

    def __init__(self):
        super().__init__()
        # Attributes written without ';': (attribute, last token), checked
        # after the parse (see _check_unterminated).
        self.unterminated = []
        # Line of every '}', appended by the scanner.
        self.closing_lines = []
        self.closed = itertools.count()

    def start(self, children):
        return children[0]

    def group(self, children):
        tok = children[0]
        args = children[1]
        # Groups are reduced in the order of their closing braces.
        return Group._raw(str(tok), args if args is not None else [], children[2:], tok.line,
                          self.closing_lines[next(self.closed)])

    def simple(self, children):
        tok = children[0]
        attr = Attribute._raw(str(tok), [_value(children[1])], False, tok.line)
        if children[2] is None:
            self.unterminated.append((attr, children[1]))
        return attr

    def complex(self, children):
        tok = children[0]
        args = children[1]
        attr = Attribute._raw(str(tok), args if args is not None else [], True, tok.line)
        if children[3] is None:
            self.unterminated.append((attr, children[2]))
        return attr

    def args(self, children):
        return [_value(t) for t in children]


# The grammar's terminals as one scanner.  lark's own lexer costs about half
# of a sky130 read; this one makes the same tokens (GAP dropped) from a single
# regex, so the patterns must stay those of grammar.lark.
_PUNCTUATION = {"(": "LPAR", ")": "RPAR", "{": "LBRACE", "}": "RBRACE", ":": "COLON", ",": "COMMA", ";": "SEMI"}
_TERMINALS = {}
for _line in _GRAMMAR_PATH.read_text().splitlines():
    _m = re.match(r"(STRING|WORD|GAP): /(.*)/$", _line)
    if _m:
        _TERMINALS[_m.group(1)] = _m.group(2)
_TOKEN_RE = re.compile("(%s)|(%s)|(%s)|([(){}:,;])" % (_TERMINALS["GAP"], _TERMINALS["STRING"], _TERMINALS["WORD"]))


class _Scanner(Lexer):
    def __init__(self, lexer_conf):
        pass

    def lex(self, text):
        new = str.__new__
        punctuation = _PUNCTUATION
        closing_lines = _builder.closing_lines
        line = 1
        position = 0
        for m in _TOKEN_RE.finditer(text):
            start = m.start()
            if start != position:
                break
            kind = m.lastindex
            value = m.group()
            position = m.end()
            if kind == 1:
                line += value.count("\n")
                continue
            token = new(Token, value)
            if kind == 2:
                token.type = "STRING"
                end_line = line + value.count("\n")
            else:
                token.type = "WORD" if kind == 3 else punctuation[value]
                end_line = line
                if value == "}":
                    closing_lines.append(line)
            token.value = value
            token.start_pos = start
            token.end_pos = position
            token.line = line
            token.end_line = end_line
            token.column = token.end_column = None
            line = end_line
            yield token
        if position != len(text):
            raise UnexpectedCharacters(text, position, line, position - text.rfind("\n", 0, position))


# One parser, built on first use; parses are serialised because the
# transformer collects per-parse state (they hold the GIL throughout anyway).
_parser_lock = threading.RLock()
_parser_obj: Lark | None = None
_builder: _Build | None = None


def _parser() -> Lark:
    global _parser_obj, _builder
    with _parser_lock:
        if _parser_obj is None:
            _builder = _Build()
            _parser_obj = Lark(
                _GRAMMAR_PATH.read_text(),
                parser="lalr",
                lexer=_Scanner,
                transformer=_builder,
                maybe_placeholders=True,
                propagate_positions=False,
            )
        return _parser_obj


def read(path: str | os.PathLike) -> Group:
    """Read and check a Liberty file; returns the library group."""
    name = os.fspath(path)
    try:
        with open(name, "r", encoding="utf-8", errors="surrogateescape", newline="") as f:
            text = f.read()
    except OSError as e:
        raise LibertyError(f"cannot read Liberty file: {e.strerror or e}", name, None) from e
    return parse(text, filename=name)


def parse(text: str, filename: str = "<string>", check: bool = True) -> Group:
    """Parse and check Liberty text; returns the library group.  With
    check=False the index and values strings are left unchecked (for a
    fragment whose templates are elsewhere, checked once it is placed)."""
    # The parse makes about a million objects and no reference cycles; the
    # cyclic garbage collector would run hundreds of times for nothing
    # (about 10% of a sky130 read), so it is paused meanwhile.
    gc_was_enabled = gc.isenabled()
    gc.disable()
    try:
        with _parser_lock:
            parser = _parser()
            _builder.unterminated = []
            _builder.closing_lines = []
            _builder.closed = itertools.count()
            try:
                lib = parser.parse(text)
            except UnexpectedInput as e:
                raise _syntax_error(e, text, filename) from None
            finally:
                unterminated, _builder.unterminated = _builder.unterminated, []
                _builder.closing_lines = []
        _check_unterminated(unterminated, text, filename)
        _set_file(lib, filename)
        misplaced = _misplaced(lib)
        if misplaced is not None:
            raise LibertyError(misplaced[0], filename, misplaced[1])
        if check:
            check_tables(lib)
    finally:
        if gc_was_enabled:
            gc.enable()
    return lib


# -- where groups may stand -------------------------------------------------------

# A common group found under the wrong parent is an error.  In a file that
# still parses it is how an extra or a missing '}' shows.
_PARENTS = {
    "library": (),
    "cell": ("library",),
    "lu_table_template": ("library",),
    "power_lut_template": ("library",),
    "operating_conditions": ("library",),
    "wire_load": ("library",),
    "wire_load_selection": ("library",),
    "test_cell": ("cell",),
    "pg_pin": ("cell",),
    "leakage_power": ("cell",),
    "pin": ("cell", "bus", "bundle", "test_cell"),
    "bus": ("cell", "test_cell"),
    "bundle": ("cell", "test_cell"),
    "ff": ("cell", "test_cell"),
    "latch": ("cell", "test_cell"),
    "statetable": ("cell", "test_cell"),
    "timing": ("pin", "bus", "bundle"),
    "internal_power": ("pin", "bus", "bundle"),
    "cell_rise": ("timing",),
    "cell_fall": ("timing",),
    "rise_transition": ("timing",),
    "fall_transition": ("timing",),
    "rise_constraint": ("timing",),
    "fall_constraint": ("timing",),
}


def _misplaced(root: Group) -> tuple[str, int] | None:
    """(message, line) for the first group, in file order, under a parent it
    may not have; None when every group stands where it may."""
    # Depth first, each group checked as it is reached: the order in which
    # the groups open in the file.
    stack: list[tuple[Group, Group | None, Group | None]] = [(root, None, None)]
    while stack:
        g, parent, previous = stack.pop()
        if parent is not None:
            allowed = _PARENTS.get(g.type)
            if allowed is not None and parent.type not in allowed:
                if previous is not None and previous.end_line is not None \
                        and previous.type in _ancestors(g.type):
                    return (f"{g._where()} (line {g.line}) stands in {parent._where()}: {previous._where()} "
                            f"(line {previous.line}) is closed at line {previous.end_line}, "
                            f"probably by an extra '}}'", previous.end_line)
                return (f"{g._where()} stands in {parent._where()} (line {parent.line}), where it may not: "
                        f"a '}}' is probably missing before it", g.line)
        children = []
        before = None
        for s in g.statements:
            if type(s) is Group:
                children.append((s, g, before))
                before = s
        stack.extend(reversed(children))
    return None


def _ancestors(kind: str) -> set[str]:
    """Every group type that may stand above ``kind``."""
    out: set[str] = set()
    todo = list(_PARENTS.get(kind, ()))
    while todo:
        parent = todo.pop()
        if parent not in out:
            out.add(parent)
            todo.extend(_PARENTS.get(parent, ()))
    return out


def _partial_tree(e: UnexpectedToken) -> tuple[Group | None, list[Group]]:
    """The groups built before the parser stopped, nested as they were open,
    and the open ones, outermost first (holding only their finished groups)."""
    try:
        stack = e.interactive_parser.parser_state.value_stack
    except AttributeError:  # pragma: no cover - lark internals changed
        return None, []
    root = Group._raw("", [], [], None)
    open_groups = [root]
    for i, item in enumerate(stack):
        if type(item) is Group:
            open_groups[-1].statements.append(item)
        elif isinstance(item, Token) and item.type == "LBRACE":
            # ... WORD LPAR [args] RPAR LBRACE: the group type is the WORD
            # token found walking back to the LPAR.
            for j in range(i - 1, 0, -1):
                if isinstance(stack[j], Token) and stack[j].type == "LPAR":
                    head = stack[j - 1]
                    group = Group._raw(str(head), [], [], head.line)
                    open_groups[-1].statements.append(group)
                    open_groups.append(group)
                    break
    top = root.statements[0] if len(root.statements) == 1 and type(root.statements[0]) is Group else None
    return top, open_groups[1:]


# -- syntax errors -------------------------------------------------------------

def _eof_line(text: str) -> int:
    """Line of the last non-blank character (where a truncated file stops)."""
    body = text.rstrip()
    return body.count("\n") + 1


def _syntax_error(e: UnexpectedInput, text: str, filename: str) -> LibertyError:
    if isinstance(e, UnexpectedCharacters):
        ch = text[e.pos_in_stream] if e.pos_in_stream < len(text) else ""
        if ch == '"':
            msg = "unterminated quoted string (no closing quote on its line)"
        elif ch == "\\":
            rest = text[e.pos_in_stream + 1:]
            if rest.strip(" \t") == "":
                msg = "file ends after a continuation backslash"
            else:
                msg = "backslash not followed by a newline"
        elif text.startswith("/*", e.pos_in_stream):
            msg = "unterminated comment"
        else:
            msg = f"unexpected character {ch!r}"
        return LibertyError(f"syntax error: {msg}", filename, e.line)
    if isinstance(e, UnexpectedToken):
        partial, still_open = _partial_tree(e)
        misplaced = _misplaced(partial) if partial is not None else None
        if misplaced is not None:
            return LibertyError(misplaced[0], filename, misplaced[1])
        tok = e.token
        if tok.type == "$END":
            msg = "unexpected end of file"
            if still_open:
                where = ", ".join(f"{g.type} (line {g.line})" for g in still_open)
                msg += f"; groups not closed: {where}"
            return LibertyError(msg, filename, _eof_line(text))
        expected = sorted(_TERMINAL_TEXT.get(t, t) for t in e.expected)
        if tok.type == "WORD":
            found = f"word {str(tok)!r}"
        elif tok.type == "STRING":
            found = f"string {str(tok)}"
        else:
            found = f"{str(tok)!r}"
        msg = f"syntax error: unexpected {found}"
        if expected:
            msg += f", expected {' or '.join(expected)}"
        return LibertyError(msg, filename, tok.line)
    if isinstance(e, UnexpectedEOF):  # pragma: no cover - LALR reports $END tokens
        return LibertyError("unexpected end of file", filename, _eof_line(text))
    return LibertyError(f"syntax error: {e}", filename, getattr(e, "line", None))  # pragma: no cover


# What may follow an attribute's last token when its ';' is left out:
# blanks and one-line comments, then a newline (a backslash continuation does
# not end the line) or a comment running onto the next line.
_LINE_END_RE = re.compile(r"(?:[ \t\f]+|/\*[^\n]*?\*/)*(?:\r?\n|/\*)")


def _check_unterminated(items, text: str, filename: str) -> None:
    for attr, tok in items:
        if not _LINE_END_RE.match(text, tok.end_pos):
            line = tok.end_line if tok.end_line is not None else tok.line
            written = f"{attr.name} (...)" if attr.is_complex else f"{attr.name} : {tok}"
            raise LibertyError(
                f"syntax error: missing ';' after {written} (only a line end may stand for it)",
                filename, line)


# -- post-parse pass -------------------------------------------------------------

def _set_file(lib: Group, filename: str) -> None:
    for g in lib.walk():
        g.file = filename
        for s in g.statements:
            if type(s) is Attribute:
                s.file = filename


def _index_lengths(g: Group, seen: dict[str, int]) -> dict[int, int]:
    """{N: number of points} of the index_N attributes of ``g``, each
    strictly checked (``seen`` caches strings already checked)."""
    out: dict[int, int] = {}
    for s in g.statements:
        if type(s) is not Attribute or not s.name.startswith("index_"):
            continue
        m = _INDEX_RE.fullmatch(s.name)
        if not m:
            continue
        n = int(m.group(1))
        if not s.is_complex or len(s.values) != 1 or s.values[0].kind != Value.STRING:
            raise LibertyError(f"{s.name} must be {s.name} (\"n, n, ...\")", s.file, s.line)
        if n < 1:
            raise LibertyError(f"bad index name {s.name}", s.file, s.line)
        if n in out:
            raise LibertyError(f"{s.name} given twice in {g.type}", s.file, s.line)
        text = s.values[0].text
        count = seen.get(text)
        if count is None:
            count = seen[text] = count_number_list(text, s.file, s.values[0].line)
        out[n] = count
    return out


def find_template(lib: Group, name: str | None) -> Group | None:
    """The library-level template group named ``name`` (lu_table_template
    first, then power_lut_template, then any other ``*_template``)."""
    if name is None:
        return None
    found = None
    rank_found = None
    for g in lib.statements:
        if type(g) is not Group or not g.type.endswith("_template") or g.name != name:
            continue
        rank = TEMPLATE_TYPES.index(g.type) if g.type in TEMPLATE_TYPES else len(TEMPLATE_TYPES)
        if found is None or rank < rank_found:
            found, rank_found = g, rank
    return found


def check_tables(lib: Group, within: Group | None = None) -> None:
    """Check every index_N and values string under ``lib`` (see module doc),
    or only those under ``within``, a group of ``lib``, with ``lib``'s
    templates.

    Raises LibertyError at the first problem, with the file and line.
    """
    seen: dict[str, int] = {}
    templates: dict[str, dict[int, int] | None] = {}
    for g in (lib if within is None else within).walk():
        idx = _index_lengths(g, seen)
        values = None
        for s in g.statements:
            if type(s) is Attribute and s.name == "values":
                if values is not None:
                    raise LibertyError(f"values given twice in {g.type}", s.file, s.line)
                values = s
        if values is not None:
            _check_values(lib, g, idx, values, templates, seen)


def _check_values(lib, g, own, attr, templates, seen) -> None:
    name = g.name if g.args else None
    lengths: dict[int, int] = {}
    if name is not None and name != "scalar":
        if name not in templates:
            t = find_template(lib, name)
            templates[name] = _index_lengths(t, seen) if t is not None else None
        tidx = templates[name]
        if tidx is None:
            raise LibertyError(f"{g.type} ({name}): template {name!r} not found", g.file, g.line)
        lengths.update(tidx)
    lengths.update(own)
    dims = sorted(lengths)
    if dims != list(range(1, len(dims) + 1)):
        raise LibertyError(
            f"{g.type} ({name}): indices {', '.join('index_%d' % d for d in dims)} are not index_1..index_N",
            g.file, g.line)
    if not attr.is_complex or not attr.values:
        raise LibertyError("values must be values (\"n, n, ...\", ...) with quoted rows", attr.file, attr.line)
    if dims:
        per_row = lengths[dims[-1]]
        n_rows = 1
        for d in dims[:-1]:
            n_rows *= lengths[d]
    else:
        per_row = n_rows = 1
    for v in attr.values:
        if v.kind == Value.STRING:
            count = count_number_list(v.text, attr.file, v.line)
        elif v.kind == Value.NUMBER:
            count = 1  # values (0); as some sram libraries write a scalar
        else:
            raise LibertyError(f"bad number {v.text!r} in values (rows are quoted strings)",
                               attr.file, v.line)
        if count != per_row:
            last = f"index_{dims[-1]}" if dims else "a scalar table"
            raise LibertyError(
                f"values row has {count} entries, {last} of {g.type} ({name}) has {per_row}",
                attr.file, v.line)
    if len(attr.values) != n_rows:
        raise LibertyError(
            f"values has {len(attr.values)} rows, {g.type} ({name}) needs {n_rows}"
            + (" (len(index_1) for a 2-D table)" if len(dims) == 2 else ""),
            attr.file, attr.line)
