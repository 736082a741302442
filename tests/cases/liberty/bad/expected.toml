# Each line below was found by reading the case file itself (grep -n, or
# its line count for a truncated file), not from the reader's output.
# words is a phrase the error message must contain.

[truncated_in_group]
file = "truncated_in_group.lib"
line = 319  # last line, inside pin ("Q")
words = "unexpected end of file"

[truncated_in_string]
file = "truncated_in_string.lib"
line = 171  # last line, no closing quote and no newline
words = "unterminated quoted string"

[truncated_after_backslash]
file = "truncated_after_backslash.lib"
line = 193  # last line, the backslash is the last byte
words = "continuation backslash"

[extra_brace]
file = "extra_brace.lib"
# The extra '}' on line 122 closes cell bh_inv_1, so pin Y (line 123) stands
# at library level, where a pin may not.
line = 122
words = "probably by an extra '}'"

[missing_brace]
file = "missing_brace.lib"
# Cell bh_inv_1 lost its '}', so cell bh_dff_1 (line 204) is read inside it.
line = 204
words = "a '}' is probably missing before it"

[missing_brace_in_pin]
file = "missing_brace_in_pin.lib"
# Pin A of bh_inv_1 lost its '}', so pin Y (line 121) is read inside it; the
# cell bh_dff_1 (line 204) is read inside bh_inv_1 too, but later in the file.
line = 121
words = "a '}' is probably missing before it"

[bad_number_letter_o]
file = "bad_number_letter_o.lib"
line = 161
words = "bad number '0.05O8'"

[bad_number_underscore]
file = "bad_number_underscore.lib"
line = 291
words = "bad number '0.05_08'"

[bad_number_plus]
file = "bad_number_plus.lib"
line = 291
words = "bad number '+0.0818000000'"

[bad_number_nan]
file = "bad_number_nan.lib"
line = 135
words = "bad number 'nan'"

[short_row]
file = "short_row.lib"
line = 330
words = "row has 6 entries"

[extra_row]
file = "extra_row.lib"
line = 301  # values ( of the table
words = "values has 4 rows"
