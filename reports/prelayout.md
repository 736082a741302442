# Pre-layout estimate

Made by `make prelayout` at 21d08a6dee+changes, 2026-12-20 08:38 UTC.

A plain netlist has no source/drain geometry and no wiring. Before it is simulated, the bench writes an estimated netlist (build/CORNER/CELL.spice) that adds both: AD, AS, PD and PS on every transistor from the class of each terminal, and a capacitor from every signal net to ground from a linear model of the net's terminals. Both are fitted by least squares on the kit's extracted layouts (signoff extract) of the training cells below, which are latches, clock gates and combinational cells. No flip-flop is in any cell set.

## Terminal classes and wiring terms

| Class | Terminal |
|---|---|
| supply | on VPWR or VGND |
| series | on a net with two diffusions of one polarity, no gate and no port (a shared diffusion with no contact) |
| contacted_1 | the only diffusion of its polarity on its net |
| contacted_2 | one of two diffusions of its polarity on its net |
| contacted_many | one of three or more |

Area is length x width, and perimeter is a x width + b, per class and polarity. A series net gets no wire. The wiring terms are counts over the net: gate terminals (gates), source and drain terminals (diffusions), whether it is a port (port), and the number of channel-connected stages it touches (stages). A prediction below zero is written as no capacitor.

## Cell sets

- drive1 training (49 cells): dlclkp_1, dlrbn_1, dlrbp_1, dlrtn_1, dlrtp_1, sdlclkp_1, lpflow_inputisolatch_1, inv_1, buf_1, clkbuf_1, clkinv_1, nand2_1, nand3_1, nor2_1, nor3_1, and2_1, or2_1, a21oi_1, o21ai_1, a21o_1, o21a_1, a22oi_1, a22o_1, a31oi_1, o31ai_1, a211oi_1, o211ai_1, a221oi_1, mux2_1, mux4_1, xor2_1, xnor2_1, xor3_1, maj3_1, fa_1, nand2b_1, and3b_1, a2bb2o_1, a21bo_1, ebufn_1, einvn_1, dlygate4sd1_1, and4_1, nand4_1, a41o_1, a32o_1, a311o_1, a2111o_1, a222oi_1
- all training (72 cells): drive1 and dlclkp_2, dlclkp_4, dlrbn_2, dlrbp_2, dlrtn_2, dlrtn_4, dlrtp_2, dlrtp_4, dlxtn_2, dlxtn_4, dlxbn_2, sdlclkp_2, sdlclkp_4, inv_2, buf_2, nand2_2, nor2_2, a21oi_2, o21ai_2, mux2_2, xor2_2, and2_2, or2_2
- validation (19 cells, in no fit): dlxtn_1, dlxtp_1, dlxbn_1, dlxbp_1, mux2i_1, xnor3_1, ha_1, nor2b_1, or3b_1, o2bb2a_1, o21ba_1, einvp_1, clkdlybuf4s15_1, or4_1, nor4_1, o41a_1, o32a_1, o311a_1, o2111a_1
- latch pairs for the bench, all four latches from the validation set: dlxtn_1 into dlxtp_1; dlxbn_1 into dlxbp_1

## Variants and the choice

Each variant is a training set and a set of wiring terms. Per-net errors are estimated minus extracted total capacitance (coupling counted to ground). The latch pairs run through the constraint bench on the kit's 3 by 3 points (four tables) and the clock-to-Q bench on 3 by 3 points, from the estimated netlists and from the extracted ones; the figure is the median of |estimated - extracted| / |extracted|, averaged over the two pairs.

| Variant | Nets | Training rms (fF) | Leave-one-cell-out rms (fF) | Validation rms (fF) | Validation median abs (fF) | Latch constraints (%) | Latch delays and slews (%) |
|---|---|---|---|---|---|---|---|
| drive1_counts | constant, gates, diffusions, port | 0.221 | 0.234 | 0.221 | 0.088 | 6.36 | 1.62 |
| drive1_stages | constant, gates, diffusions, port, stages | 0.220 | 0.239 | 0.221 | 0.084 | 6.30 | 1.00 |
| drive1_stages_squared | constant, gates, diffusions, port, stages, stages_squared | 0.219 | 0.240 | 0.218 | 0.085 | 6.81 | 1.49 |
| all_counts | constant, gates, diffusions, port | 0.270 | 0.278 | 0.210 | 0.099 | 6.41 | 1.46 |
| all_stages | constant, gates, diffusions, port, stages | 0.244 | 0.255 | 0.229 | 0.084 | 6.26 | 1.35 |
| all_stages_squared | constant, gates, diffusions, port, stages, stages_squared | 0.241 | 0.254 | 0.227 | 0.093 | 6.74 | 1.23 |

The rule: among the variants whose validation rms is within 1.2 times the lowest, take the one with the lowest latch constraint median, then the lowest delay median. It chose **all_stages**. No kit flop figure enters the rule.

The next under the rule is drive1_stages, 0.038 points of latch constraint median behind.

## Coefficients

Written to cells/prelayout.toml (estimate digest 2b48a2e1cad2).

| Wiring term | Coefficient (fF) |
|---|---|
| constant | -0.1271 |
| gates | 0.1099 |
| diffusions | 0.09418 |
| port | 0.01557 |
| stages | 0.3528 |

| Polarity | Class | Length (um) | Perimeter per width | Perimeter (um) |
|---|---|---|---|---|
| n | contacted_1 | 0.2716 | 2.067 | 0.5053 |
| n | contacted_2 | 0.1708 | 1.064 | 0.3409 |
| n | contacted_many | 0.1874 | 0.9542 | 0.5458 |
| n | series | 0.1511 | 0.6064 | 0.5372 |
| n | supply | 0.2111 | 1.718 | 0.1783 |
| p | contacted_1 | 0.2694 | 2.062 | 0.4851 |
| p | contacted_2 | 0.1692 | 0.9753 | 0.4221 |
| p | contacted_many | 0.1829 | 1.068 | 0.501 |
| p | series | 0.1664 | 0.9298 | 0.4025 |
| p | supply | 0.2023 | 1.24 | 0.4788 |

## Per-net error of the chosen variant

| Cells | Nets | rms (fF) | Median abs (fF) | Mean (fF) | Largest abs (fF) |
|---|---|---|---|---|---|
| training | 475 | 0.244 | 0.100 | +0.000 | 1.600 |
| validation | 136 | 0.229 | 0.084 | +0.024 | 1.101 |

Diffusion per net and polarity (supplies left out), estimated against extracted:

| Cells | Net sides | Area, median abs error (%) | Perimeter, median abs error (%) | Area, mean error (%) |
|---|---|---|---|---|
| training | 690 | 8.4 | 3.9 | +4.0 |
| validation | 195 | 4.5 | 1.6 | +0.4 |

## Latch pairs, estimated against extracted

| Variant | Pair | Constraint entries | Constraint median (%) | Constraint mean error (ps) | Delay and slew entries | Delay and slew median (%) | Delay and slew mean error (ps) |
|---|---|---|---|---|---|---|---|
| drive1_counts | latchpair_dlxbn_1_dlxbp_1 | 36 | 6.8 | -0.43 | 36 | 2.1 | -6.29 |
| drive1_counts | latchpair_dlxtn_1_dlxtp_1 | 36 | 5.9 | -1.56 | 36 | 1.1 | -6.06 |
| drive1_stages | latchpair_dlxbn_1_dlxbp_1 | 36 | 6.7 | -0.24 | 36 | 0.9 | -5.22 |
| drive1_stages | latchpair_dlxtn_1_dlxtp_1 | 36 | 5.9 | -1.41 | 36 | 1.1 | -5.13 |
| drive1_stages_squared | latchpair_dlxbn_1_dlxbp_1 | 36 | 7.2 | -0.37 | 36 | 2.0 | -5.92 |
| drive1_stages_squared | latchpair_dlxtn_1_dlxtp_1 | 36 | 6.5 | -1.33 | 36 | 1.0 | -5.18 |
| all_counts | latchpair_dlxbn_1_dlxbp_1 | 36 | 6.6 | -0.28 | 36 | 2.0 | -10.79 |
| all_counts | latchpair_dlxtn_1_dlxtp_1 | 36 | 6.2 | -1.03 | 36 | 1.0 | -9.36 |
| all_stages | latchpair_dlxbn_1_dlxbp_1 | 36 | 6.7 | +0.55 | 36 | 1.0 | -5.30 |
| all_stages | latchpair_dlxtn_1_dlxtp_1 | 36 | 5.9 | -0.50 | 36 | 1.7 | -4.77 |
| all_stages_squared | latchpair_dlxbn_1_dlxbp_1 | 36 | 6.9 | +0.34 | 36 | 0.9 | -6.10 |
| all_stages_squared | latchpair_dlxtn_1_dlxtp_1 | 36 | 6.5 | -0.37 | 36 | 1.6 | -4.53 |

## Diagnosis: the gated kit flops' own extracted nets

The chosen estimate against each net's extracted total on the two kit flops that the kit-median gate judges. These nets were in no fit and in no choice. Clock nets are those driven by a stage whose only input is CLK, and by a stage whose only input is one of those.

sky130_fd_sc_hd__dfxtp_1: 10 nets, rms 0.409 fF, mean -0.092 fF.

| Net | Clock net | Estimated (fF) | Extracted (fF) | Error (fF) |
|---|---|---|---|---|
| a_27_47# | yes | 2.132 | 2.950 | -0.819 |
| a_193_47# | yes | 1.559 | 2.430 | -0.871 |
| a_1059_315# |  | 1.559 | 1.207 | +0.352 |
| a_466_413# |  | 1.175 | 1.096 | +0.079 |
| a_891_413# |  | 1.175 | 1.045 | +0.130 |
| a_634_159# |  | 1.175 | 0.964 | +0.211 |
| D |  | 0.461 | 0.627 | -0.166 |
| CLK |  | 0.461 | 0.493 | -0.032 |
| a_381_47# |  | 0.602 | 0.462 | +0.140 |
| Q |  | 0.430 | 0.374 | +0.056 |

sky130_fd_sc_hd__edfxtp_1: 12 nets, rms 0.743 fF, mean -0.352 fF.

| Net | Clock net | Estimated (fF) | Extracted (fF) | Error (fF) |
|---|---|---|---|---|
| a_27_47# | yes | 2.132 | 3.615 | -1.483 |
| a_193_47# | yes | 1.559 | 3.185 | -1.626 |
| a_791_264# |  | 1.559 | 2.457 | -0.898 |
| a_299_47# |  | 0.791 | 1.661 | -0.871 |
| a_1150_159# |  | 1.559 | 1.428 | +0.131 |
| a_1591_413# |  | 1.747 | 1.361 | +0.386 |
| a_986_413# |  | 1.175 | 1.132 | +0.043 |
| a_423_343# |  | 0.987 | 1.022 | -0.035 |
| DE |  | 1.034 | 0.861 | +0.173 |
| D |  | 0.461 | 0.530 | -0.069 |
| CLK |  | 0.461 | 0.492 | -0.031 |
| Q |  | 0.430 | 0.371 | +0.059 |

