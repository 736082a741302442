import sys
from pathlib import Path

HERE = Path(__file__).parent


def place(text: str, anchor: str) -> int:
    count = text.count(anchor)
    if count != 1:
        raise ValueError(f"{anchor!r} appears {count} times in base.lib, not once")
    return text.index(anchor)


def replace_once(text: str, old: str, new: str) -> str:
    start = place(text, old)
    return text[:start] + new + text[start + len(old):]


def end_after(text: str, anchor: str) -> str:
    return text[: place(text, anchor) + len(anchor)]


# ANCHORS IN BASE.LIB
INVERTER_FALL_ROW_4 = '"0.0410392545, 0.0475194072, 0.0598120404, 0.0844733782,'
INVERTER_RISE_ROW_3_START = '"0.0428976852, 0.0496258963, 0.06'
INVERTER_RISE_TRANSITION_ROW_2 = (
    '"0.0257562305, 0.0322843688, 0.0483435682, 0.0884666235, 0.1894196664, 0.4451138343, 1.0943055714", \\')
INVERTER_FALL_POWER_ROW_7 = '"0.0094027500, 0.0094070400, 0.0094179850,'
SETUP_RISE_ROW_2 = '"0.0326600000, 0.0818000000, 0.2204000000"'
HOLD_FALL_ROW_3 = '"-0.0286700000, -0.0899000000, -0.2626000000");'
FLOP_FALL_ROW_3 = '0.3333214043, 0.3847286813, 0.5049153858, 0.7939060653"'
FLOP_Q_START = '''        pin ("Q") {
            direction : "output";
            function : "IQ";
'''

# CHANGES (name, what changed, edit)
CHANGES = [
    ("truncated_in_group", "the file ends inside pin Q of bh_dff_1",
     lambda text: end_after(text, FLOP_Q_START)),
    ("truncated_in_string", "the file ends inside a quoted row of cell_rise of bh_inv_1",
     lambda text: end_after(text, INVERTER_RISE_ROW_3_START)),
    ("truncated_after_backslash", "the file ends at a continuation backslash in rise_transition of bh_inv_1",
     lambda text: end_after(text, INVERTER_RISE_TRANSITION_ROW_2)),
    ("extra_brace", "one '}' added in bh_inv_1 between pin A and pin Y",
     lambda text: replace_once(text, '        pin ("Y") {', '        }\n        pin ("Y") {')),
    ("missing_brace", "the '}' closing cell bh_inv_1 removed",
     lambda text: replace_once(text, '    }\n    cell ("bh_dff_1") {', '    cell ("bh_dff_1") {')),
    ("missing_brace_in_pin", "the '}' closing pin A of bh_inv_1 removed",
     lambda text: replace_once(text, '            rise_capacitance : 0.0024300000;\n        }\n        pin ("Y") {',
                               '            rise_capacitance : 0.0024300000;\n        pin ("Y") {')),
    ("bad_number_letter_o", "0.05O8 (letter O) in row 4 of cell_fall of bh_inv_1",
     lambda text: replace_once(text, INVERTER_FALL_ROW_4, INVERTER_FALL_ROW_4.replace("0.0598120404", "0.05O8"))),
    ("bad_number_underscore", "0.05_08 in row 2 of the setup rise_constraint of bh_dff_1",
     lambda text: replace_once(text, SETUP_RISE_ROW_2, SETUP_RISE_ROW_2.replace("0.0818000000", "0.05_08"))),
    ("bad_number_plus", "+0.0818000000 (a leading plus) in row 2 of the setup rise_constraint of bh_dff_1",
     lambda text: replace_once(text, SETUP_RISE_ROW_2, SETUP_RISE_ROW_2.replace("0.0818000000", "+0.0818000000"))),
    ("bad_number_nan", "nan in row 7 of fall_power of bh_inv_1",
     lambda text: replace_once(text, INVERTER_FALL_POWER_ROW_7, INVERTER_FALL_POWER_ROW_7.replace("0.0094070400", "nan"))),
    ("short_row", "the last entry of row 3 of cell_fall of bh_dff_1 removed",
     lambda text: replace_once(text, FLOP_FALL_ROW_3, FLOP_FALL_ROW_3.replace(", 0.7939060653", ""))),
    ("extra_row", "a fourth row added to the hold fall_constraint of bh_dff_1, whose index_1 has three points",
     lambda text: replace_once(text, HOLD_FALL_ROW_3, HOLD_FALL_ROW_3[:-2] + ', \\\n'
                               + ' ' * 24 + '"-0.0117500000, -0.0612000000, -0.2031000000");')),
]

# Library for merge, beside base.lib: same header, other cell names.
PARTNER = ("partner", "every cell renamed (bh_inv_1 to bh_inv_2, bh_dff_1 to bh_dff_2) for merge",
           lambda text: replace_once(replace_once(text, 'cell ("bh_inv_1")', 'cell ("bh_inv_2")'),
                                     'cell ("bh_dff_1")', 'cell ("bh_dff_2")'))


def files(base: str) -> dict[str, str]:
    """{file name: text} of every case and of the partner library."""
    out = {}
    for name, change, edit in CHANGES + [PARTNER]:
        out[f"{name}.lib"] = f"/* Written by make_cases.py from base.lib: {change}. */\n" + edit(base)
    return out


def main() -> int:
    base = (HERE / "base.lib").read_text(encoding="utf-8")
    for name, text in files(base).items():
        (HERE / name).write_text(text, encoding="utf-8")
        print(f"wrote {HERE / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
