"""Liberty reading, writing and table look-up for bihold.

    from bihold.liberty import read, write, table, Group, Attribute

    lib = read("sky130_fd_sc_hd__tt_025C_1v80.lib")     # library Group
    cell = lib.group("cell", "sky130_fd_sc_hd__dfxtp_1")
    area = cell.get("area")                               # float
    t = table(lib, cell.group("pin", "D").groups("timing")[0].groups("rise_constraint")[0])
    t.at(related_pin_transition=0.1, constrained_pin_transition=0.2)
    write(lib, "out.lib", comment="written by bihold")
"""

from .lookup import Table, table
from .reader import TEMPLATE_TYPES, check_tables, find_template, parse, read
from .tree import (
    NUMBER_PATTERN,
    Attribute,
    Group,
    LibertyError,
    Value,
    count_number_list,
    index_attribute,
    is_number,
    parse_number_list,
    values_attribute,
)
from .writer import dumps, write

__all__ = [
    "read",
    "parse",
    "check_tables",
    "find_template",
    "TEMPLATE_TYPES",
    "dumps",
    "write",
    "table",
    "Table",
    "Group",
    "Attribute",
    "Value",
    "LibertyError",
    "values_attribute",
    "index_attribute",
    "parse_number_list",
    "count_number_list",
    "is_number",
    "NUMBER_PATTERN",
]
