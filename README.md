# Bihold

Bihold is a Python toolkit for a foundation IP group that adds small flip-flops to sky130. It reads and writes
Liberty, and it characterises setup, hold and clock-to-Q of the group's flops with ngspice, writing models that
OpenSTA and Yosys read. Every number in a written library comes from our own ngspice runs on the machine's kits.

## Set-up

On a fresh machine with the kits in `$PDK_ROOT` and ngspice, OpenSTA (`sta`), Yosys and `signoff` on the path:

    make sample     # characterise the CI sample, run the own gates, write the library and sign it off
    make test       # the tests
    make lib        # characterise, gate and commit liberty/bihold_* and liberty/kitflops_*, and sign them off
    make kitmedian  # each gated kit flop from its bare plain, estimated and extracted netlists (reports/kit_median.md)
    make roundtrip  # Liberty round trip of every sky130_fd_sc_hd and sg13g2_stdcell corner
    make scalekits  # unit scaling of every Liberty file of the kits and flow platforms

Each creates the Python environment (`.venv`) on first use. `.ci/run` is what CI runs: it installs what it needs,
runs `make test`, the Liberty round trip of three kit files, the sample, `signoff run` on every configuration and
the committed-library gate, and prints `signoff/pending`. `make cisample` rebuilds and commits the sample library.

## Sign-off

`signoff` is a tool the project needs: it is the project's sign-off, and it re-simulates what we write. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason. The specification's limits are the locked `signoff/*.limits.toml` files.

| Configuration | Cells | Library |
|---|---|---|
| signoff/cisample.toml | bh_dff_tg_1, sky130_fd_sc_hd__dfxtp_1 | build/lib/cisample_tt_025C_1v80.lib, built fresh in CI and compared with the committed liberty/cisample_tt_025C_1v80.lib |
| signoff/bihold.toml | bh_dff_tg_1, bh_sdff_tg_1 | liberty/bihold_tt_025C_1v80.lib, committed by `make lib` |
| signoff/kitflops.toml | sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__edfxtp_1 | liberty/kitflops_tt_025C_1v80.lib, committed by `make lib`, with the specification's kit-median goal |

signoff simulates the same estimated netlists as our benches (`netlist = "build/{corner}/{cell}.spice"`), which
`bihold prelayout write` makes from the committed coefficients before every signoff run.

## Liberty

The reader is a lark LALR grammar (`bihold/liberty/grammar.lark`) fed by a scanner that matches the grammar's
terminals with one regex. Every statement keeps its line, and every value its source text, so an unedited number is
written exactly as read. At read time every index and values string must hold strict Liberty numbers (no underscore,
no nan, no leading `+`, which OpenSTA does not read as a number there) with as many entries a row as its index, and
the common groups must stand under the parents Liberty allows. The first group in file order that stands where it
may not places an extra or a missing `}` at its line. As in OpenSTA, an attribute may leave out its `;` at the end
of a line, and a backslash at the end of a line continues a quoted string, with LF or CRLF line ends. Any failure is
a `LibertyError` with the file and line, and a `bihold liberty` verb that fails returns status 2 and writes nothing.
Written files and split folders take the permissions of the file or empty folder they replace, or those the umask
gives a new one.

| Verb (`bihold liberty ...`) | Behaviour |
|---|---|
| `split LIB -o DIR` | one complete library a cell, each cell at its place among the header's statements, and `DIR/manifest` with the cell order; a library with no cell is written whole as `DIR/header.lib` |
| `merge DIR` or `merge FILE... -o OUT` | cells of several libraries under one header; a header that differs is an error naming the first differing statement |
| `subset LIB --cells ...` | keep the named cells |
| `scale LIB --time-unit 1ps` or `--capacitive-load-unit 1ff` | exact decimal change of unit by each number's dimension (internal power energies follow the capacitance unit); an attribute the library declares string with `define (NAME, GROUP, string)` is left as text; an attribute, table or template variable of unknown dimension is an error, and `--dimensionless NAME...` declares counts and ratios that the dimension table lacks |
| `scale LIB --factor F --tables KIND...` | multiply the values of the named table kinds |
| `edit LIB --path P --set NAME=VALUE` or `--delete NAME` | one attribute at a path such as `cell (X)/pin (Q)/timing [related_pin=CLK] [2]` |
| `clamp LIB --name NEW` | negative entries of the hold tables (or the named constraint tables) written as 0.0 under a new library name |
| `diff A B` | semantic difference, each with both files' line numbers; status 1 when any |

The diff matches named groups by type and arguments, timing groups by related_pin, timing_type, timing_sense, when
and sdf_cond, internal_power by related_pin, related_pg_pin and when, leakage_power by when and related_pg_pin, and
vector groups by reference_time and every index but the time axis. Members that still share a key are paired in
order, and a difference in their count is reported. Numbers and table entries compare as floats.

`make roundtrip` reads each of the 24 kit files, splits it, merges the cell files back, writes the result, has
OpenSTA read the original and the result, and compares the result with the input (`reports/roundtrip.md`). A file
fails on any OpenSTA error, on a warning that OpenSTA does not give on the original (same number and text, the file
and line left out), on a cell count that differs, or on any difference. It also times liberty-parser, the peer
reader, on the sky130 tt file in the same process, and runs liberty-parser's own round trip of sg13g2 typ_1p20V_25C
through OpenSTA.

In the run at d27520553e (8 workers, 92 s) all 24 files passed, with no OpenSTA warning on any original or written
file. Our parse of sky130_fd_sc_hd__tt_025C_1v80.lib took 4.31 s against liberty-parser's 13.07 s (median of 3, so
liberty-parser was 3.03 times slower), and the write 0.48 s against 0.69 s. liberty-parser's own round trip of
sg13g2 typ_1p20V_25C drew 11 OpenSTA warnings and gave 11 differences, ours none.

`make scalekits` scales every Liberty file of the kits and flow platforms once in time and once in capacitance
(`reports/scale_kits.md`, not run in CI). In the run at e52f5f9926, 873 of the 913 files scaled with no name
declared `--dimensionless`. The other 40 are sky130_fd_io pwrdetv2 and sio_macro files that cannot be read (stray
comment lines at line 18), and OpenSTA's read_liberty refuses all 40 as well.

## Method

A plain netlist, ours or the kit's, has no source/drain geometry and no wiring. Every bench therefore simulates its
pre-layout estimate, build/CORNER/CELL.spice: AD, AS, PD and PS on each transistor from the class of each terminal
(on a supply, a series node, or a contacted node shared by one, two or more diffusions of its polarity), and a
capacitor to ground on every net from a linear model of the net's terminals, its stages and its place among the
cell's storage loops. Both are fitted on the kit's extracted layouts (`signoff extract`) of latches, clock gates,
combinational cells and the kit's flip-flops with set, reset or both (`make prelayout`, `reports/prelayout.md`,
coefficients in `cells/prelayout.toml`). No cell of a gated flop's core (the dfxtp, dfxbp, edfxtp, edfxbp, sdfxtp,
sdfxbp, sedfxtp and sedfxbp families, `bihold/gated.py`) is in any set.

Storage loops are found from the netlist alone (`bihold/char/loops.py`). A transmission gate with a side on no gate
belongs to its logic stage, the others are stages of their own, directed in rounds from the nets already driven,
and a storage loop is a pair of stages that lead to each other. A net that controls access devices of two or more
loops is marked, as the clock kind, or as the set/reset kind when one of those devices has a supply on its
channel. On sky130_fd_sc_hd the rule marks the two internal clock nets of every flip-flop (and the set and reset
nets where there are any) and no net of a latch, clock gate or combinational cell.

The flops are split into six cores (the set of inputs other than the clock), and a variant of the estimate is
chosen by its per-net error on each core estimated without it, and by three held-out cores' flops (dfrtp_1,
dfstp_1, sdfrtp_1) run through the constraint and clock-to-Q benches, estimated against extracted, hold first.
Each written library records the digest of every netlist it was characterised on, and `bihold prelayout check`
fails when the current estimate differs.

A cell description (`cells/CELL.toml`) names the netlist, the pins and their roles, the Liberty `next_state`, the
data pin that the clock-to-Q bench drives (`[clock_to_q]`), the pins held at a level in every bench that does not
drive them (`[held]`), the storage nodes of both latches, and each constraint table with its expected
outcome (Q switches, or Q keeps its value). A pin whose effect depends on the other inputs (SE, DE) is searched in
each of its sensitising states (`states`, for example D=0 SI=1 and D=1 SI=0), and the larger value is written at
each slew pair. The loader works out Q before and after the edge from `next_state` in each state, and fails by
name on a state that does not sensitise the pin or an outcome that `next_state` contradicts. Decks are
templates in `decks/` with `<<field>>` fields. One ngspice process runs one table: it loads the models once and
runs the whole search for every slew pair in its control script, moving the edges with `alter`.

Every bench starts from the state of a flop in clocked operation (`bihold/char/prior.py`). The operating point is
solved with CLK high and both latches at Q's old level (`.ic` on the `[storage]` nodes), with the data pin of the
clock-to-Q bench at that level and the held pins at theirs, as after a capture of the old level. A pin whose
starting level differs (D ahead of a hold test, D and DE in the enable tables) then moves while CLK is high, CLK
stays high for four clock-to-Q guesses (1 ns for our cells and the kit's), falls with the table's clock ramp, and
the tested edges follow a low phase of eight guesses. Both phases are long enough that doubling them moves no
value we checked by more than 0.12 ps. This matters for a flop with clocked-inverter feedback: the stack node of
dfxtp_1's master feedback floats while CLK is low, and from an operating point with CLK low it sits at its
leakage level (1.80 V) rather than near 0.7 V, where a long high phase leaves it. The master is then written
faster at the tested edge, and the setup and hold found are smaller than in clocked use. Our own flops have
transmission-gate feedback and no such node.

| Step | Rule |
|---|---|
| Offset | D 50% to CLK 50%, counted in the safe direction |
| Failure | clock-to-Q pushed out by more than 10% (the cell description's `pushout`), or Q not at the new level with one 50% crossing |
| Search | nominal clock-to-Q at a relaxed offset, a bracket warm-started from the neighbouring slew pair, a secant on the log of the push-out to 0.05 ps, then a bisection on the capture criterion to 1 ps |
| Written value | the push-out criterion; both criteria are kept in `build/raw` |
| Simulator | the settings chosen in `reports/step.md`, stored in `cells/grid.toml` |
| Index | the kit's points plus points chosen from the curvature run in `reports/curvature.md`, refined by midpoint and cell-centre probes; a kit flop runs on the index recorded in its cell description for the corner (`[index.CORNER.TABLE]`, holding that corner's kit points), with no refinement |

The minimum pulse width of CLK, high and low, is searched by the same control script with the edges placed as a
pulse (`decks/place_pulse.sp`): two full ramps of the clock slew whose 50% points are the width apart, so a pulse
narrower than the ramp is their sum and turns back before the rail. The written value is the narrowest width at
which Q still switches once to the new level with clock-to-Q within the same 10% of its value at a wide pulse,
searched with D at 1 and at 0, the larger written. Clock-to-Q runs from the capturing edge (the leading edge of a
high pulse, the trailing edge of a low one). The tables are written as `timing_type : min_pulse_width` on the
clock pin (`rise_constraint` for the high pulse, `fall_constraint` for the low one) against CLK slew and refined at
the midpoints of their index. At slow clocks the flop fails at a cliff rather than by pushing out, so there the
written width is where capture is lost. The kit's own values at 0.5 and 1.5 ns are the full ramp, a pulse that
reaches the rail, so they are no reference for ours there (`reports/kit_median.md`, a diagnosis).

The own accuracy gates run on every library that `bihold sample` or `make lib` builds, in every state of every
table, and fail the build when missed:

| Gate | Bound (the specification's) | Report |
|---|---|---|
| unseen constraint and pulse-width points, one third into each interval | min(3 ps, max(2 ps, 5%)) | reports/unseen.md |
| push-out at the written values, four corners and one inner point of every constraint table, the first, last and one inner CLK slew of every pulse-width table | 10% within 2 points (a pulse width: within 12% at the value, at least 8% or no capture 1 ps narrower) | reports/pushout.md |
| whole timed path r1/Q, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__buf_1, r2/D with a 50% duty clock, OpenSTA against ngspice: the arrival at r2/D and the shortest period (OpenSTA's the larger of arrival plus setup and twice the larger pulse-width requirement, ngspice's where r2's clock-to-Q pushes out 10%), Q rise and fall at CLK slews 0.1 and 1.5 ns | 10% on each figure | reports/timed_path.bh_dff_tg_1.md |
| kit median of each kit flop on its estimated netlist: constraints over all entries and over the entries on the kit's own index points, and delays and slews | 25%, 25% and 10% | reports/kit_median.md |

CI does not rebuild the libraries that `make lib` commits, so every CI run gates them afresh (`python -m
bihold.qa.committed check`): in every state of every constraint and pulse-width table it searches the two points
that `cells/committed_gate.toml` lists, one third into the second and into the last interval of both axes (of the
CLK-slew axis for a pulse width), against the unseen-point bound, and simulates the push-out at the written value
at the inner grid point. The list is written by `python -m bihold.qa.committed points` in the commit that changes a
library, and a stale point fails. The planted fault `committed_entry_5ps` moves one gated entry by 5 ps and must
fail it.

CI also checks each gated kit flop's constraint median from signoff's reference table of its configuration, over
all entries and on the kit's own points (`python -m bihold.qa.kitmedian reference`), the committed libraries'
estimate digests (`bihold prelayout check`), that Yosys maps a four-stage scan chain onto bh_sdff_tg_1
(`python -m bihold.qa.readers scan`, with `extract`, because dfflibmap does not map a scan mux), and that no row of
`signoff/pending` names an accuracy gate (`python -m bihold.qa.pendinggates`).

## Measured

The whole CI run (`.ci/run` on a clean clone, an empty HOME, two cores by `taskset -c 0,1`, while `make kitmedian`
ran on six of the machine's other cores) took 27 min 35 s at d3f8560 and ended green: 3.6 min for the environment
and tests, 0.7 min for the round trip, 13.9 min for the sample, 5.0 min for signoff on its three configurations (of
which the planted faults took 271 s), and 4.4 min for the committed-library gate (32 tables of both committed
libraries, 88 ngspice jobs, 519 CPU seconds, all within their bounds). One session a table costs about an eighth of
the CPU time of one ngspice process a step on the same search (8.69 times in `reports/bench.md`, `make bench` at
e0297d1).

Starting every bench in the clocked prior state makes each transient longer, and the cost lies in the small steps
after the prior fall rather than in the length of the two phases. The committed sample was characterised by `bihold
--workers 2 sample` at 8f2a5b1 (its uncommitted changes were README.md alone) on two cores while `make lib` ran on
six others: 674 constraint slew pairs and 40 pulse-width CLK slews (two tables, each with D at 1 and at 0,
refinement adding 0.15 ns to both), 8769 transients, 1434 CPU seconds, and 17 min 16 s for the whole sample with its
gates (`reports/sample.md`).

In that sample the written high pulse of bh_dff_tg_1 is 161 ps at 0.01 ns CLK slew and 1394 ps at 1.5 ns, the low
pulse 236 and 1451 ps. The 18 unseen pulse-width points are within 1.91 ps of a fresh search (bound 3 ps), and
the six push-out points pass, the low pulse at 0.75 and 1.5 ns at a cliff (9.79% and 8.09% at the width, no
capture 1 ps narrower). All 154 unseen points and 46 push-out points pass (`reports/unseen.md`,
`reports/pushout.md`). signoff's arcs check works the cell at each pulse width at 0.01 ns and disturbs it 30%
short of it.

The whole timed path of that sample, r1/Q through inv_1 and buf_1 to r2/D with a 50% duty clock, agrees with
ngspice within 3.07% on the arrival and 5.79% on the shortest period (`reports/timed_path.bh_dff_tg_1.md`). At
0.1 ns CLK slew OpenSTA's period is 3.46% (Q rise, set by arrival plus setup) and 5.79% (Q fall, set by pulse
width by 1.6 ps) shorter than ngspice's, at which r2's clock-to-Q pushes out 10%. A setup that grows as the low
phase shrinks would give that sign; the gate does not measure r2's setup inside the path. At 1.5 ns the period is
set by the low pulse width (2 x 1.451 ns) and agrees within 0.28%, ngspice's capture failing at a cliff at the
same period. Each kit gate's Liberty arc differs from its estimated netlist by up to 13.8% (inv_1 fall) and 11.5%
(buf_1 fall), and the flop's clock-to-Q by 0.2%.

`python -m bihold.qa.kitmedian pulses` (`make kitpulses`) at a784576 searched dfxtp_1's pulse widths on its
estimated netlist (a diagnosis, not written into any library): at 0.01 ns CLK slew they are 1.7 ps narrower (high)
and 9.0 ps wider (low) than the kit's. At 0.5 and 1.5 ns the kit's values are the full ramp of the slew within 1 fs, a
pulse that reaches the rail, and ours are the narrowest pulse that still captures, 32 to 44% narrower
(`reports/kit_median.md`).

The library of our flops was characterised by `bihold --workers 6 --build build/librun lib`, started at 8f2a5b1,
which wrote its reports at 3c9a7a8. With the kit-flop library of that run it took 3428 constraint slew pairs and 82
pulse-width CLK slews in every state, 44628 transients, 9522 CPU seconds, 30 min on six workers for the
characterisation and 36 min in all. The kit-flop library was characterised by `bihold --workers 7 --build
build/librun lib --libraries kitflops`, started at 6c82212 (1634 constraint slew pairs, 20146 transients, 3142 CPU
seconds, 9.5 min for the characterisation), and written and gated from its raw results by `lib --from-raw` at
c417641. Every own gate passes in every state (`reports/bihold_tt_025C_1v80/` and `reports/kitflops_tt_025C_1v80/`):

| Library | Unseen points (worst error against its bound) | Push-out points | Second looks | Timed path (worst) |
|---|---|---|---|---|
| bihold_tt_025C_1v80 | 315 of 315 (bh_sdff_tg_1 SI_hold_rising_fall +2.72 ps, bound 3.00 ps) | 92 of 92 | 7 of 7 | +7.66% (bh_sdff_tg_1, period at 0.1 ns, Q fall) |
| kitflops_tt_025C_1v80 | 214 of 214 (edfxtp_1 DE_setup_rising_fall +2.63 ps, bound 3.00 ps) | 60 of 60 | 4 of 4 | no cell of ours |

Both configurations end in SIGNOFF PASS, including signoff's arcs check, which runs a select pin's setup and hold
storing either level. In the SE and DE tables the two states differ by up to 198 ps, and in seven of the eight tables
each state sets some entries (`states.md` in each report folder): in bh_sdff_tg_1's SE_hold_rising_rise D=1 SI=0 sets
66 entries, mostly at low slews, and D=0 SI=1 the other 33. Where the states cross, the written larger value has a
valley that bilinear lookup overshoots, so edfxtp_1's recorded index has points added along those lines
(DE_setup_rising_rise every 0.125 ns between 0.75 and 1.5 ns, 0.875 ns in DE_hold_rising_rise and 0.625 ns in
DE_hold_rising_fall, each where a run of `make lib` missed the unseen-point bound). Its D_hold_rising_fall bends
along CLK slew near 1 ns and along D slew below 0.1 ns, where the hold is small and the bound 2 ps, and bilinear
lookup lies furthest from such a curve in the middle of an interval, so that table has 1.25 ns on the CLK axis and
0.055 ns on the D axis, as dfxtp_1's has (`tests/test_interval_middles.py` searches it directly at D 0.03 ns and CLK
1.25 ns). edfxtp_1's keep-value tables flip rather than glitch: at the written value Q moves by 0.01 to 0.42% of the
swing, so no offset shows the 10% excursion, and the push-out check judges such a point at the written value and 1 ps
tighter.

The kit's edfxtp_1 has a constraint median of 9.56% over 817 entries and 8.84% over the 72 on the kit's own index
points (bound 25% on each), and a delay and slew median of 5.31% (bound 10%), from the kit-flop library above, from
signoff's reference table in the CI run at d3f8560 and from `make kitmedian` at d3f8560 (`reports/kit_median.md`).
Its bare plain netlist gives 24.69% (26.17% on the kit's points) and 23.12%, and its extracted layout 15.63% (16.01%)
and 6.62%, so on this flop the estimate is closer to the kit than the layout through our benches. At the median of
each table, its D hold fall is the most optimistic (ours 40.2 ps below the kit's, and 52.6 ps below on the extracted
layout) and its DE setup rise has the largest error (16.2%).

The kit flop sky130_fd_sc_hd__dfxtp_1 is in the sample library and in the kit-flop library, characterised on its
estimated netlist (estimate drive1_reach_marks, digest b88ea2e6f822). Against the kit's tables its constraint median
is 14.97% over 342 entries and 15.97% over the 36 entries on the kit's own index points (the specification's bound is
25% on each), and its delay and slew median 3.98% (bound 10%). `make kitmedian` at d3f8560, the sample at 8f2a5b1 and
the kit-flop library above gave these figures, and so did our count from signoff's reference table in the CI run at
d3f8560. The bare plain netlist gives 27.11% (28.64% on the kit's points) and 24.57%, the kit's extracted layout
11.01% (11.33%) and 5.24%.

- At the median of each table, our hold is 7.0 ps (fall) and 10.2 ps (rise) below the kit's, against 2.0 ps above
  and 4.6 ps below from the extracted layout, and our setup 34.5 and 19.0 ps above it, against 31.7 and 18.4 ps
  (`make kitmedian` at d3f8560).
- The estimate puts dfxtp_1's two internal clock nets 0.20 fF above their extracted totals, and on the flops of the
  held-out cores 22 of 28 clock nets are within 0.3 fF of extracted, the largest miss 0.49 fF (sdfbbp_1)
  (`reports/prelayout.md`, a diagnosis: no gated flop enters the fit or the choice).
- These bench figures come from the earlier start of the benches, an operating point with CLK low and the slave
  alone set, and were not run again: every variant of the estimate with the loop terms gave dfxtp_1 12.80 to 16.50%
  over all entries and 13.75 to 18.50% on the kit's own points, and without them 16.58 to 20.89% and 19.41 to
  25.29% (`make prelayout-flops FLOPS=sky130_fd_sc_hd__dfxtp_1`, `reports/prelayout_flops.md`, a diagnosis made after
  the choice), and three held-out flops through the benches had hold medians between 10.7 ps below and 8.4 ps above
  their extracted layout's (`reports/prelayout.md`).

## Layout

| Folder | Contents |
|---|---|
| bihold/liberty | grammar, reader, writer, tree, table lookup, verbs, semantic diff, scale and clamp, round trip, peer benchmark |
| bihold/char | corner, cells, SPICE reader, storage loops, pre-layout estimate and its fit, decks, jobs, searches, studies, flow, cell writer |
| bihold/gated.py | the gated kit flops and the families built on their cores |
| bihold/qa | own gates and checks: unseen points, push-out, timed path, kit median, second look, readers, pending list |
| cells, verilog | our netlists, cell descriptions, the estimate's coefficients (`cells/prelayout.toml`) and behavioural models |
| decks, sta | ngspice templates, OpenSTA and Yosys scripts |
| signoff | configurations, locked limits, the pending list |
| liberty, reports | committed Liberty and short reports, each naming the run that made it (reports/LIBRARY/ for make lib's libraries) |
| tests | pytest; cases/ (our inputs), faults/ (planted test bugs) |
