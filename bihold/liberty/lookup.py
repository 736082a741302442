from __future__ import annotations

import math
from typing import Any, Mapping

import numpy as np

from .reader import find_template
from .tree import Attribute, Group, LibertyError, Value, parse_number_list

__all__ = ["Table", "table"]


class Table:
    """A table's axes and values.

    ``axes``: {variable name: 1-D numpy array}, in index order (index_1
    first).  ``values``: numpy array shaped (len(index_1), len(index_2), ...);
    shape () for a scalar table.
    """

    def __init__(self, axes: Mapping[str, Any], values: Any,
                 template: str | None = None, file: str | None = None, line: int | None = None):
        self.file = file
        self.line = line
        self.template = template
        self.axes: dict[str, np.ndarray] = {}
        for name, pts in axes.items():
            arr = np.asarray(pts, dtype=float).reshape(-1)
            if arr.size == 0:
                raise self._err(f"axis {name} has no points")
            if not np.all(np.isfinite(arr)):
                raise self._err(f"axis {name} has a non-finite point")
            if arr.size > 1 and not np.all(np.diff(arr) > 0):
                raise self._err(f"axis {name} is not strictly increasing: {arr.tolist()}")
            self.axes[str(name)] = arr
        self.values = np.asarray(values, dtype=float)
        shape = tuple(a.size for a in self.axes.values())
        if self.values.shape != shape:
            raise self._err(f"values shaped {self.values.shape}, axes need {shape}")

    def _err(self, message: str) -> LibertyError:
        return LibertyError(message, self.file, self.line)

    @property
    def variables(self) -> list[str]:
        """Axis variable names in index order."""
        return list(self.axes)

    def at(self, point: Mapping[str, float] | None = None, /, **kwargs: float) -> float:
        """Value at ``point`` ({variable name: value}, or keyword arguments).

        Every axis must be given by name, and no other name.  Inside the grid
        the result is (bi)linear interpolation; outside it, linear
        extrapolation from the two nearest points of each axis.  An axis with
        a single point is constant along that variable.
        """
        p: dict[str, float] = dict(point) if point is not None else {}
        both = set(p) & set(kwargs)
        if both:
            raise self._err(f"variable given twice: {', '.join(sorted(both))}")
        p.update(kwargs)
        unknown = [k for k in p if k not in self.axes]
        if unknown:
            raise self._err(
                f"unknown variable {', '.join(unknown)}; the table's variables are "
                f"{', '.join(self.axes) or '(none: scalar table)'}")
        missing = [k for k in self.axes if k not in p]
        if missing:
            raise self._err(f"missing variable {', '.join(missing)}")
        result: Any = self.values
        for name, pts in self.axes.items():
            x = float(p[name])
            if not math.isfinite(x):
                raise self._err(f"{name} = {x!r} is not finite")
            n = pts.size
            if n == 1:
                result = result[0]
                continue
            i = int(np.searchsorted(pts, x, side="right")) - 1
            i = min(max(i, 0), n - 2)
            x0, x1 = pts[i], pts[i + 1]
            t = (x - x0) / (x1 - x0)
            result = (1.0 - t) * result[i] + t * result[i + 1]
        return float(result)

    def __repr__(self) -> str:
        axes = ", ".join(f"{k}[{v.size}]" for k, v in self.axes.items())
        return f"<Table {self.template}: {axes}>"


def _index_points(g: Group) -> dict[int, tuple[list[float], Attribute]]:
    out = {}
    for a in g.attributes():
        if a.name.startswith("index_") and a.name[6:].isdigit():
            n = int(a.name[6:])
            if not a.is_complex or len(a.values) != 1 or a.values[0].kind != Value.STRING:
                raise LibertyError(f"{a.name} must be {a.name} (\"n, n, ...\")", a.file, a.line)
            out[n] = (parse_number_list(a.values[0].text, a.file, a.values[0].line), a)
    return out


def table(library: Group, group: Group) -> Table:
    """The Table of a table group (cell_rise, rise_constraint, ...).

    The template is the library's lu_table_template (then power_lut_template,
    then any other ``*_template``) named by the group's argument; ``scalar``
    without such a template is a table with no axis.  The group's own
    index_N override the template's.
    """
    name = group.name
    where = f"{group.type} ({name})"
    tmpl = find_template(library, name) if name is not None else None
    if tmpl is None:
        if name == "scalar":
            variables: list[str] = []
            tindex: dict = {}
        else:
            raise LibertyError(f"{where}: template {name!r} not found in library "
                               f"{library.name}", group.file, group.line)
    else:
        variables = []
        k = 1
        while True:
            v = tmpl.get(f"variable_{k}")
            if v is None:
                break
            variables.append(str(v))
            k += 1
        extra = [a.name for a in tmpl.attributes() if a.name.startswith("variable_")
                 and a.name[9:].isdigit() and int(a.name[9:]) > len(variables)]
        if extra:
            raise LibertyError(f"template {name}: {extra[0]} without the variables before it",
                               tmpl.file, tmpl.line)
        if len(set(variables)) != len(variables):
            raise LibertyError(f"template {name} repeats a variable: {variables}", tmpl.file, tmpl.line)
        tindex = _index_points(tmpl)
    own = _index_points(group)
    index = dict(tindex)
    index.update(own)
    axes: dict[str, list[float]] = {}
    for k, var in enumerate(variables, start=1):
        if k not in index:
            raise LibertyError(f"{where}: no index_{k} for {var} in the table or its template",
                               group.file, group.line)
        axes[var] = index[k][0]
    beyond = [k for k in index if k > len(variables)]
    if beyond:
        a = index[beyond[0]][1]
        raise LibertyError(f"{where}: index_{beyond[0]} but template {name} has "
                           f"{len(variables)} variable(s)", a.file, a.line)
    vattr = group.attribute("values")
    if vattr is None:
        raise LibertyError(f"{where}: no values", group.file, group.line)
    rows = []
    for v in vattr.values:
        if v.kind == Value.STRING:
            rows.append(parse_number_list(v.text, vattr.file, v.line))
        elif v.kind == Value.NUMBER:
            rows.append([float(v.text)])  # values (0);
        else:
            raise LibertyError(f"{where}: bad values entry {v.text!r}", vattr.file, v.line)
    lengths = [len(p) for p in axes.values()]
    flat = [x for r in rows for x in r]
    per_row = lengths[-1] if lengths else 1
    n_rows = int(np.prod(lengths[:-1])) if len(lengths) > 1 else 1
    if any(len(r) != per_row for r in rows) or len(rows) != n_rows:
        raise LibertyError(f"{where}: values are {len(rows)} rows of "
                           f"{sorted(set(len(r) for r in rows))} entries, "
                           f"axes {dict(zip(axes, lengths))} need {n_rows} rows of {per_row}",
                           vattr.file, vattr.line)
    values = np.array(flat, dtype=float).reshape(tuple(lengths))
    return Table(axes, values, template=name, file=group.file, line=group.line)
