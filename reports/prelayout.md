# Pre-layout estimate

Made by `make prelayout` at 06ace47d1c+changes, 2026-12-20 17:43 UTC.

A plain netlist has no source/drain geometry and no wiring. Before it is simulated, the bench writes an estimated netlist (build/CORNER/CELL.spice) that adds both: AD, AS, PD and PS on every transistor from the class of each terminal, and a capacitor from every signal net to ground from a linear model of the net's terminals and of its place among the cell's storage loops. Both are fitted by least squares on the kit's extracted layouts (signoff extract) of the training cells below: latches, clock gates, combinational cells and the kit's flip-flops with set, reset or both. No cell of the gated flops' cores (the dfxtp, dfxbp, edfxtp, edfxbp, sdfxtp, sdfxbp, sedfxtp and sedfxbp families) is in any set.

## Terminal classes and wiring terms

| Class | Terminal |
|---|---|
| supply | on VPWR or VGND |
| series | on a net with two diffusions of one polarity, no gate and no port (a shared diffusion with no contact) |
| contacted_1 | the only diffusion of its polarity on its net |
| contacted_2 | one of two diffusions of its polarity on its net |
| contacted_many | one of three or more |

Area is length x width, and perimeter is a x width + b, per class and polarity. A series net gets no wire. A prediction below zero is written as no capacitor.

| Wiring term | Value on a net |
|---|---|
| constant | 1 |
| gates | gate terminals |
| diffusions | source and drain terminals |
| port | 1 on a port |
| stages | channel-connected stages it touches |
| reach | devices in the storage-loop rule's stages it touches, through a gate or a channel |
| clock, setreset | 1 on a marked net of that kind |
| clock_reach, setreset_reach | reach on a marked net of that kind |

Storage loops are found from the netlist alone (bihold/char/loops.py). A transmission gate with a side on no gate belongs to its logic stage, the others are stages of their own, directed in rounds from the nets already driven, and a storage loop is a pair of stages that lead to each other. A net is marked when it controls access devices of two or more loops. It is of the set/reset kind when one of those devices has a supply on its channel, and of the clock kind otherwise. Both rules and the core rule below were written before the first fit.

## Cell sets and cores

- drive1 training (63 cells): dlclkp_1, dlrbn_1, dlrbp_1, dlrtn_1, dlrtp_1, sdlclkp_1, lpflow_inputisolatch_1, inv_1, buf_1, clkbuf_1, clkinv_1, nand2_1, nand3_1, nor2_1, nor3_1, and2_1, or2_1, a21oi_1, o21ai_1, a21o_1, o21a_1, a22oi_1, a22o_1, a31oi_1, o31ai_1, a211oi_1, o211ai_1, a221oi_1, mux2_1, mux4_1, xor2_1, xnor2_1, xor3_1, maj3_1, fa_1, nand2b_1, and3b_1, a2bb2o_1, a21bo_1, ebufn_1, einvn_1, dlygate4sd1_1, and4_1, nand4_1, a41o_1, a32o_1, a311o_1, a2111o_1, a222oi_1, dfbbn_1, dfbbp_1, dfrbp_1, dfrtn_1, dfrtp_1, dfsbp_1, dfstp_1, sdfbbn_1, sdfbbp_1, sdfrbp_1, sdfrtn_1, sdfrtp_1, sdfsbp_1, sdfstp_1
- all training (100 cells): drive1 and dlclkp_2, dlclkp_4, dlrbn_2, dlrbp_2, dlrtn_2, dlrtn_4, dlrtp_2, dlrtp_4, dlxtn_2, dlxtn_4, dlxbn_2, sdlclkp_2, sdlclkp_4, inv_2, buf_2, nand2_2, nor2_2, a21oi_2, o21ai_2, mux2_2, xor2_2, and2_2, or2_2, dfbbn_2, dfrbp_2, dfrtp_2, dfrtp_4, dfsbp_2, dfstp_2, dfstp_4, sdfbbn_2, sdfrbp_2, sdfrtp_2, sdfrtp_4, sdfsbp_2, sdfstp_2, sdfstp_4
- validation cells (19, in no fit): dlxtn_1, dlxtp_1, dlxbn_1, dlxbp_1, mux2i_1, xnor3_1, ha_1, nor2b_1, or3b_1, o2bb2a_1, o21ba_1, einvp_1, clkdlybuf4s15_1, or4_1, nor4_1, o41a_1, o32a_1, o311a_1, o2111a_1
- flops: each core is held out of the fit in turn (leave one core out), and its flops are estimated by the fit on the rest. A flop's core is the set of its inputs other than its clock.

| Core | Flops |
|---|---|
| dfbb | dfbbn_1, dfbbn_2, dfbbp_1 |
| dfr | dfrbp_1, dfrbp_2, dfrtn_1, dfrtp_1, dfrtp_2, dfrtp_4 |
| dfs | dfsbp_1, dfsbp_2, dfstp_1, dfstp_2, dfstp_4 |
| sdfbb | sdfbbn_1, sdfbbn_2, sdfbbp_1 |
| sdfr | sdfrbp_1, sdfrbp_2, sdfrtn_1, sdfrtp_1, sdfrtp_2, sdfrtp_4 |
| sdfs | sdfsbp_1, sdfsbp_2, sdfstp_1, sdfstp_2, sdfstp_4 |

Bench flops, one of each of three held-out cores: dfrtp_1 (dfr), dfstp_1 (dfs), sdfrtp_1 (sdfr), with RESET_B at 1, SET_B at 1, SCE at 0, SCD at 0, DE at 1 where the flop has the pin.

## Marked nets

Every flop of both training sets, the gated kit flops and our own cells, with each net's reach.

| Cell | Core | Loops | Marked nets (kind, reach) |
|---|---|---|---|
| dfbbn_1 | dfbb | 2 | SET_B (setreset, 12), a_193_47# (clock, 18), a_27_47# (clock, 20), a_941_21# (setreset, 14) |
| dfbbn_2 | dfbb | 2 | SET_B (setreset, 12), a_193_47# (clock, 18), a_27_47# (clock, 20), a_944_21# (setreset, 14) |
| dfbbp_1 | dfbb | 2 | SET_B (setreset, 12), a_193_47# (clock, 18), a_27_47# (clock, 20), a_942_21# (setreset, 14) |
| dfrbp_1 | dfr | 2 | RESET_B (setreset, 14), a_193_47# (clock, 18), a_27_47# (clock, 20) |
| dfrbp_2 | dfr | 2 | RESET_B (setreset, 14), a_193_47# (clock, 18), a_27_47# (clock, 20) |
| dfrtn_1 | dfr | 2 | RESET_B (setreset, 14), a_193_47# (clock, 18), a_27_47# (clock, 20) |
| dfrtp_1 | dfr | 2 | RESET_B (setreset, 14), a_193_47# (clock, 18), a_27_47# (clock, 20) |
| dfrtp_2 | dfr | 2 | RESET_B (setreset, 14), a_193_47# (clock, 18), a_27_47# (clock, 20) |
| dfrtp_4 | dfr | 2 | RESET_B (setreset, 14), a_193_47# (clock, 18), a_27_47# (clock, 20) |
| dfsbp_1 | dfs | 2 | SET_B (setreset, 14), a_193_47# (clock, 20), a_27_47# (clock, 22) |
| dfsbp_2 | dfs | 2 | SET_B (setreset, 14), a_193_47# (clock, 20), a_27_47# (clock, 22) |
| dfstp_1 | dfs | 2 | SET_B (setreset, 14), a_193_47# (clock, 20), a_27_47# (clock, 22) |
| dfstp_2 | dfs | 2 | SET_B (setreset, 14), a_193_47# (clock, 20), a_27_47# (clock, 22) |
| dfstp_4 | dfs | 2 | SET_B (setreset, 14), a_193_47# (clock, 20), a_27_47# (clock, 22) |
| sdfbbn_1 | sdfbb | 2 | SET_B (setreset, 12), a_1396_21# (setreset, 14), a_193_47# (clock, 24), a_27_47# (clock, 26) |
| sdfbbn_2 | sdfbb | 2 | SET_B (setreset, 12), a_1401_21# (setreset, 14), a_193_47# (clock, 24), a_27_47# (clock, 26) |
| sdfbbp_1 | sdfbb | 2 | SET_B (setreset, 12), a_1400_21# (setreset, 14), a_193_47# (clock, 24), a_27_47# (clock, 26) |
| sdfrbp_1 | sdfr | 2 | RESET_B (setreset, 20), a_193_47# (clock, 24), a_27_47# (clock, 26) |
| sdfrbp_2 | sdfr | 2 | RESET_B (setreset, 20), a_193_47# (clock, 24), a_27_47# (clock, 26) |
| sdfrtn_1 | sdfr | 2 | RESET_B (setreset, 20), a_193_47# (clock, 24), a_27_47# (clock, 26) |
| sdfrtp_1 | sdfr | 2 | RESET_B (setreset, 20), a_193_47# (clock, 24), a_27_47# (clock, 26) |
| sdfrtp_2 | sdfr | 2 | RESET_B (setreset, 20), a_193_47# (clock, 24), a_27_47# (clock, 26) |
| sdfrtp_4 | sdfr | 2 | RESET_B (setreset, 20), a_193_47# (clock, 24), a_27_47# (clock, 26) |
| sdfsbp_1 | sdfs | 2 | SET_B (setreset, 14), a_643_369# (clock, 28), a_809_369# (clock, 26) |
| sdfsbp_2 | sdfs | 2 | SET_B (setreset, 14), a_652_47# (clock, 28), a_818_47# (clock, 26) |
| sdfstp_1 | sdfs | 2 | SET_B (setreset, 14), a_643_369# (clock, 28), a_809_369# (clock, 26) |
| sdfstp_2 | sdfs | 2 | SET_B (setreset, 14), a_643_369# (clock, 28), a_809_369# (clock, 26) |
| sdfstp_4 | sdfs | 2 | SET_B (setreset, 14), a_643_369# (clock, 28), a_809_369# (clock, 26) |
| dfxtp_1 | gated | 2 | a_193_47# (clock, 16), a_27_47# (clock, 18) |
| edfxtp_1 | gated | 2 | a_193_47# (clock, 24), a_27_47# (clock, 26) |
| bh_dff_tg_1 | own | 2 | ckn (clock, 18), ckp (clock, 16) |

Marked nets in the 91 latches, clock gates and combinational cells of the sets: none.

Reach of the marked nets on the held-out cores against our cells:

| Kind | Held-out cores | Our cells | Covered |
|---|---|---|---|
| clock | 18 to 28 | bh_dff_tg_1 ckn 18, bh_dff_tg_1 ckp 16 | no |
| setreset | 12 to 20 | none | yes |

## Variants and the choice

Each variant is a training set and a set of wiring terms. Per-net errors are estimated minus extracted total capacitance (coupling counted to ground). The flop columns are leave one core out: each flop's nets are estimated by the variant fitted without its core. The bench flops run through the constraint bench on the kit's 3 by 3 points (four tables) and the clock-to-Q bench on 3 by 3 points, estimated by the variant fitted without their core and from their extracted layout. The hold and setup columns give the largest |median signed difference| of any table over the bench flops, estimated minus extracted.

| Variant | Training rms (fF) | Flops, core held out, rms (fF) | Clock nets (fF) | Set/reset nets (fF) | Validation cells rms (fF) | Worst hold median (ps) | Worst setup median (ps) | Constraints (%) | Delays and slews (%) |
|---|---|---|---|---|---|---|---|---|---|
| drive1_stages | 0.327 | 0.421 | -1.36 to -0.39 (0.824) | -0.61 to -0.05 (0.449) | 0.276 | 30.5 | 27.1 | 8.99 | 2.11 |
| drive1_reach | 0.297 | 0.370 | -1.08 to -0.17 (0.667) | -0.56 to -0.09 (0.387) | 0.258 | 28.5 | 26.2 | 8.25 | 1.29 |
| drive1_marks | 0.214 | 0.207 | -0.53 to +0.32 (0.266) | -0.19 to +0.23 (0.143) | 0.215 | 11.2 | 17.0 | 3.84 | 0.45 |
| drive1_marks_reach | 0.213 | 0.216 | -0.51 to +0.53 (0.295) | -0.38 to +0.22 (0.205) | 0.214 | 12.5 | 16.9 | 4.10 | 0.48 |
| drive1_reach_marks | 0.208 | 0.198 | -0.49 to +0.40 (0.253) | -0.19 to +0.20 (0.126) | 0.214 | 10.7 | 11.9 | 3.76 | 1.10 |
| drive1_reach_marks_reach | 0.208 | 0.209 | -0.49 to +0.56 (0.294) | -0.36 to +0.20 (0.191) | 0.213 | 12.5 | 11.9 | 3.76 | 1.10 |
| all_stages | 0.337 | 0.401 | -1.27 to -0.34 (0.738) | -0.64 to +0.03 (0.478) | 0.313 | 24.0 | 27.8 | 8.03 | 2.68 |
| all_reach | 0.296 | 0.352 | -0.99 to -0.10 (0.589) | -0.55 to -0.05 (0.370) | 0.272 | 24.7 | 22.1 | 7.26 | 1.67 |
| all_marks | 0.233 | 0.227 | -0.53 to +0.32 (0.264) | -0.21 to +0.37 (0.187) | 0.225 | 18.9 | 31.3 | 5.41 | 1.40 |
| all_marks_reach | 0.232 | 0.242 | -0.51 to +0.54 (0.312) | -0.49 to +0.35 (0.270) | 0.224 | 19.0 | 31.4 | 5.81 | 1.45 |
| all_reach_marks | 0.217 | 0.208 | -0.47 to +0.44 (0.255) | -0.21 to +0.27 (0.147) | 0.218 | 14.2 | 23.0 | 4.48 | 0.78 |
| all_reach_marks_reach | 0.217 | 0.224 | -0.48 to +0.58 (0.312) | -0.41 to +0.28 (0.226) | 0.218 | 13.3 | 22.5 | 4.32 | 0.76 |

Clock and set/reset columns: the range of estimated minus extracted, with the rms in parentheses.

The rule: among the variants whose flop rms with the core held out is within 1.2 times the lowest, take the one with the least worst hold median, to 0.1 ps, then the least worst setup median, then the lowest constraint median, then the lowest delay median. It chose **drive1_reach_marks**. No figure of a gated kit flop enters the rule.

## Coefficients

Written to cells/prelayout.toml (estimate digest b88ea2e6f822), fitted on the whole drive1 training set.

| Wiring term | Coefficient (fF) |
|---|---|
| constant | -0.1953 |
| gates | 0.2151 |
| diffusions | 0.1688 |
| port | 0.09651 |
| stages | 0.07147 |
| reach | 0.0128 |
| clock | 1.206 |
| setreset | 0.6418 |

| Polarity | Class | Length (um) | Perimeter per width | Perimeter (um) |
|---|---|---|---|---|
| n | contacted_1 | 0.2703 | 2.04 | 0.5179 |
| n | contacted_2 | 0.1797 | 1.051 | 0.374 |
| n | contacted_many | 0.2167 | 1.467 | 0.3793 |
| n | series | 0.1535 | 0.8385 | 0.4029 |
| n | supply | 0.2225 | 1.463 | 0.354 |
| p | contacted_1 | 0.2686 | 2.02 | 0.5196 |
| p | contacted_2 | 0.1822 | 1.247 | 0.2778 |
| p | contacted_many | 0.1966 | 0.9777 | 0.6121 |
| p | series | 0.1606 | 0.8908 | 0.4338 |
| p | supply | 0.2091 | 1.353 | 0.3861 |

## Per-net error of the chosen variant

| Cells | Nets | rms (fF) | Median abs (fF) | Mean (fF) | Largest abs (fF) |
|---|---|---|---|---|---|
| training, whole fit | 525 | 0.208 | 0.104 | -0.000 | 1.001 |
| flops, core held out | 215 | 0.198 | 0.094 | -0.004 | 0.722 |
| validation cells | 136 | 0.214 | 0.114 | +0.005 | 0.797 |

Diffusion per net and polarity (supplies left out), estimated against extracted:

| Cells | Net sides | Area, median abs error (%) | Perimeter, median abs error (%) | Area, mean error (%) |
|---|---|---|---|---|
| training | 828 | 8.9 | 3.4 | +5.0 |
| validation | 195 | 3.9 | 1.3 | +1.7 |

## Marked nets of the held-out cores, chosen variant

Each flop's marked nets, estimated by the chosen terms fitted without the flop's core, against their extracted totals.

| Flop | Net | Kind | Estimated (fF) | Extracted (fF) | Error (fF) |
|---|---|---|---|---|---|
| dfbbn_1 | SET_B | setreset | 1.711 | 1.800 | -0.089 |
| dfbbn_1 | a_193_47# | clock | 2.656 | 2.522 | +0.134 |
| dfbbn_1 | a_27_47# | clock | 3.195 | 3.181 | +0.014 |
| dfbbn_1 | a_941_21# | setreset | 2.065 | 1.866 | +0.199 |
| dfbbp_1 | SET_B | setreset | 1.711 | 1.751 | -0.040 |
| dfbbp_1 | a_193_47# | clock | 2.656 | 2.738 | -0.082 |
| dfbbp_1 | a_27_47# | clock | 3.195 | 3.005 | +0.190 |
| dfbbp_1 | a_942_21# | setreset | 2.065 | 1.867 | +0.198 |
| dfrbp_1 | RESET_B | setreset | 1.692 | 1.880 | -0.188 |
| dfrbp_1 | a_193_47# | clock | 2.664 | 2.689 | -0.026 |
| dfrbp_1 | a_27_47# | clock | 3.188 | 3.082 | +0.107 |
| dfrtn_1 | RESET_B | setreset | 1.692 | 1.880 | -0.188 |
| dfrtn_1 | a_193_47# | clock | 2.664 | 2.585 | +0.079 |
| dfrtn_1 | a_27_47# | clock | 3.188 | 3.179 | +0.010 |
| dfrtp_1 | RESET_B | setreset | 1.692 | 1.880 | -0.188 |
| dfrtp_1 | a_193_47# | clock | 2.664 | 2.690 | -0.026 |
| dfrtp_1 | a_27_47# | clock | 3.188 | 3.082 | +0.107 |
| dfsbp_1 | SET_B | setreset | 1.730 | 1.694 | +0.036 |
| dfsbp_1 | a_193_47# | clock | 2.708 | 2.417 | +0.291 |
| dfsbp_1 | a_27_47# | clock | 3.245 | 3.058 | +0.187 |
| dfstp_1 | SET_B | setreset | 1.730 | 1.694 | +0.036 |
| dfstp_1 | a_193_47# | clock | 2.708 | 2.421 | +0.287 |
| dfstp_1 | a_27_47# | clock | 3.245 | 3.075 | +0.170 |
| sdfbbn_1 | SET_B | setreset | 1.710 | 1.755 | -0.045 |
| sdfbbn_1 | a_1396_21# | setreset | 2.064 | 1.883 | +0.181 |
| sdfbbn_1 | a_193_47# | clock | 2.677 | 2.912 | -0.235 |
| sdfbbn_1 | a_27_47# | clock | 3.222 | 3.630 | -0.408 |
| sdfbbp_1 | SET_B | setreset | 1.710 | 1.753 | -0.043 |
| sdfbbp_1 | a_1400_21# | setreset | 2.064 | 1.877 | +0.187 |
| sdfbbp_1 | a_193_47# | clock | 2.677 | 3.163 | -0.486 |
| sdfbbp_1 | a_27_47# | clock | 3.222 | 3.385 | -0.163 |
| sdfrbp_1 | RESET_B | setreset | 1.779 | 1.833 | -0.054 |
| sdfrbp_1 | a_193_47# | clock | 2.667 | 3.113 | -0.446 |
| sdfrbp_1 | a_27_47# | clock | 3.195 | 3.271 | -0.075 |
| sdfrtn_1 | RESET_B | setreset | 1.779 | 1.835 | -0.056 |
| sdfrtn_1 | a_193_47# | clock | 2.667 | 2.891 | -0.224 |
| sdfrtn_1 | a_27_47# | clock | 3.195 | 3.488 | -0.293 |
| sdfrtp_1 | RESET_B | setreset | 1.779 | 1.835 | -0.056 |
| sdfrtp_1 | a_193_47# | clock | 2.667 | 3.114 | -0.447 |
| sdfrtp_1 | a_27_47# | clock | 3.195 | 3.271 | -0.075 |
| sdfsbp_1 | SET_B | setreset | 1.730 | 1.702 | +0.029 |
| sdfsbp_1 | a_643_369# | clock | 3.337 | 3.073 | +0.264 |
| sdfsbp_1 | a_809_369# | clock | 2.804 | 2.400 | +0.404 |
| sdfstp_1 | SET_B | setreset | 1.730 | 1.653 | +0.077 |
| sdfstp_1 | a_643_369# | clock | 3.337 | 3.090 | +0.247 |
| sdfstp_1 | a_809_369# | clock | 2.804 | 2.425 | +0.379 |

All flops, clock nets: 28 nets, error -0.49 to +0.40 (0.253) fF, mean -0.004 fF.

All flops, setreset nets: 18 nets, error -0.19 to +0.20 (0.126) fF, mean -0.000 fF.

Scan flops, clock nets: 14 nets, error -0.49 to +0.40 (0.324) fF, mean -0.111 fF.

Scan flops, setreset nets: 9 nets, error -0.06 to +0.19 (0.099) fF, mean +0.024 fF.

Clock nets within 0.3 fF of extracted: 22 of 28 (largest miss 0.486 fF); on the scan flops 8 of 14 (largest 0.486 fF). The scan flops' clock-net residual is the measure of how far the estimate of a scan flop of our own can be trusted.

## Held-out flops through the benches, estimated against extracted

Each table's median signed difference (estimated minus extracted, ps), the share of entries above and below, and the median of |difference| / |extracted|. Hold first.

| Variant | Flop | Table | Median (ps) | Above | Below | Median (%) | Entries |
|---|---|---|---|---|---|---|---|
| drive1_stages | dfrtp_1 | D_hold_rising_rise | -6.05 | 0% | 100% | 7.6 | 9 |
| drive1_stages | dfrtp_1 | D_hold_rising_fall | -30.52 | 0% | 100% | 22.5 | 9 |
| drive1_stages | dfrtp_1 | D_setup_rising_rise | +2.22 | 89% | 11% | 1.6 | 9 |
| drive1_stages | dfrtp_1 | D_setup_rising_fall | +27.13 | 100% | 0% | 13.6 | 9 |
| drive1_stages | dfrtp_1 | cell_rise | -3.51 | 0% | 100% | 1.1 | 9 |
| drive1_stages | dfrtp_1 | cell_fall | -31.50 | 0% | 100% | 7.6 | 9 |
| drive1_stages | dfrtp_1 | rise_transition | +0.44 | 100% | 0% | 0.4 | 9 |
| drive1_stages | dfrtp_1 | fall_transition | +1.04 | 67% | 33% | 2.9 | 9 |
| drive1_stages | dfstp_1 | D_hold_rising_rise | -2.02 | 33% | 67% | 6.1 | 9 |
| drive1_stages | dfstp_1 | D_hold_rising_fall | -25.69 | 0% | 100% | 20.7 | 9 |
| drive1_stages | dfstp_1 | D_setup_rising_rise | +11.89 | 100% | 0% | 13.5 | 9 |
| drive1_stages | dfstp_1 | D_setup_rising_fall | +26.78 | 100% | 0% | 18.0 | 9 |
| drive1_stages | dfstp_1 | cell_rise | +0.61 | 67% | 33% | 0.4 | 9 |
| drive1_stages | dfstp_1 | cell_fall | -17.62 | 0% | 100% | 4.6 | 9 |
| drive1_stages | dfstp_1 | rise_transition | -0.15 | 33% | 67% | 0.1 | 9 |
| drive1_stages | dfstp_1 | fall_transition | +0.50 | 67% | 33% | 1.3 | 9 |
| drive1_stages | sdfrtp_1 | D_hold_rising_rise | +11.07 | 100% | 0% | 6.2 | 9 |
| drive1_stages | sdfrtp_1 | D_hold_rising_fall | -12.35 | 0% | 100% | 3.9 | 9 |
| drive1_stages | sdfrtp_1 | D_setup_rising_rise | -22.23 | 0% | 100% | 7.9 | 9 |
| drive1_stages | sdfrtp_1 | D_setup_rising_fall | -7.38 | 22% | 78% | 2.7 | 9 |
| drive1_stages | sdfrtp_1 | cell_rise | +1.73 | 67% | 33% | 0.7 | 9 |
| drive1_stages | sdfrtp_1 | cell_fall | -25.19 | 0% | 100% | 6.5 | 9 |
| drive1_stages | sdfrtp_1 | rise_transition | +0.47 | 100% | 0% | 0.4 | 9 |
| drive1_stages | sdfrtp_1 | fall_transition | +1.03 | 67% | 33% | 2.9 | 9 |
| drive1_reach | dfrtp_1 | D_hold_rising_rise | -6.13 | 0% | 100% | 7.9 | 9 |
| drive1_reach | dfrtp_1 | D_hold_rising_fall | -28.48 | 0% | 100% | 21.0 | 9 |
| drive1_reach | dfrtp_1 | D_setup_rising_rise | +3.41 | 100% | 0% | 2.8 | 9 |
| drive1_reach | dfrtp_1 | D_setup_rising_fall | +23.96 | 100% | 0% | 12.5 | 9 |
| drive1_reach | dfrtp_1 | cell_rise | -12.79 | 0% | 100% | 3.3 | 9 |
| drive1_reach | dfrtp_1 | cell_fall | -36.92 | 0% | 100% | 8.8 | 9 |
| drive1_reach | dfrtp_1 | rise_transition | -0.23 | 0% | 100% | 0.0 | 9 |
| drive1_reach | dfrtp_1 | fall_transition | +0.13 | 67% | 33% | 0.4 | 9 |
| drive1_reach | dfstp_1 | D_hold_rising_rise | -2.26 | 33% | 67% | 4.6 | 9 |
| drive1_reach | dfstp_1 | D_hold_rising_fall | -21.83 | 0% | 100% | 18.2 | 9 |
| drive1_reach | dfstp_1 | D_setup_rising_rise | +11.92 | 100% | 0% | 14.4 | 9 |
| drive1_reach | dfstp_1 | D_setup_rising_fall | +26.20 | 100% | 0% | 17.6 | 9 |
| drive1_reach | dfstp_1 | cell_rise | -12.71 | 0% | 100% | 2.2 | 9 |
| drive1_reach | dfstp_1 | cell_fall | -21.52 | 0% | 100% | 5.4 | 9 |
| drive1_reach | dfstp_1 | rise_transition | -0.52 | 33% | 67% | 0.5 | 9 |
| drive1_reach | dfstp_1 | fall_transition | -0.23 | 0% | 100% | 0.3 | 9 |
| drive1_reach | sdfrtp_1 | D_hold_rising_rise | +6.26 | 100% | 0% | 3.4 | 9 |
| drive1_reach | sdfrtp_1 | D_hold_rising_fall | -8.75 | 0% | 100% | 2.4 | 9 |
| drive1_reach | sdfrtp_1 | D_setup_rising_rise | -10.23 | 0% | 100% | 3.9 | 9 |
| drive1_reach | sdfrtp_1 | D_setup_rising_fall | -2.79 | 33% | 67% | 1.6 | 9 |
| drive1_reach | sdfrtp_1 | cell_rise | -3.98 | 0% | 100% | 1.3 | 9 |
| drive1_reach | sdfrtp_1 | cell_fall | -26.45 | 0% | 100% | 7.2 | 9 |
| drive1_reach | sdfrtp_1 | rise_transition | -0.10 | 33% | 67% | 0.1 | 9 |
| drive1_reach | sdfrtp_1 | fall_transition | +0.27 | 67% | 33% | 0.9 | 9 |
| drive1_marks | dfrtp_1 | D_hold_rising_rise | +0.27 | 56% | 44% | 3.8 | 9 |
| drive1_marks | dfrtp_1 | D_hold_rising_fall | -10.16 | 0% | 100% | 7.0 | 9 |
| drive1_marks | dfrtp_1 | D_setup_rising_rise | -2.60 | 33% | 67% | 3.3 | 9 |
| drive1_marks | dfrtp_1 | D_setup_rising_fall | +9.73 | 100% | 0% | 4.8 | 9 |
| drive1_marks | dfrtp_1 | cell_rise | -6.21 | 0% | 100% | 1.6 | 9 |
| drive1_marks | dfrtp_1 | cell_fall | -20.05 | 0% | 100% | 3.6 | 9 |
| drive1_marks | dfrtp_1 | rise_transition | -0.08 | 0% | 100% | 0.2 | 9 |
| drive1_marks | dfrtp_1 | fall_transition | -0.15 | 33% | 67% | 0.1 | 9 |
| drive1_marks | dfstp_1 | D_hold_rising_rise | +4.63 | 78% | 22% | 7.3 | 9 |
| drive1_marks | dfstp_1 | D_hold_rising_fall | -3.35 | 11% | 89% | 3.0 | 9 |
| drive1_marks | dfstp_1 | D_setup_rising_rise | -3.55 | 33% | 67% | 4.8 | 9 |
| drive1_marks | dfstp_1 | D_setup_rising_fall | +2.12 | 89% | 11% | 1.8 | 9 |
| drive1_marks | dfstp_1 | cell_rise | -9.94 | 0% | 100% | 1.6 | 9 |
| drive1_marks | dfstp_1 | cell_fall | -1.76 | 0% | 100% | 0.3 | 9 |
| drive1_marks | dfstp_1 | rise_transition | -0.46 | 33% | 67% | 0.4 | 9 |
| drive1_marks | dfstp_1 | fall_transition | -0.09 | 11% | 89% | 0.1 | 9 |
| drive1_marks | sdfrtp_1 | D_hold_rising_rise | +11.18 | 100% | 0% | 5.4 | 9 |
| drive1_marks | sdfrtp_1 | D_hold_rising_fall | +2.68 | 78% | 22% | 1.3 | 9 |
| drive1_marks | sdfrtp_1 | D_setup_rising_rise | -16.98 | 0% | 100% | 6.5 | 9 |
| drive1_marks | sdfrtp_1 | D_setup_rising_fall | -14.13 | 0% | 100% | 3.1 | 9 |
| drive1_marks | sdfrtp_1 | cell_rise | -2.65 | 0% | 100% | 0.7 | 9 |
| drive1_marks | sdfrtp_1 | cell_fall | -20.80 | 0% | 100% | 5.3 | 9 |
| drive1_marks | sdfrtp_1 | rise_transition | -0.09 | 0% | 100% | 0.2 | 9 |
| drive1_marks | sdfrtp_1 | fall_transition | -0.14 | 33% | 67% | 0.2 | 9 |
| drive1_marks_reach | dfrtp_1 | D_hold_rising_rise | -0.71 | 33% | 67% | 3.8 | 9 |
| drive1_marks_reach | dfrtp_1 | D_hold_rising_fall | -12.49 | 0% | 100% | 9.6 | 9 |
| drive1_marks_reach | dfrtp_1 | D_setup_rising_rise | -2.06 | 33% | 67% | 2.7 | 9 |
| drive1_marks_reach | dfrtp_1 | D_setup_rising_fall | +11.63 | 100% | 0% | 5.9 | 9 |
| drive1_marks_reach | dfrtp_1 | cell_rise | -6.99 | 0% | 100% | 1.8 | 9 |
| drive1_marks_reach | dfrtp_1 | cell_fall | -23.00 | 0% | 100% | 4.4 | 9 |
| drive1_marks_reach | dfrtp_1 | rise_transition | -0.07 | 0% | 100% | 0.2 | 9 |
| drive1_marks_reach | dfrtp_1 | fall_transition | -0.15 | 33% | 67% | 0.1 | 9 |
| drive1_marks_reach | dfstp_1 | D_hold_rising_rise | +4.59 | 78% | 22% | 7.3 | 9 |
| drive1_marks_reach | dfstp_1 | D_hold_rising_fall | -3.78 | 11% | 89% | 3.5 | 9 |
| drive1_marks_reach | dfstp_1 | D_setup_rising_rise | -3.40 | 33% | 67% | 4.6 | 9 |
| drive1_marks_reach | dfstp_1 | D_setup_rising_fall | +2.60 | 89% | 11% | 2.1 | 9 |
| drive1_marks_reach | dfstp_1 | cell_rise | -10.10 | 0% | 100% | 1.7 | 9 |
| drive1_marks_reach | dfstp_1 | cell_fall | -3.02 | 0% | 100% | 0.5 | 9 |
| drive1_marks_reach | dfstp_1 | rise_transition | -0.37 | 33% | 67% | 0.3 | 9 |
| drive1_marks_reach | dfstp_1 | fall_transition | -0.08 | 0% | 100% | 0.1 | 9 |
| drive1_marks_reach | sdfrtp_1 | D_hold_rising_rise | +11.50 | 100% | 0% | 5.6 | 9 |
| drive1_marks_reach | sdfrtp_1 | D_hold_rising_fall | +3.35 | 78% | 22% | 1.4 | 9 |
| drive1_marks_reach | sdfrtp_1 | D_setup_rising_rise | -16.92 | 0% | 100% | 6.7 | 9 |
| drive1_marks_reach | sdfrtp_1 | D_setup_rising_fall | -14.48 | 0% | 100% | 3.2 | 9 |
| drive1_marks_reach | sdfrtp_1 | cell_rise | -2.37 | 0% | 100% | 0.6 | 9 |
| drive1_marks_reach | sdfrtp_1 | cell_fall | -20.35 | 0% | 100% | 5.0 | 9 |
| drive1_marks_reach | sdfrtp_1 | rise_transition | -0.09 | 0% | 100% | 0.2 | 9 |
| drive1_marks_reach | sdfrtp_1 | fall_transition | -0.14 | 33% | 67% | 0.2 | 9 |
| drive1_reach_marks | dfrtp_1 | D_hold_rising_rise | -0.64 | 33% | 67% | 3.7 | 9 |
| drive1_reach_marks | dfrtp_1 | D_hold_rising_fall | -10.70 | 0% | 100% | 8.2 | 9 |
| drive1_reach_marks | dfrtp_1 | D_setup_rising_rise | -2.06 | 33% | 67% | 2.7 | 9 |
| drive1_reach_marks | dfrtp_1 | D_setup_rising_fall | +9.78 | 100% | 0% | 5.1 | 9 |
| drive1_reach_marks | dfrtp_1 | cell_rise | -9.81 | 0% | 100% | 2.6 | 9 |
| drive1_reach_marks | dfrtp_1 | cell_fall | -24.00 | 0% | 100% | 4.5 | 9 |
| drive1_reach_marks | dfrtp_1 | rise_transition | -0.34 | 0% | 100% | 0.4 | 9 |
| drive1_reach_marks | dfrtp_1 | fall_transition | -0.42 | 0% | 100% | 0.4 | 9 |
| drive1_reach_marks | dfstp_1 | D_hold_rising_rise | +3.93 | 67% | 33% | 6.4 | 9 |
| drive1_reach_marks | dfstp_1 | D_hold_rising_fall | -3.50 | 11% | 89% | 3.4 | 9 |
| drive1_reach_marks | dfstp_1 | D_setup_rising_rise | -2.33 | 44% | 56% | 3.2 | 9 |
| drive1_reach_marks | dfstp_1 | D_setup_rising_fall | +3.80 | 100% | 0% | 2.9 | 9 |
| drive1_reach_marks | dfstp_1 | cell_rise | -14.40 | 0% | 100% | 2.4 | 9 |
| drive1_reach_marks | dfstp_1 | cell_fall | -5.00 | 0% | 100% | 0.9 | 9 |
| drive1_reach_marks | dfstp_1 | rise_transition | -0.53 | 33% | 67% | 0.5 | 9 |
| drive1_reach_marks | dfstp_1 | fall_transition | -0.32 | 0% | 100% | 0.6 | 9 |
| drive1_reach_marks | sdfrtp_1 | D_hold_rising_rise | +8.39 | 100% | 0% | 4.5 | 9 |
| drive1_reach_marks | sdfrtp_1 | D_hold_rising_fall | +2.50 | 78% | 22% | 1.6 | 9 |
| drive1_reach_marks | sdfrtp_1 | D_setup_rising_rise | -11.48 | 0% | 100% | 5.3 | 9 |
| drive1_reach_marks | sdfrtp_1 | D_setup_rising_fall | -11.88 | 0% | 100% | 2.5 | 9 |
| drive1_reach_marks | sdfrtp_1 | cell_rise | -4.63 | 0% | 100% | 1.2 | 9 |
| drive1_reach_marks | sdfrtp_1 | cell_fall | -21.88 | 0% | 100% | 5.4 | 9 |
| drive1_reach_marks | sdfrtp_1 | rise_transition | -0.25 | 0% | 100% | 0.3 | 9 |
| drive1_reach_marks | sdfrtp_1 | fall_transition | -0.34 | 0% | 100% | 0.2 | 9 |
| drive1_reach_marks_reach | dfrtp_1 | D_hold_rising_rise | -0.80 | 33% | 67% | 3.7 | 9 |
| drive1_reach_marks_reach | dfrtp_1 | D_hold_rising_fall | -12.52 | 0% | 100% | 9.6 | 9 |
| drive1_reach_marks_reach | dfrtp_1 | D_setup_rising_rise | -1.79 | 33% | 67% | 2.3 | 9 |
| drive1_reach_marks_reach | dfrtp_1 | D_setup_rising_fall | +10.71 | 100% | 0% | 5.7 | 9 |
| drive1_reach_marks_reach | dfrtp_1 | cell_rise | -10.15 | 0% | 100% | 2.7 | 9 |
| drive1_reach_marks_reach | dfrtp_1 | cell_fall | -25.25 | 0% | 100% | 4.9 | 9 |
| drive1_reach_marks_reach | dfrtp_1 | rise_transition | -0.35 | 0% | 100% | 0.4 | 9 |
| drive1_reach_marks_reach | dfrtp_1 | fall_transition | -0.42 | 0% | 100% | 0.4 | 9 |
| drive1_reach_marks_reach | dfstp_1 | D_hold_rising_rise | +3.93 | 67% | 33% | 6.4 | 9 |
| drive1_reach_marks_reach | dfstp_1 | D_hold_rising_fall | -3.65 | 11% | 89% | 3.6 | 9 |
| drive1_reach_marks_reach | dfstp_1 | D_setup_rising_rise | -2.33 | 44% | 56% | 3.2 | 9 |
| drive1_reach_marks_reach | dfstp_1 | D_setup_rising_fall | +3.98 | 100% | 0% | 3.0 | 9 |
| drive1_reach_marks_reach | dfstp_1 | cell_rise | -14.38 | 0% | 100% | 2.4 | 9 |
| drive1_reach_marks_reach | dfstp_1 | cell_fall | -5.24 | 0% | 100% | 1.0 | 9 |
| drive1_reach_marks_reach | dfstp_1 | rise_transition | -0.59 | 33% | 67% | 0.5 | 9 |
| drive1_reach_marks_reach | dfstp_1 | fall_transition | -0.33 | 0% | 100% | 0.6 | 9 |
| drive1_reach_marks_reach | sdfrtp_1 | D_hold_rising_rise | +8.44 | 100% | 0% | 4.5 | 9 |
| drive1_reach_marks_reach | sdfrtp_1 | D_hold_rising_fall | +2.61 | 78% | 22% | 1.6 | 9 |
| drive1_reach_marks_reach | sdfrtp_1 | D_setup_rising_rise | -11.48 | 0% | 100% | 5.3 | 9 |
| drive1_reach_marks_reach | sdfrtp_1 | D_setup_rising_fall | -11.95 | 0% | 100% | 2.6 | 9 |
| drive1_reach_marks_reach | sdfrtp_1 | cell_rise | -4.55 | 0% | 100% | 1.1 | 9 |
| drive1_reach_marks_reach | sdfrtp_1 | cell_fall | -21.75 | 0% | 100% | 5.3 | 9 |
| drive1_reach_marks_reach | sdfrtp_1 | rise_transition | -0.27 | 0% | 100% | 0.3 | 9 |
| drive1_reach_marks_reach | sdfrtp_1 | fall_transition | -0.34 | 0% | 100% | 0.2 | 9 |
| all_stages | dfrtp_1 | D_hold_rising_rise | -3.99 | 33% | 67% | 3.3 | 9 |
| all_stages | dfrtp_1 | D_hold_rising_fall | -24.00 | 0% | 100% | 17.7 | 9 |
| all_stages | dfrtp_1 | D_setup_rising_rise | -2.08 | 22% | 78% | 2.7 | 9 |
| all_stages | dfrtp_1 | D_setup_rising_fall | +17.60 | 100% | 0% | 9.9 | 9 |
| all_stages | dfrtp_1 | cell_rise | -5.27 | 0% | 100% | 1.4 | 9 |
| all_stages | dfrtp_1 | cell_fall | -29.77 | 0% | 100% | 7.4 | 9 |
| all_stages | dfrtp_1 | rise_transition | +1.86 | 100% | 0% | 1.6 | 9 |
| all_stages | dfrtp_1 | fall_transition | +1.95 | 100% | 0% | 3.6 | 9 |
| all_stages | dfstp_1 | D_hold_rising_rise | +1.14 | 56% | 44% | 3.5 | 9 |
| all_stages | dfstp_1 | D_hold_rising_fall | -20.07 | 0% | 100% | 17.5 | 9 |
| all_stages | dfstp_1 | D_setup_rising_rise | +6.84 | 100% | 0% | 8.3 | 9 |
| all_stages | dfstp_1 | D_setup_rising_fall | +20.64 | 100% | 0% | 13.9 | 9 |
| all_stages | dfstp_1 | cell_rise | -4.63 | 0% | 100% | 0.8 | 9 |
| all_stages | dfstp_1 | cell_fall | -16.10 | 0% | 100% | 4.1 | 9 |
| all_stages | dfstp_1 | rise_transition | +1.30 | 67% | 33% | 1.2 | 9 |
| all_stages | dfstp_1 | fall_transition | +1.44 | 100% | 0% | 3.1 | 9 |
| all_stages | sdfrtp_1 | D_hold_rising_rise | +19.82 | 100% | 0% | 11.2 | 9 |
| all_stages | sdfrtp_1 | D_hold_rising_fall | +3.31 | 78% | 22% | 2.3 | 9 |
| all_stages | sdfrtp_1 | D_setup_rising_rise | -27.53 | 0% | 100% | 11.6 | 9 |
| all_stages | sdfrtp_1 | D_setup_rising_fall | -27.80 | 0% | 100% | 5.8 | 9 |
| all_stages | sdfrtp_1 | cell_rise | +0.10 | 56% | 44% | 0.1 | 9 |
| all_stages | sdfrtp_1 | cell_fall | -23.88 | 0% | 100% | 6.5 | 9 |
| all_stages | sdfrtp_1 | rise_transition | +1.81 | 100% | 0% | 1.6 | 9 |
| all_stages | sdfrtp_1 | fall_transition | +1.92 | 100% | 0% | 3.6 | 9 |
| all_reach | dfrtp_1 | D_hold_rising_rise | -5.05 | 0% | 100% | 5.7 | 9 |
| all_reach | dfrtp_1 | D_hold_rising_fall | -24.73 | 0% | 100% | 18.2 | 9 |
| all_reach | dfrtp_1 | D_setup_rising_rise | +0.83 | 89% | 11% | 0.8 | 9 |
| all_reach | dfrtp_1 | D_setup_rising_fall | +18.14 | 100% | 0% | 10.3 | 9 |
| all_reach | dfrtp_1 | cell_rise | -14.84 | 0% | 100% | 3.9 | 9 |
| all_reach | dfrtp_1 | cell_fall | -37.15 | 0% | 100% | 8.8 | 9 |
| all_reach | dfrtp_1 | rise_transition | +0.26 | 100% | 0% | 0.2 | 9 |
| all_reach | dfrtp_1 | fall_transition | +0.37 | 67% | 33% | 1.0 | 9 |
| all_reach | dfstp_1 | D_hold_rising_rise | -1.03 | 44% | 56% | 3.1 | 9 |
| all_reach | dfstp_1 | D_hold_rising_fall | -17.34 | 0% | 100% | 16.0 | 9 |
| all_reach | dfstp_1 | D_setup_rising_rise | +9.14 | 100% | 0% | 11.5 | 9 |
| all_reach | dfstp_1 | D_setup_rising_fall | +22.12 | 100% | 0% | 15.1 | 9 |
| all_reach | dfstp_1 | cell_rise | -16.80 | 0% | 100% | 3.0 | 9 |
| all_reach | dfstp_1 | cell_fall | -20.92 | 0% | 100% | 5.2 | 9 |
| all_reach | dfstp_1 | rise_transition | +0.06 | 67% | 33% | 0.0 | 9 |
| all_reach | dfstp_1 | fall_transition | +0.09 | 67% | 33% | 0.3 | 9 |
| all_reach | sdfrtp_1 | D_hold_rising_rise | +10.61 | 100% | 0% | 5.6 | 9 |
| all_reach | sdfrtp_1 | D_hold_rising_fall | +1.63 | 78% | 22% | 1.3 | 9 |
| all_reach | sdfrtp_1 | D_setup_rising_rise | -13.04 | 0% | 100% | 5.6 | 9 |
| all_reach | sdfrtp_1 | D_setup_rising_fall | -12.97 | 22% | 78% | 2.8 | 9 |
| all_reach | sdfrtp_1 | cell_rise | -6.30 | 0% | 100% | 1.7 | 9 |
| all_reach | sdfrtp_1 | cell_fall | -26.05 | 0% | 100% | 7.2 | 9 |
| all_reach | sdfrtp_1 | rise_transition | +0.42 | 100% | 0% | 0.3 | 9 |
| all_reach | sdfrtp_1 | fall_transition | +0.54 | 67% | 33% | 1.3 | 9 |
| all_marks | dfrtp_1 | D_hold_rising_rise | +2.56 | 67% | 33% | 3.4 | 9 |
| all_marks | dfrtp_1 | D_hold_rising_fall | -6.35 | 11% | 89% | 4.8 | 9 |
| all_marks | dfrtp_1 | D_setup_rising_rise | -5.30 | 0% | 100% | 6.5 | 9 |
| all_marks | dfrtp_1 | D_setup_rising_fall | +4.29 | 89% | 11% | 2.2 | 9 |
| all_marks | dfrtp_1 | cell_rise | -8.70 | 0% | 100% | 2.2 | 9 |
| all_marks | dfrtp_1 | cell_fall | -21.29 | 0% | 100% | 3.9 | 9 |
| all_marks | dfrtp_1 | rise_transition | +0.99 | 100% | 0% | 0.7 | 9 |
| all_marks | dfrtp_1 | fall_transition | +0.51 | 67% | 33% | 0.7 | 9 |
| all_marks | dfstp_1 | D_hold_rising_rise | +5.38 | 89% | 11% | 10.5 | 9 |
| all_marks | dfstp_1 | D_hold_rising_fall | -1.12 | 33% | 67% | 1.1 | 9 |
| all_marks | dfstp_1 | D_setup_rising_rise | -5.21 | 0% | 100% | 8.4 | 9 |
| all_marks | dfstp_1 | D_setup_rising_fall | -1.30 | 22% | 78% | 1.3 | 9 |
| all_marks | dfstp_1 | cell_rise | -16.18 | 0% | 100% | 2.7 | 9 |
| all_marks | dfstp_1 | cell_fall | -2.64 | 0% | 100% | 0.4 | 9 |
| all_marks | dfstp_1 | rise_transition | +0.64 | 67% | 33% | 0.6 | 9 |
| all_marks | dfstp_1 | fall_transition | +0.69 | 100% | 0% | 1.5 | 9 |
| all_marks | sdfrtp_1 | D_hold_rising_rise | +18.85 | 100% | 0% | 10.3 | 9 |
| all_marks | sdfrtp_1 | D_hold_rising_fall | +15.92 | 100% | 0% | 4.9 | 9 |
| all_marks | sdfrtp_1 | D_setup_rising_rise | -23.03 | 0% | 100% | 11.2 | 9 |
| all_marks | sdfrtp_1 | D_setup_rising_fall | -31.26 | 0% | 100% | 6.6 | 9 |
| all_marks | sdfrtp_1 | cell_rise | -5.26 | 0% | 100% | 1.2 | 9 |
| all_marks | sdfrtp_1 | cell_fall | -21.33 | 0% | 100% | 5.6 | 9 |
| all_marks | sdfrtp_1 | rise_transition | +0.93 | 100% | 0% | 0.7 | 9 |
| all_marks | sdfrtp_1 | fall_transition | +0.53 | 67% | 33% | 0.8 | 9 |
| all_marks_reach | dfrtp_1 | D_hold_rising_rise | +1.61 | 67% | 33% | 2.2 | 9 |
| all_marks_reach | dfrtp_1 | D_hold_rising_fall | -9.31 | 11% | 89% | 7.2 | 9 |
| all_marks_reach | dfrtp_1 | D_setup_rising_rise | -4.57 | 0% | 100% | 5.7 | 9 |
| all_marks_reach | dfrtp_1 | D_setup_rising_fall | +6.28 | 100% | 0% | 3.2 | 9 |
| all_marks_reach | dfrtp_1 | cell_rise | -9.42 | 0% | 100% | 2.4 | 9 |
| all_marks_reach | dfrtp_1 | cell_fall | -23.55 | 0% | 100% | 4.6 | 9 |
| all_marks_reach | dfrtp_1 | rise_transition | +0.96 | 100% | 0% | 0.6 | 9 |
| all_marks_reach | dfrtp_1 | fall_transition | +0.52 | 67% | 33% | 0.8 | 9 |
| all_marks_reach | dfstp_1 | D_hold_rising_rise | +5.31 | 100% | 0% | 10.5 | 9 |
| all_marks_reach | dfstp_1 | D_hold_rising_fall | -1.54 | 33% | 67% | 1.5 | 9 |
| all_marks_reach | dfstp_1 | D_setup_rising_rise | -5.09 | 0% | 100% | 8.2 | 9 |
| all_marks_reach | dfstp_1 | D_setup_rising_fall | -0.76 | 22% | 78% | 0.8 | 9 |
| all_marks_reach | dfstp_1 | cell_rise | -16.30 | 0% | 100% | 2.8 | 9 |
| all_marks_reach | dfstp_1 | cell_fall | -3.27 | 0% | 100% | 0.6 | 9 |
| all_marks_reach | dfstp_1 | rise_transition | +0.59 | 67% | 33% | 0.5 | 9 |
| all_marks_reach | dfstp_1 | fall_transition | +0.70 | 89% | 11% | 1.5 | 9 |
| all_marks_reach | sdfrtp_1 | D_hold_rising_rise | +19.01 | 100% | 0% | 10.4 | 9 |
| all_marks_reach | sdfrtp_1 | D_hold_rising_fall | +16.22 | 100% | 0% | 5.0 | 9 |
| all_marks_reach | sdfrtp_1 | D_setup_rising_rise | -23.37 | 0% | 100% | 11.3 | 9 |
| all_marks_reach | sdfrtp_1 | D_setup_rising_fall | -31.40 | 0% | 100% | 6.7 | 9 |
| all_marks_reach | sdfrtp_1 | cell_rise | -5.11 | 0% | 100% | 1.2 | 9 |
| all_marks_reach | sdfrtp_1 | cell_fall | -21.10 | 0% | 100% | 5.5 | 9 |
| all_marks_reach | sdfrtp_1 | rise_transition | +0.93 | 100% | 0% | 0.7 | 9 |
| all_marks_reach | sdfrtp_1 | fall_transition | +0.53 | 67% | 33% | 0.8 | 9 |
| all_reach_marks | dfrtp_1 | D_hold_rising_rise | +0.82 | 67% | 33% | 2.1 | 9 |
| all_reach_marks | dfrtp_1 | D_hold_rising_fall | -9.82 | 11% | 89% | 7.6 | 9 |
| all_reach_marks | dfrtp_1 | D_setup_rising_rise | -3.74 | 0% | 100% | 4.4 | 9 |
| all_reach_marks | dfrtp_1 | D_setup_rising_fall | +6.60 | 100% | 0% | 3.4 | 9 |
| all_reach_marks | dfrtp_1 | cell_rise | -13.69 | 0% | 100% | 3.5 | 9 |
| all_reach_marks | dfrtp_1 | cell_fall | -26.97 | 0% | 100% | 5.3 | 9 |
| all_reach_marks | dfrtp_1 | rise_transition | +0.10 | 67% | 33% | 0.0 | 9 |
| all_reach_marks | dfrtp_1 | fall_transition | -0.23 | 0% | 100% | 0.3 | 9 |
| all_reach_marks | dfstp_1 | D_hold_rising_rise | +3.99 | 89% | 11% | 8.2 | 9 |
| all_reach_marks | dfstp_1 | D_hold_rising_fall | -2.34 | 22% | 78% | 2.1 | 9 |
| all_reach_marks | dfstp_1 | D_setup_rising_rise | -2.92 | 44% | 56% | 4.8 | 9 |
| all_reach_marks | dfstp_1 | D_setup_rising_fall | +2.94 | 78% | 22% | 1.7 | 9 |
| all_reach_marks | dfstp_1 | cell_rise | -21.44 | 0% | 100% | 3.6 | 9 |
| all_reach_marks | dfstp_1 | cell_fall | -7.09 | 0% | 100% | 1.4 | 9 |
| all_reach_marks | dfstp_1 | rise_transition | -0.07 | 33% | 67% | 0.1 | 9 |
| all_reach_marks | dfstp_1 | fall_transition | +0.05 | 67% | 33% | 0.2 | 9 |
| all_reach_marks | sdfrtp_1 | D_hold_rising_rise | +14.19 | 100% | 0% | 7.4 | 9 |
| all_reach_marks | sdfrtp_1 | D_hold_rising_fall | +13.34 | 100% | 0% | 4.1 | 9 |
| all_reach_marks | sdfrtp_1 | D_setup_rising_rise | -17.76 | 0% | 100% | 7.2 | 9 |
| all_reach_marks | sdfrtp_1 | D_setup_rising_fall | -23.05 | 0% | 100% | 4.9 | 9 |
| all_reach_marks | sdfrtp_1 | cell_rise | -8.31 | 0% | 100% | 2.2 | 9 |
| all_reach_marks | sdfrtp_1 | cell_fall | -23.47 | 0% | 100% | 5.8 | 9 |
| all_reach_marks | sdfrtp_1 | rise_transition | +0.20 | 100% | 0% | 0.1 | 9 |
| all_reach_marks | sdfrtp_1 | fall_transition | -0.10 | 0% | 100% | 0.2 | 9 |
| all_reach_marks_reach | dfrtp_1 | D_hold_rising_rise | +0.69 | 56% | 44% | 2.1 | 9 |
| all_reach_marks_reach | dfrtp_1 | D_hold_rising_fall | -10.29 | 11% | 89% | 7.9 | 9 |
| all_reach_marks_reach | dfrtp_1 | D_setup_rising_rise | -3.62 | 0% | 100% | 4.3 | 9 |
| all_reach_marks_reach | dfrtp_1 | D_setup_rising_fall | +7.09 | 100% | 0% | 3.6 | 9 |
| all_reach_marks_reach | dfrtp_1 | cell_rise | -13.79 | 0% | 100% | 3.6 | 9 |
| all_reach_marks_reach | dfrtp_1 | cell_fall | -27.28 | 0% | 100% | 5.4 | 9 |
| all_reach_marks_reach | dfrtp_1 | rise_transition | +0.08 | 67% | 33% | 0.0 | 9 |
| all_reach_marks_reach | dfrtp_1 | fall_transition | -0.21 | 0% | 100% | 0.3 | 9 |
| all_reach_marks_reach | dfstp_1 | D_hold_rising_rise | +4.03 | 89% | 11% | 8.2 | 9 |
| all_reach_marks_reach | dfstp_1 | D_hold_rising_fall | -2.18 | 22% | 78% | 2.2 | 9 |
| all_reach_marks_reach | dfstp_1 | D_setup_rising_rise | -2.99 | 44% | 56% | 4.9 | 9 |
| all_reach_marks_reach | dfstp_1 | D_setup_rising_fall | +2.67 | 78% | 22% | 1.5 | 9 |
| all_reach_marks_reach | dfstp_1 | cell_rise | -21.42 | 0% | 100% | 3.6 | 9 |
| all_reach_marks_reach | dfstp_1 | cell_fall | -6.59 | 0% | 100% | 1.3 | 9 |
| all_reach_marks_reach | dfstp_1 | rise_transition | -0.06 | 33% | 67% | 0.1 | 9 |
| all_reach_marks_reach | dfstp_1 | fall_transition | +0.04 | 67% | 33% | 0.2 | 9 |
| all_reach_marks_reach | sdfrtp_1 | D_hold_rising_rise | +13.35 | 100% | 0% | 7.1 | 9 |
| all_reach_marks_reach | sdfrtp_1 | D_hold_rising_fall | +13.08 | 100% | 0% | 4.0 | 9 |
| all_reach_marks_reach | sdfrtp_1 | D_setup_rising_rise | -16.94 | 0% | 100% | 6.9 | 9 |
| all_reach_marks_reach | sdfrtp_1 | D_setup_rising_fall | -22.51 | 0% | 100% | 4.7 | 9 |
| all_reach_marks_reach | sdfrtp_1 | cell_rise | -8.60 | 0% | 100% | 2.3 | 9 |
| all_reach_marks_reach | sdfrtp_1 | cell_fall | -23.90 | 0% | 100% | 6.0 | 9 |
| all_reach_marks_reach | sdfrtp_1 | rise_transition | +0.17 | 100% | 0% | 0.0 | 9 |
| all_reach_marks_reach | sdfrtp_1 | fall_transition | -0.10 | 0% | 100% | 0.1 | 9 |

## Diagnosis: the gated kit flops through the same benches

After the choice, the gated kit flops (DE at 1 on edfxtp_1) run through the same benches from the chosen estimate and from their extracted layout. Estimated minus extracted, as above.

| Flop | Table | Median (ps) | Above | Below | Median (%) | Entries |
|---|---|---|---|---|---|---|
| dfxtp_1 | D_hold_rising_rise | -5.34 | 33% | 67% | 8.7 | 9 |
| dfxtp_1 | D_hold_rising_fall | -8.83 | 11% | 89% | 6.3 | 9 |
| dfxtp_1 | D_setup_rising_rise | -0.26 | 44% | 56% | 4.9 | 9 |
| dfxtp_1 | D_setup_rising_fall | +5.59 | 89% | 11% | 2.6 | 9 |
| dfxtp_1 | cell_rise | +4.83 | 78% | 22% | 0.3 | 9 |
| dfxtp_1 | cell_fall | -17.21 | 0% | 100% | 3.4 | 9 |
| dfxtp_1 | rise_transition | -0.73 | 0% | 100% | 0.7 | 9 |
| dfxtp_1 | fall_transition | -0.45 | 0% | 100% | 0.6 | 9 |
| edfxtp_1 | D_hold_rising_rise | +13.63 | 100% | 0% | 7.8 | 9 |
| edfxtp_1 | D_hold_rising_fall | +22.12 | 100% | 0% | 6.3 | 9 |
| edfxtp_1 | D_setup_rising_rise | -13.91 | 0% | 100% | 7.1 | 9 |
| edfxtp_1 | D_setup_rising_fall | -39.30 | 0% | 100% | 8.4 | 9 |
| edfxtp_1 | cell_rise | -36.28 | 0% | 100% | 8.2 | 9 |
| edfxtp_1 | cell_fall | +7.00 | 67% | 33% | 1.2 | 9 |
| edfxtp_1 | rise_transition | -0.72 | 0% | 100% | 1.5 | 9 |
| edfxtp_1 | fall_transition | -1.12 | 0% | 100% | 2.1 | 9 |

## Diagnosis: the gated kit flops' own extracted nets

The chosen estimate against each net's extracted total on the gated kit flops. These nets were in no fit and in no choice.

sky130_fd_sc_hd__dfxtp_1: 10 nets, rms 0.151 fF, mean +0.092 fF.

| Net | Kind | Estimated (fF) | Extracted (fF) | Error (fF) |
|---|---|---|---|---|
| a_27_47# | clock | 3.155 | 2.950 | +0.204 |
| a_193_47# | clock | 2.627 | 2.430 | +0.198 |
| a_1059_315# |  | 1.319 | 1.207 | +0.112 |
| a_466_413# |  | 1.181 | 1.096 | +0.085 |
| a_891_413# |  | 1.155 | 1.045 | +0.111 |
| a_634_159# |  | 1.207 | 0.964 | +0.243 |
| D |  | 0.505 | 0.627 | -0.122 |
| CLK |  | 0.428 | 0.493 | -0.064 |
| a_381_47# |  | 0.654 | 0.462 | +0.192 |
| Q |  | 0.336 | 0.374 | -0.038 |

sky130_fd_sc_hd__edfxtp_1: 12 nets, rms 0.386 fF, mean -0.139 fF.

| Net | Kind | Estimated (fF) | Extracted (fF) | Error (fF) |
|---|---|---|---|---|
| a_27_47# | clock | 3.257 | 3.615 | -0.358 |
| a_193_47# | clock | 2.730 | 3.185 | -0.455 |
| a_791_264# |  | 1.524 | 2.457 | -0.933 |
| a_299_47# |  | 1.068 | 1.661 | -0.593 |
| a_1150_159# |  | 1.524 | 1.428 | +0.096 |
| a_1591_413# |  | 1.708 | 1.361 | +0.347 |
| a_986_413# |  | 1.258 | 1.132 | +0.126 |
| a_423_343# |  | 0.920 | 1.022 | -0.102 |
| DE |  | 1.109 | 0.861 | +0.249 |
| D |  | 0.582 | 0.530 | +0.052 |
| CLK |  | 0.428 | 0.492 | -0.063 |
| Q |  | 0.336 | 0.371 | -0.035 |

## Our flops before and after the estimate

Made by `bihold prelayout compare` at e3a4256779+changes, 2026-12-20 18:03 UTC: build/cisample_tt_025C_1v80.at_067c151.lib against liberty/cisample_tt_025C_1v80.lib, looked up on the diagonal of the new table's index (first, middle and last points of each axis), in ps.

| Cell | Pin | Arc | Table | Point | Before (ps) | After (ps) | Change (ps) |
|---|---|---|---|---|---|---|---|
| bh_dff_tg_1 | D | hold_rising | fall_constraint | 0.01, 0.01 | -55.1 | -42.7 | +12.4 |
| bh_dff_tg_1 | D | hold_rising | fall_constraint | 0.5, 0.5 | -178.5 | -153.3 | +25.3 |
| bh_dff_tg_1 | D | hold_rising | fall_constraint | 1.5, 1.5 | -426.8 | -384.5 | +42.3 |
| bh_dff_tg_1 | D | hold_rising | rise_constraint | 0.01, 0.01 | -36.5 | -35.8 | +0.7 |
| bh_dff_tg_1 | D | hold_rising | rise_constraint | 0.35, 0.35 | -71.0 | -62.6 | +8.4 |
| bh_dff_tg_1 | D | hold_rising | rise_constraint | 1.5, 1.5 | -128.6 | -106.3 | +22.4 |
| bh_dff_tg_1 | D | setup_rising | fall_constraint | 0.01, 0.01 | 148.5 | 134.4 | -14.1 |
| bh_dff_tg_1 | D | setup_rising | fall_constraint | 0.5, 0.35 | 280.4 | 262.1 | -18.3 |
| bh_dff_tg_1 | D | setup_rising | fall_constraint | 1.5, 1.5 | 522.8 | 486.4 | -36.3 |
| bh_dff_tg_1 | D | setup_rising | rise_constraint | 0.01, 0.01 | 78.3 | 79.9 | +1.6 |
| bh_dff_tg_1 | D | setup_rising | rise_constraint | 0.5, 0.35 | 113.5 | 108.8 | -4.7 |
| bh_dff_tg_1 | D | setup_rising | rise_constraint | 1.5, 1.5 | 148.3 | 132.1 | -16.2 |
| bh_dff_tg_1 | Q | rising_edge | cell_fall | 0.01, 0.0005 | 275.9 | 297.2 | +21.4 |
| bh_dff_tg_1 | Q | rising_edge | cell_fall | 0.122474, 0.00900162 | 363.0 | 384.6 | +21.6 |
| bh_dff_tg_1 | Q | rising_edge | cell_fall | 1.5, 0.162058 | 1011.2 | 1057.3 | +46.1 |
| bh_dff_tg_1 | Q | rising_edge | cell_rise | 0.01, 0.0005 | 276.5 | 281.1 | +4.6 |
| bh_dff_tg_1 | Q | rising_edge | cell_rise | 0.122474, 0.00900162 | 384.7 | 390.1 | +5.4 |
| bh_dff_tg_1 | Q | rising_edge | cell_rise | 1.5, 0.162058 | 1667.3 | 1696.0 | +28.6 |

Wire capacitance of the marked nets, build/prelayout.at_067c151.toml (all_stages) against cells/prelayout.toml (drive1_reach_marks):

| Cell | Net | Kind | Before (fF) | After (fF) |
|---|---|---|---|---|
| bh_dff_tg_1 | ckn | clock | 2.132 | 3.155 |
| bh_dff_tg_1 | ckp | clock | 1.559 | 2.627 |
