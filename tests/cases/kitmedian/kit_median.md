# Gated kit flops against the kit's tables

Made by `make kitmedian` at 0000000000, a test case.

An opening paragraph that must stay as it is.

## sky130_fd_sc_hd__dfxtp_1

| Netlist | Role |
|---|---|
| estimated | gate |

### By table

A subsection that must stay as it is.

## Minimum pulse width of sky130_fd_sc_hd__dfxtp_1 (diagnosis)

Made by an earlier run.

An earlier paragraph that must go.

| Pulse | Kit table | CLK slew (ns) |
|---|---|---|
| high | rise_constraint | 0.01 |

## sky130_fd_sc_hd__edfxtp_1

A last section that must stay as it is.
