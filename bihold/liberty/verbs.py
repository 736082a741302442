from __future__ import annotations

import os
import re
import stat
import tempfile
from pathlib import Path

from .diff import _plain
from .reader import check_tables, parse, read
from .tree import Attribute, Group, LibertyError, Value, is_number
from .writer import dumps

__all__ = ["split", "write_split", "read_split", "merge", "subset", "edit", "resolve", "write_atomic"]

MANIFEST = "manifest"
HEADER_FILE = "header.lib"
_FILE_NAME_RE = re.compile(r"[A-Za-z0-9_.+\-]+")


# SPLIT

def split(lib: Group) -> list[tuple[str, Group]]:
    """One complete library per cell: the full header, with the cell at the
    place it held among the header's statements.  A library with no cell
    gives none."""
    header = [s for s in lib.statements if not (type(s) is Group and s.type == "cell")]
    seen: dict[str, Group] = {}
    out = []
    before = 0
    for s in lib.statements:
        if not (type(s) is Group and s.type == "cell"):
            before += 1
            continue
        name = s.name
        if name is None:
            raise LibertyError("cell group without a name", s.file, s.line)
        if name in seen:
            raise LibertyError(f"cell {name} given twice (first at line {seen[name].line})", s.file, s.line)
        seen[name] = s
        part = Group._raw(lib.type, lib.args, header[:before] + [s] + header[before:], lib.line)
        part.file = lib.file
        out.append((name, part))
    return out


def write_split(lib: Group, directory: str | os.PathLike, source: str | None = None) -> Path:
    """Write split(lib) as DIRECTORY/CELL.lib and the manifest of cell order.
    A library with no cell is written whole as DIRECTORY/header.lib, so that
    merge gives it back.

    DIRECTORY must be new or empty, so that no stale cell file stands beside
    the manifest.  The files are written into a temporary folder first and
    moved in at the end."""
    parts = split(lib)
    files = [(f"{name}.lib", part) for name, part in parts] or [(HEADER_FILE, lib)]
    for name, part in parts:
        if not _FILE_NAME_RE.fullmatch(name) or name in (".", ".."):
            raise LibertyError(f"cell name {name!r} cannot be a file name", part.file, _cell_of(part).line)
    directory = Path(directory)
    if directory.exists() and not directory.is_dir():
        raise LibertyError(f"split folder {directory} exists and is a file")
    if directory.exists() and any(directory.iterdir()):
        raise LibertyError(f"split folder {directory} exists and is not empty")
    mode = _mode(directory, 0o777)
    try:
        directory.parent.mkdir(parents=True, exist_ok=True)
        staging = Path(tempfile.mkdtemp(prefix=".split-", dir=directory.parent))
    except OSError as e:
        raise LibertyError(f"cannot write split folder {directory}: {e.strerror or e}") from None
    try:
        lines = [f"# cell order of library {lib.name}, written by bihold liberty split"
                 + (f" from {source}" if source else ""), ""]
        if not parts:
            lines.append("# the library has no cell: its header alone")
        for file_name, part in files:
            (staging / file_name).write_text(dumps(part), encoding="utf-8", errors="surrogateescape")
            lines.append(file_name)
        (staging / MANIFEST).write_text("\n".join(lines) + "\n", encoding="utf-8")
        # mkdtemp makes the folder 0700.
        staging.chmod(mode)
        if directory.exists():
            directory.rmdir()
        staging.rename(directory)
    except OSError as e:
        raise LibertyError(f"cannot write split folder {directory}: {e.strerror or e}") from None
    finally:
        if staging.exists():
            for item in staging.iterdir():
                item.unlink()
            staging.rmdir()
    return directory / MANIFEST


def read_split(directory: str | os.PathLike) -> list[Path]:
    """The cell files of a split folder, in the manifest's order."""
    directory = Path(directory)
    manifest = directory / MANIFEST
    try:
        text = manifest.read_text(encoding="utf-8")
    except OSError as e:
        raise LibertyError(f"cannot read the manifest: {e.strerror or e}", str(manifest)) from e
    files = []
    for number, line in enumerate(text.splitlines(), 1):
        entry = line.strip()
        if not entry or entry.startswith("#"):
            continue
        if not _FILE_NAME_RE.fullmatch(entry) or not entry.endswith(".lib"):
            raise LibertyError(f"manifest entry {entry!r} is not a cell file name", str(manifest), number)
        path = directory / entry
        if not path.is_file():
            raise LibertyError(f"manifest names {entry}, which is not in {directory}", str(manifest), number)
        files.append(path)
    if not files:
        raise LibertyError("manifest names no cell file", str(manifest))
    return files


def _cell_of(part: Group) -> Group:
    return next(s for s in part.statements if type(s) is Group and s.type == "cell")


# MERGE

def _same_value(a: Value, b: Value) -> bool:
    return (a.kind == b.kind and a.text == b.text) or _plain(a) == _plain(b)


def _same(a: Group | Attribute, b: Group | Attribute) -> bool:
    """Equal statements up to number format and quoting, in order."""
    stack = [(a, b)]
    while stack:
        x, y = stack.pop()
        if x is y:
            continue
        if type(x) is not type(y):
            return False
        if type(x) is Attribute:
            if (x.name != y.name or x.is_complex != y.is_complex or len(x.values) != len(y.values)
                    or not all(_same_value(u, v) for u, v in zip(x.values, y.values))):
                return False
            continue
        if (x.type != y.type or len(x.args) != len(y.args) or len(x.statements) != len(y.statements)
                or not all(_same_value(u, v) for u, v in zip(x.args, y.args))):
            return False
        stack.extend(zip(x.statements, y.statements))
    return True


def _describe(s: Group | Attribute) -> str:
    if type(s) is Group:
        return s._where()
    if s.is_complex:
        return f"{s.name} ({', '.join(v.source() for v in s.values)})"
    return f"{s.name} : {s.values[0].source()}"


def _where(s) -> str:
    return f"{s.file}:{s.line}" if s.file is not None else f"line {s.line}"


def merge(libs: list[Group]) -> Group:
    """Cells of several libraries under one header.

    Every library must have the first one's header (the library group's
    arguments and every statement other than a cell, in order; numbers are
    compared by value).  Each cell goes where it stood among its own file's
    header statements; cells at the same place keep the order of the inputs.
    """
    if not libs:
        raise LibertyError("merge needs at least one library")
    first = libs[0]
    header = [s for s in first.statements if not (type(s) is Group and s.type == "cell")]
    slots: list[list[Group]] = [[] for _ in range(len(header) + 1)]
    owner: dict[str, Group] = {}
    for lib in libs:
        if lib.type != first.type or not all(_same_value(u, v) for u, v in zip(lib.args, first.args)) \
                or len(lib.args) != len(first.args):
            raise LibertyError(
                f"header differs from {first.file}: {_describe(lib)} here, "
                f"{_describe(first)} at {_where(first)}", lib.file, lib.line)
        position = 0
        cells = []
        for s in lib.statements:
            if type(s) is Group and s.type == "cell":
                cells.append((position, s))
                continue
            if position >= len(header):
                raise LibertyError(
                    f"header differs from {first.file}: {_describe(s)} is not in its header", s.file, s.line)
            if not _same(s, header[position]):
                raise LibertyError(
                    f"header differs from {first.file}: {_describe(s)} here, "
                    f"{_describe(header[position])} at {_where(header[position])}", s.file, s.line)
            position += 1
        if position != len(header):
            missing = header[position]
            raise LibertyError(
                f"header differs from {first.file}: {_describe(missing)} at {_where(missing)} is missing here",
                lib.file, lib.line)
        for position, cell in cells:
            name = cell.name
            if name in owner:
                raise LibertyError(f"cell {name} is also in {_where(owner[name])}", cell.file, cell.line)
            owner[name] = cell
            slots[position].append(cell)
    statements: list = []
    for position, cells in enumerate(slots):
        statements.extend(cells)
        if position < len(header):
            statements.append(header[position])
    out = Group._raw(first.type, first.args, statements, first.line)
    out.file = first.file
    return out


# SUBSET

def subset(lib: Group, names: list[str]) -> Group:
    """The library with only the named cells, in the library's order."""
    wanted = list(dict.fromkeys(names))
    present = {s.name for s in lib.statements if type(s) is Group and s.type == "cell"}
    missing = [n for n in wanted if n not in present]
    if missing:
        raise LibertyError(f"no cell {', '.join(missing)} in library {lib.name}", lib.file, lib.line)
    if not wanted:
        raise LibertyError("subset names no cell", lib.file, lib.line)
    keep = set(wanted)
    out = Group._raw(lib.type, lib.args,
                     [s for s in lib.statements
                      if not (type(s) is Group and s.type == "cell") or s.name in keep], lib.line)
    out.file = lib.file
    return out


# EDIT

_STEP_RE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*(?:\(\s*([^()]*?)\s*\))?\s*((?:\[[^\[\]]*\]\s*)*)\s*")
_SELECTOR_RE = re.compile(r"\[([^\[\]]*)\]")


def _path_steps(path: str) -> list[str]:
    steps, depth, quoted, current = [], 0, False, []
    for ch in path:
        if ch == '"':
            quoted = not quoted
        elif not quoted and ch in "([":
            depth += 1
        elif not quoted and ch in ")]":
            depth -= 1
        if ch == "/" and depth == 0 and not quoted:
            steps.append("".join(current))
            current = []
        else:
            current.append(ch)
    steps.append("".join(current))
    return [s for s in steps if s.strip()]


def _matches(value, wanted: str) -> bool:
    if value is None:
        return wanted == ""
    if isinstance(value, list):
        value = ", ".join(str(v) for v in value)
    text = str(value)
    if is_number(text.strip()) and is_number(wanted.strip()):
        return float(text) == float(wanted)
    return text == wanted


def resolve(lib: Group, path: str) -> list[Group]:
    """The chain of groups from the library to the group named by ``path``.

    A path is steps separated by '/': ``cell (NAME)``, ``pin (A)``, ``timing``,
    and selectors after a step, ``[related_pin=CLK, timing_type=setup_rising]``
    (attribute values) or ``[2]`` (the second of the groups matched so far).
    An empty path is the library.  Every step must match exactly one group.
    """
    chain = [lib]
    for step in _path_steps(path):
        m = _STEP_RE.fullmatch(step)
        if not m:
            raise LibertyError(f"bad path step {step.strip()!r} in {path!r}")
        kind, name, selectors = m.group(1), m.group(2), m.group(3)
        here = chain[-1]
        found = [g for g in here.groups(kind)
                 if name is None or g.name == name.strip().strip('"')]
        for selector in _SELECTOR_RE.findall(selectors):
            selector = selector.strip()
            if selector.isdigit():
                number = int(selector)
                if not 1 <= number <= len(found):
                    raise LibertyError(f"path step {step.strip()!r}: [{number}] but {len(found)} groups match",
                                       here.file, here.line)
                found = [found[number - 1]]
                continue
            for condition in selector.split(","):
                if "=" not in condition:
                    raise LibertyError(f"bad selector [{selector}] in {path!r} (want name=value or a number)")
                key, wanted = (x.strip() for x in condition.split("=", 1))
                found = [g for g in found if _matches(g.get(key), wanted.strip('"'))]
        if len(found) != 1:
            if not found:
                raise LibertyError(f"path step {step.strip()!r} matches no group in "
                                   f"{_describe(here)}", here.file, here.line)
            lines = ", ".join(str(g.line) for g in found)
            raise LibertyError(f"path step {step.strip()!r} matches {len(found)} groups (lines {lines}); "
                               f"add a selector", here.file, here.line)
        chain.append(found[0])
    return chain


def _attribute_from_text(name: str, text: str) -> Attribute:
    """NAME : TEXT ; or NAME TEXT ; when TEXT is parenthesised, read by the
    Liberty grammar so that numbers, words and quoted strings keep their kinds."""
    body = text.strip()
    statement = f"{name} {body} ;" if body.startswith("(") else f"{name} : {body} ;"
    try:
        holder = parse(f"library (edit) {{\n{statement}\n}}\n", filename="<edit value>", check=False)
    except LibertyError as e:
        raise LibertyError(f"bad value for {name}: {text!r} ({e.message})") from None
    attributes = holder.attributes()
    if len(attributes) != 1 or holder.groups():
        raise LibertyError(f"bad value for {name}: {text!r}")
    attribute = attributes[0]
    attribute.line = None
    attribute.file = None
    for v in attribute.values:
        v.line = None
    return attribute


def edit(lib: Group, path: str, set_attribute: tuple[str, str] | None = None,
         delete: str | None = None) -> Group:
    """A copy of the library with one attribute set (``(name, text)``; text as
    it would stand after ``name :``, or a parenthesised list for a complex
    attribute) or every attribute ``delete`` removed, in the group at ``path``.
    Groups off the path are shared with the input, which is not changed.
    The result's tables are checked again."""
    if (set_attribute is None) == (delete is None):
        raise LibertyError("edit needs exactly one of set and delete")
    chain = resolve(lib, path)
    copies = []
    for g in chain:
        c = Group._raw(g.type, list(g.args), list(g.statements), g.line)
        c.file = g.file
        copies.append(c)
    for parent, child, original in zip(copies, copies[1:], chain[1:]):
        parent.statements = [child if s is original else s for s in parent.statements]
    target = copies[-1]
    if set_attribute is not None:
        name, text = set_attribute
        new = _attribute_from_text(name, text)
        present = target.attributes(name)
        if len(present) > 1:
            lines = ", ".join(str(a.line) for a in present)
            raise LibertyError(f"{name} appears {len(present)} times in {_describe(target)} "
                               f"(lines {lines}); delete it and set it once", target.file, target.line)
        target.set(name, new)
    else:
        if target.delete(delete) == 0:
            raise LibertyError(f"no attribute {delete} in {_describe(target)}",
                               target.file, target.line)
    # An edited template can change any table that uses it; any other edit
    # only the tables at and below the edited group.
    if target.type.endswith("_template") or target is copies[0]:
        check_tables(copies[0])
    else:
        check_tables(copies[0], within=target)
    return copies[0]


# OUTPUT

def write_atomic(lib: Group, path: str | os.PathLike, comment: str | None = None) -> None:
    """Write the library to a temporary file beside ``path`` and move it in,
    so that a failure leaves any earlier file as it was."""
    path = Path(path)
    if path.is_dir():
        raise LibertyError(f"output {path} is a folder; give a file name")
    text = dumps(lib, comment=comment)
    mode = _mode(path, 0o666)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    except OSError as e:
        raise LibertyError(f"cannot write {path}: {e.strerror or e}") from None
    try:
        with os.fdopen(handle, "w", encoding="utf-8", errors="surrogateescape", newline="") as f:
            f.write(text)
        # mkstemp makes the file 0600.
        os.chmod(temporary, mode)
        os.replace(temporary, path)
    except OSError as e:
        raise LibertyError(f"cannot write {path}: {e.strerror or e}") from None
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def _mode(path: Path, full: int) -> int:
    """Permission bits for a new ``path``: those of the file or folder it
    replaces, else ``full`` less the umask, as open() and mkdir() give."""
    try:
        return stat.S_IMODE(path.stat().st_mode)
    except OSError:
        pass
    # os.umask can only be read by setting it, so it is set back at once.
    mask = os.umask(0o022)
    os.umask(mask)
    return full & ~mask


def read_inputs(paths: list[str | os.PathLike]) -> list[Group]:
    """Read each file, or the cell files of a split folder given alone."""
    if len(paths) == 1 and Path(paths[0]).is_dir():
        paths = read_split(paths[0])
    return [read(p) for p in paths]
