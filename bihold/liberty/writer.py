from __future__ import annotations

import os

from .tree import Attribute, Group, LibertyError, Value

__all__ = ["dumps", "write"]

_INDENT = "    "


def _args(values: list[Value]) -> str:
    return ", ".join([v.source() for v in values])


def _check_value(v: Value) -> None:
    # Values built with Value(...) are checked on creation; this catches
    # text changed afterwards (v.text = ...) so the output always parses.
    text = v.text
    if v.kind == Value.STRING and type(text) is str and '"' not in text and "\n" not in text \
            and "\\" not in text:
        return
    try:
        Value(v.text, v.kind)
    except LibertyError as e:
        raise LibertyError(f"cannot write value: {e.message}") from None


def _lines(root: Group, out: list[str]) -> None:
    # Iterative (no recursion limit) pre-order walk with explicit closes.
    stack: list[tuple[Group | Attribute | None, int]] = [(root, 0)]
    append = out.append
    while stack:
        node, depth = stack.pop()
        pad = _INDENT * depth
        if node is None:
            append(pad + "}\n")
            continue
        if isinstance(node, Attribute):
            vals = node.values
            if node.is_complex:
                if node.name == "values" and len(vals) > 1:
                    inner = ", \\\n" + pad + _INDENT
                    append(f"{pad}{node.name} ({inner.join([v.source() for v in vals])});\n")
                else:
                    append(f"{pad}{node.name} ({_args(vals)});\n")
            else:
                if len(vals) != 1:
                    raise LibertyError(f"simple attribute {node.name} has {len(vals)} values",
                                       node.file, node.line)
                append(f"{pad}{node.name} : {vals[0].source()};\n")
            continue
        if not isinstance(node, Group):
            raise LibertyError(f"cannot write {type(node).__name__} {node!r}")
        append(f"{pad}{node.type} ({_args(node.args)}) {{\n")
        stack.append((None, depth))
        for s in reversed(node.statements):
            stack.append((s, depth + 1))


def _validate(root: Group) -> None:
    for g in root.walk():
        for v in g.args:
            _check_value(v)
        for s in g.statements:
            if isinstance(s, Attribute):
                for v in s.values:
                    _check_value(v)


def dumps(group: Group, comment: str | None = None) -> str:
    """Liberty text of ``group`` (normally the library group).

    ``comment`` is written as ``/* comment */`` on the first line; it must
    not contain ``*/``.
    """
    if not isinstance(group, Group):
        raise LibertyError(f"dumps() needs a Group, not {type(group).__name__}")
    out: list[str] = []
    if comment is not None:
        if "*/" in comment:
            raise LibertyError("comment must not contain '*/'")
        out.append(f"/* {comment} */\n")
    _validate(group)
    _lines(group, out)
    return "".join(out)


def write(group: Group, path: str | os.PathLike, comment: str | None = None) -> None:
    """Write ``group`` to ``path`` (see dumps)."""
    text = dumps(group, comment=comment)
    name = os.fspath(path)
    try:
        with open(name, "w", encoding="utf-8", errors="surrogateescape", newline="") as f:
            f.write(text)
    except OSError as e:
        raise LibertyError(f"cannot write Liberty file: {e.strerror or e}", name, None) from e
