# Bihold

Bihold is a Python toolkit for a foundation IP group that adds small flip-flops to sky130. It reads and writes
Liberty, and it characterises setup, hold and clock-to-Q of the group's flops with ngspice, writing models that
OpenSTA and Yosys read. Every number in a written library comes from our own ngspice runs on the machine's kits.

## Set-up

On a fresh machine with the kits in `$PDK_ROOT` and ngspice, OpenSTA (`sta`), Yosys and `signoff` on the path:

    make sample     # characterise the CI sample, run the own gates, write the library and sign it off
    make test       # the tests
    make roundtrip  # Liberty round trip of every sky130_fd_sc_hd and sg13g2_stdcell corner

Each creates the Python environment (`.venv`) on first use. `.ci/run` is what CI runs: it installs what it needs,
runs `make test`, the Liberty round trip of three kit files, the sample and `signoff run` on every configuration,
and prints `signoff/pending`.

## Sign-off

`signoff` is a tool the project needs: it is the project's sign-off, and it re-simulates what we write. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason. The specification's limits are the locked `signoff/*.limits.toml` files.

| Configuration | Cells | Library |
|---|---|---|
| signoff/cisample.toml | bh_dff_tg_1, sky130_fd_sc_hd__dfxtp_1 | build/lib/cisample_tt_025C_1v80.lib, built fresh in CI and compared with the committed liberty/cisample_tt_025C_1v80.lib |

signoff simulates the same estimated netlists as our benches (`netlist = "build/{corner}/{cell}.spice"`), which
`bihold prelayout write` makes from the committed coefficients before every signoff run.

## Liberty

The reader is a lark LALR grammar (`bihold/liberty/grammar.lark`) fed by a scanner that matches the grammar's
terminals with one regex. Every statement keeps its line, and every value its source text, so an unedited number is
written exactly as read. At read time every index and values string must hold strict Liberty numbers (no
underscore, no nan) with as many entries a row as its index, and the common groups must stand under the parents
Liberty allows, which places an extra or a missing `}` at its line. Any failure is a `LibertyError` with the file and
line, and a `bihold liberty` verb that fails returns status 2 and writes nothing.

| Verb (`bihold liberty ...`) | Behaviour |
|---|---|
| `split LIB -o DIR` | one complete library a cell, each cell at its place among the header's statements, and `DIR/manifest` with the cell order |
| `merge DIR` or `merge FILE... -o OUT` | cells of several libraries under one header; a header that differs is an error naming the first differing statement |
| `subset LIB --cells ...` | keep the named cells |
| `scale LIB --time-unit 1ps` or `--capacitive-load-unit 1ff` | exact decimal change of unit by each number's dimension (internal power energies follow the capacitance unit); an attribute, table or template variable of unknown dimension is an error |
| `scale LIB --factor F --tables KIND...` | multiply the values of the named table kinds |
| `edit LIB --path P --set NAME=VALUE` or `--delete NAME` | one attribute at a path such as `cell (X)/pin (Q)/timing [related_pin=CLK] [2]` |
| `clamp LIB --name NEW` | negative entries of the hold tables (or the named constraint tables) written as 0.0 under a new library name |
| `diff A B` | semantic difference, each with both files' line numbers; status 1 when any |

The diff matches named groups by type and arguments, timing groups by related_pin, timing_type, timing_sense, when
and sdf_cond, internal_power by related_pin, related_pg_pin and when, leakage_power by when and related_pg_pin, and
vector groups by reference_time and every index but the time axis. Members that still share a key are paired in
order, and a difference in their count is reported. Numbers and table entries compare as floats.

`make roundtrip` reads each of the 24 kit files, splits it, merges the cell files back, writes the result, has
OpenSTA read it and compares it with the input (`reports/roundtrip.md`). It also times liberty-parser, the peer
reader, on the sky130 tt file in the same process, and runs liberty-parser's own round trip of sg13g2 typ_1p20V_25C
through OpenSTA. FIGURES

## Method

A plain netlist, ours or the kit's, has no source/drain geometry and no wiring. Every bench therefore simulates its
pre-layout estimate, build/CORNER/CELL.spice: AD, AS, PD and PS on each transistor from the class of each terminal
(on a supply, a series node, or a contacted node shared by one, two or more diffusions of its polarity), and a
capacitor to ground on every net from a linear model of the net's gate and diffusion terminals, whether it is a
port, and how many channel-connected stages it reaches. Both are fitted on the kit's extracted layouts (`signoff
extract`) of latches, clock gates and combinational cells, never a flip-flop, and the variant is chosen by its
per-net error on validation cells and by two latch pairs run through the same benches, estimated against extracted
(`make prelayout`, `reports/prelayout.md`, coefficients in `cells/prelayout.toml`). Each written library records the
digest of every netlist it was characterised on, and `bihold prelayout check` fails when the current estimate
differs.

A cell description (`cells/CELL.toml`) names the netlist, the pins and their roles, the storage nodes that set a
prior state, and each constraint table with its expected outcome (Q switches, or Q keeps its value). Decks are
templates in `decks/` with `<<field>>` fields. One ngspice process runs one table: it loads the models once and
runs the whole search for every slew pair in its control script, moving the edges with `alter`.

| Step | Rule |
|---|---|
| Offset | D 50% to CLK 50%, counted in the safe direction |
| Failure | clock-to-Q pushed out by more than 10% (the cell description's `pushout`), or Q not at the new level with one 50% crossing |
| Search | nominal clock-to-Q at a relaxed offset, a bracket warm-started from the neighbouring slew pair, a secant on the log of the push-out to 0.05 ps, then a bisection on the capture criterion to 1 ps |
| Written value | the push-out criterion; both criteria are kept in `build/raw` |
| Simulator | the settings chosen in `reports/step.md`, stored in `cells/grid.toml` |
| Index | the kit's points plus points chosen from the curvature run in `reports/curvature.md`, refined by midpoint and cell-centre probes; a kit flop runs on the index recorded in its cell description, with no refinement |

The own accuracy gates run on every sample build and fail CI when missed:

| Gate | Bound (the specification's) | Report |
|---|---|---|
| unseen constraint points, one third into each interval | min(3 ps, max(2 ps, 5%)) | reports/unseen.md |
| push-out at the written values, four corners and one inner point of every table | 10% within 2 points | reports/pushout.md |
| whole timed path, OpenSTA against ngspice of two flops back to back | 10% | reports/timed_path.bh_dff_tg_1.md |
| kit median of each kit flop on its estimated netlist: constraints, and delays and slews | 25% and 10% | reports/kit_median.md |

CI also checks each gated kit flop's constraint median from signoff's reference table
(`python -m bihold.qa.kitmedian reference`), the committed libraries' estimate digests (`bihold prelayout check`),
and that no row of `signoff/pending` names an accuracy gate (`python -m bihold.qa.pendinggates`).

## Measured

The whole CI run (`.ci/run` on a clean clone, an empty HOME, two cores by `taskset -c 0,1`, while other runs used
the machine's other six cores) took 23 min 45 s at commit 5397f4d on 2026-12-20: 2.4 min for the environment and
tests, 17.5 min for the sample (characterisation 13.2 min, 674 constraint slew pairs at 12.0 transients a pair,
`reports/sample.md`), and 3.8 min for signoff, of which the three planted faults took 220 s. That run ended at its
last own check, the digest check of the committed libraries, on a bug fixed in commit 21d08a6; the times are its
own. One session a table costs about an eighth of the CPU time of one ngspice process a step on the same search
(`reports/bench.md`).

The kit flop sky130_fd_sc_hd__dfxtp_1 is in the written library, characterised on its estimated netlist. Against the
kit's tables its constraint median is 24.95% over 342 entries (the specification's bound is 25%) and its delay and
slew median 6.50% (bound 10%). Our bench gave these figures (`make kitmedian` at 6d68b48 from a fresh clone,
`reports/kit_median.md`), and so did signoff's reference table in the CI run at 5397f4d. The bare plain netlist
gives 27.31% and 24.55%, the kit's extracted layout 11.52% and 5.40%.

The constraint pass is narrow:

- On the kit's own 3 by 3 points alone the median is 27.7% (a diagnosis).
- The estimate puts the flop's two internal clock nets (a_27_47, a_193_47) 0.82 and 0.87 fF below their extracted
  totals (`reports/prelayout.md`). The constraint errors are one-sided, setup 17 to 21% high and hold 32 to 35% too
  negative at the median of each table, which is what an internal clock that switches early would give.
- Of the six variants of the estimate, only the chosen one brings the flop within 25%; the others give 27.7% to
  34.1% (`reports/prelayout_flops.md`, a diagnosis made after the choice). The latch-pair bench that chose it puts
  the next variant under the rule, drive1_stages, only 0.04 points behind (`reports/prelayout.md`), while on the
  flop the two are 5.4 points apart (24.95% and 30.34%).

## Layout

| Folder | Contents |
|---|---|
| bihold/liberty | grammar, reader, writer, tree, table lookup, verbs, semantic diff, scale and clamp, round trip, peer benchmark |
| bihold/char | corner, cells, SPICE reader, pre-layout estimate and its fit, decks, jobs, searches, studies, flow, cell writer |
| bihold/qa | own gates and checks: unseen points, push-out, timed path, kit median, second look, readers, pending list |
| cells, verilog | our netlists, cell descriptions, the estimate's coefficients (`cells/prelayout.toml`) and behavioural models |
| decks, sta | ngspice templates, OpenSTA and Yosys scripts |
| signoff | configurations, locked limits, the pending list |
| liberty, reports | committed Liberty and short reports, each naming the run that made it |
| tests | pytest; cases/ (our inputs), faults/ (planted test bugs) |
