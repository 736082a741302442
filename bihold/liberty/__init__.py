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

# The verbs load on use (``from bihold.liberty.verbs import merge``, and
# likewise .diff, .scale and .roundtrip), so that reading a library does not
# import them.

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
