# ucharge-macro

An open-source library of energy-recovery (adiabatic) standard cells and tiled macros for
SKY130 thick-oxide logic (sky130_fd_pr__nfet_g5v0d10v5 / pfet_g5v0d10v5) at 3.3 V, in
Python. The central cell is the EEL gate (energy efficient logic, a cascode-voltage-switch
pair clocked by a four-phase trapezoidal power clock CK, with MNR1/MNR2 that return both
output rails to 0 V while PULSE is high). Every cell is drawn from source with gdstk from a
design-rule table, signed off with Magic, the kit's KLayout deck and netgen, simulated
after extraction with ngspice, and delivered with LEF, Liberty, Verilog and SPICE views.
What it is today: the cells of use case 1 (tap, fill_1/2/4, eel_buf, ecrl_buf, the input
driver eel_in and the static inv_3v3), their four-stage chains and the routed rows' energy
report. Use case 2 is not built: the logic leaves (eel_and2, eel_or2, eel_xor2, eel_maj3,
eel_aoi21), the latch latch_3v3, the adder4 macro, its 512 vectors, its LEF and Liberty and
the block around it do not exist. Of use case 3 only one doubled contact pair of eel_buf,
the MNR1 drain cut and the relaxed-rule report are tested, by DRC and LVS, not by
simulation. `UNMET.md` lists every deliverable of the specification not built and proven,
and every figure not met.

The product specification is `spec.yaml` (a copy of the project's specification values,
kept identical by a test) and the project's SPEC.md beside the shared copy. Every bench,
the Liberty characterisation and the independent benches drive PULSE with its one shape
(spec.yaml `power_clock.pulse`, SPEC.md "Power clock and PULSE"): in each wait quarter
10 % low, a 10 % rise, a plateau, a slow 40 % fall and 10 % low before the residual window.

## Two commands on a fresh machine

    make all     # builds every cell from source, signs it off, simulates, regenerates the views, routes the block, writes reports/
    make test    # the test suite in five stages, each only after every earlier one passed (what .ci/run calls)

Both create the Python venv `.venv` (gdstk, numpy, pytest, PyYAML from PyPI) first. The
EDA tools are used as installed on the machine: Magic 8.3, netgen, KLayout 0.30, ngspice 45,
OpenROAD/OpenSTA, Yosys, Icarus Verilog; the kit is `$PDK_ROOT/sky130A` (`PDK=sky130A`).
A missing or unknown kit makes every kit-dependent test fail with `nokit`.
`make all` leaves each cell's GDS in `build/cells/<cell>.gds` (GDS is never committed).

`make all` runs, in order: `cells` (GDS from source), `signoff` (Magic and KLayout DRC of
each cell between taps and in a three-row abutment array, netgen LVS and the tap strip
test of each logic cell, the fill-row test of each fill cell, the relaxed-rule report,
the kit XOR), `sim` (four-stage EEL, ECRL, eel_in and static chains on the Magic-extracted
netlists at tt and ss: wait residual, settled level, swing, Verilog match), `views` (LEF
equality, Liberty regeneration within tolerance, the independent re-simulation, the cell
pictures), `block` (the routed block of every cell: DRC, LVS, phase rule, STA), `energy`
(use case 1: the three routed chains' energy bench and its independent check) and
`report` (`reports/REPORT.md`). Each step exits non-zero when its gate fails.

`make test` (`ucharge/stages.py`) runs the test files in five stages, in this order: spec
and rules, cells (DRC, LVS, relaxed rules, XOR), simulation, views (LEF, Liberty, Verilog),
block (SDC, phase rule, routed block). A stage runs only once every earlier stage has
passed (SPEC.md "The CI check"), and it passes only when pytest exits 0 with no test
skipped, xfailed or xpassed. After the first stage that fails, each later stage is listed
as not run, naming the stage that stopped it, in the CI log and `build/stage_times.md`,
and `make test`, so CI, fails. The specification's order is one of cells as well: the
central cells and the routed block first, then sequential cells, more cells only after
these pass. Every cell built today is a row cell of use case 1 (the EEL cells and those
around them), tested in every stage with the routed block; no sequential cell (latch_3v3)
is built, so that part of the order holds nothing yet.
The views stage runs before the block stage, although SPEC.md numbers the routed block
(item 5) before the views (item 6): the block is routed with the committed LEF and Liberty
files, which the views stage holds equal to the regenerated ones.

**CI time.** SPEC.md "The CI check" gives CI 60 minutes, on a machine that may have two
cores. Most of it is ngspice: each simulation runs once per CI run, in single-threaded
processes: the energy bench's and the energy check's as many at once as the cores the run
may use (`kit.cores()`, which honours `taskset`), the other benches' one per corner. Transients are solved by ngspice's KLU solver (`.options klu`) instead of its
default SPARSE 1.3: the same equations, and every committed report and Liberty figure
stands (`make all` on a clean clone leaves `git status` clean). KLU's share of SPARSE's
time, measured on the same decks side by side: 57 % on the energy bench's extracted rows,
66 % on the energy check's, 72 % on a corner's characterisation. The leakage operating
points (characterisation and the independent bench) keep SPARSE 1.3. eel_in's leakage
with D high is 8 fA, where the two solvers' rounding differs by 1 %, the regeneration
tolerance, so that figure reproduces only with the same solver.

Measured on two cores of an 8-core machine (`taskset -c 0,1`, nothing else running), two
runs: 1181 s (setup 19 s, spec and rules 7, cells 162, simulation 780, views 147, block
67) and 1440 s. Before KLU and one process per core it was 1871 s there, with other work
on the other cores. Wall times on that machine vary by about 20 % from run to run. The
energy check now simulates every row of `reports/energy.csv` (ten runs, each corner at
five frequencies) instead of 25 MHz alone: its module takes 584 s on those two cores
alone, 420 s more than before. Two full runs since took 2097 s (other simulations on the
other six cores for its first quarter hour) and 2160 s (nothing else running; setup 18 s,
spec and rules 21, cells 165, simulation 1591, views 304, block 61), every stage 15 to 30 %
slower than in the runs above, the energy bench's among them. A two-core machine whose
cores simulate about 2.4 times more slowly took 4312 s before KLU. Nothing has measured
it since; stage by stage in the same proportions it would now take 3600 to 4800 s, over
the 60 minutes. No check in CI times CI itself, so `ci_minutes` stays in
UNMET.md. The stage
runner prints each stage's eight slowest tests.

The routed block (`ucharge/flow/block.py`, `reports/block.md`) is one row: a block input
D through inv_3v3 into eel_in on CK0, then eel_buf and ecrl_buf stages alternating over
two rounds of the four phases, fill_2, fill_1 and fill_4 in gaps, and taps at the ends and
within 15 um of every cell. OpenSTA times the static path into eel_in's D against CK0
with the phase SDC; the phase rule accepts a static driver whose inputs, traced back
through static cells, are timed for the phase.

## Layout of the repository

| folder | concern |
|---|---|
| `ucharge/rules/` | design-rule table (`rules.yaml`: kit minimum and relaxed columns, each naming its Magic/KLayout rule) and its loader |
| `ucharge/geometry/` | layers, the row template (`template.py`), gdstk drawing in integer nm |
| `ucharge/cells/` | the cell list with kinds (`library.py`), one generator per cell family (`eel.py`: eel_buf, ecrl_buf, eel_in; `static.py`: inv_3v3; `tap.py`; `fill.py`), test structures (`arrays.py`) |
| `ucharge/signoff/` | Magic DRC, KLayout DRC, extraction and netgen LVS (Tcl beside Python), the fill-row test, relaxed-rule report, kit XOR, contacts per terminal |
| `ucharge/sim/` | ngspice sessions (one process per corner), power-clock stimulus, the chains of every cell kind, measurements, Verilog match, deck check, sizing, the independent Liberty bench (`independent*.py`), the independent energy check (`energy_check*.py`) |
| `ucharge/views/` | Liberty characterisation (`char_clocked.py`, `char_static.py`) and writer, Verilog models, LEF writer, cell pictures, each cell's pin order (`pins.py`) |
| `ucharge/flow/` | SDC, phase rule, the routed block (OpenROAD) |
| `views/lef`, `views/lib`, `views/verilog`, `views/spice` | committed views; `views/spice` holds the hand-written schematics, each `.subckt` line in the cell's pin order: the Verilog header's ports, then VGND VNB VPB VPWR as the LEF has them |
| `tests/` | pytest, ordered rules -> cells -> simulation -> views -> block; `tests/cases/` inputs the project writes |
| `reports/` | short committed reports; `UNMET.md` is the one list of what is not met yet (figures, and deliverables not built) |

## Row template

Rows are 4.07 um high with a 0.48 um site (`ucharge_hv`) and a 0.37 um met1 pitch. VGND
(bottom) and VPWR (top, the DC n-well bias) are 0.48 um met1 rails over 0.24 um li1 rails,
centred on the row edges; rows mirror top-bottom. hvi covers the whole cell; the n-well and
the nsdm/psdm split run edge to edge from y = 2.07 um, so abutting cells merge them. Logic
cells carry no ties; the two-site `tap` cell ties the n-well to VPWR and the substrate to
VGND. Signal pins are on li1.

The power clocks run on eight contiguous met2 tracks on the 0.37 um grid, 0.18 um wide,
between the rails: PULSE0-PULSE3 on tracks 1-4 (y = 0.555 ... 1.665 um), CK0-CK3 on tracks
5-8 (y = 2.035 ... 3.145 um). Every cell draws all eight across its width, so straps form by
abutment (rows have no gaps: scripted placement). A cell is phase-free: its CK and PULSE
pins are met1 stubs that widen to a via-pair landing over their four tracks, and the tiler
drops a via1 pair onto the track of the cell's phase. In a routed block the tracks and the
via pairs are also pre-routed special nets, so the router treats them as fixed; CK is a
clock to OpenSTA (LEF USE CLOCK). See `docs/template.md`.

## Cells

| cell | kind | sites | area (um2) | devices (W/L um) | pins |
|---|---|---|---|---|---|
| tap | well and substrate ties | 2 | 3.9072 | none (n+ tie to VPWR, p+ tie to VGND) | VGND VPWR |
| fill_1 | fill | 1 | 1.9536 | none | VGND VPWR |
| fill_2 | fill | 2 | 3.9072 | none | VGND VPWR |
| fill_4 | fill | 4 | 7.8144 | none | VGND VPWR |
| eel_buf | EEL, power-clocked | 9 | 17.5824 | MP1/MP2 p 1.0/0.5; MN1/MN2, MNR1/MNR2 n 0.42/0.5 | A AB CK PULSE Y YB |
| ecrl_buf | ECRL, power-clocked | 6 | 11.7216 | MP1/MP2 p 1.0/0.5; MN1/MN2 n 0.42/0.5 | A AB CK Y YB |
| eel_in | input driver, power-clocked | 11 | 21.4896 | eel_buf's six; inverter p 1.0/0.5, n 0.42/0.5 | D CK PULSE Y YB |
| inv_3v3 | static CMOS on VPWR | 4 | 7.8144 | p 1.0/0.5, n 0.42/0.5 | A Y |

Every cell also has the VGND/VPWR met1 rails, the eight met2 clock tracks and the body pins
VPB (n-well) and VNB (substrate) where it has devices; the tap ties the bodies to the rails.
The table is checked against the built cells (`tests/test_13_readme.py`).

- `ecrl_buf` is eel_buf without MNR1/MNR2 and PULSE, device for device. Six sites, not
  fewer: the n-well ends at the cell edge, so the three-column p strip keeps 0.36 um
  (diff/tap.17) from both edges. It is reduced-swing: over the middle half of every hold
  quarter every sample of its high rail stays at or above 0.95 VDD and every sample of its
  low rail at or below 0.05 VDD (gated, every stage and rail, tt and ss); in wait its rails
  float near |Vtp| (about 1.0 to 1.2 V), reported, not gated.
- `eel_in` turns a static 3.3 V level D into a dual-rail EEL output: eel_buf's core with
  A = D and AB made by a static inverter inside the cell (on VPWR/VGND). D must be stable
  around the rise of its CK (setup and hold of D in the Liberty file). Eleven sites (the aim
  was at most 12); D crosses the core on poly under the PULSE bar.
- `inv_3v3` is the static reference, PMOS and NMOS as eel_buf's MP and MN. Four sites, not
  the three aimed at: the p diffusion keeps 0.36 um from the n-well edge on both sides.
- `fill_1/2/4` continue rails, tracks, wells and implants. Alone, fill_1's n-well and hvi
  are one site wide (under nwell.1 and hvi.1), so its relaxed-rule report is read in its
  row (tap|fill_1|tap); and a fill_1 must not stand between two logic cells, whose n-strip
  hvntm bands would then be one site apart (hvntm.2): use fill_2 or move a neighbour
  (the block's row check refuses it).

![eel_buf](docs/img/eel_buf.png) ![eel_in](docs/img/eel_in.png)

`make all` draws every cell into `build/pictures/` with KLayout and the kit's layer colours
(implants, hvi, the boundary and the met2 clock tracks hidden); the two above are copied to
`docs/img/` and a test re-renders them.

## eel_buf

Nine sites (4.32 x 4.07 um). PMOS MP1/MP2 1.0/0.5 um, NMOS MN1/MN2 and MNR1/MNR2
0.42/0.5 um (one n strip: VGND | A | YB | PULSE | CK | PULSE | Y | AB | VGND). The widths
are re-derived in `docs/sizing.md` (`python -m ucharge.sim.sizing` re-runs the sweep): the
wait residual is set by MNR's width (charge pushed onto the floating rail when PULSE
falls), so MN/MNR are at the device minimum; the PMOS is at the row's maximum, which
costs the least CK energy. The PULSE pin and the cross-couple lines are placed, and a CK
li1 shield drawn, so that PULSE couples alike and little into Y and YB.
The n strip has one contact per terminal (a 0.42 um strip has no room for two); the
cross-coupled gate contacts have one each (no room between the strips); the CK
shield joins the CK pin by one mcon (its li1 is one cut high); every other terminal
has two or more (the contacts check, "How the gates decide").

## Verilog models

`views/verilog/<cell>.v`, every delay read from the tt Liberty file (power-clocked cells
at CK transition 6.0 ns and 10 fF, inv_3v3 at input transition 0.1 ns and 10 fF). The
power-clocked cells are clocked by CK like their Liberty arcs: after the rise delay that
follows CK's rising 50 % point the outputs take the input (eel_buf and ecrl_buf: Y = A,
YB = AB, x for an invalid dual-rail input; eel_in: Y = D, YB = !D); after the fall delay
that follows CK's falling 50 % point both rails return to 0. Outside hold the models show
the new value after the rise delay and both rails 0 after the fall delay; for ecrl_buf
that 0 stands for a rail left floating near |Vtp| (about 1 V), which reads as a logic 0.
inv_3v3 is combinational (Y = !A with its rise and fall delays); tap and fill cells have
power pins only.

## Use case 1: the four-stage EEL chain and its energy

**Tiling.** A chain is one row, cells abutted without gaps between two taps (so the eight
met2 tracks join into straps): `tap | eel_in | eel_buf x 4 | eel_buf | tap`. eel_in turns
the static input D into dual rail on CK3/PULSE3; stage s (s = 0..3) is an eel_buf on
CK(s mod 4)/PULSE(s mod 4) fed by the stage before; the fifth eel_buf (CK0) is the last
stage's load. Change D in the middle of CK3's wait quarter; stage s holds the bit D had one
cycle earlier in its hold quarter. `ucharge.flow.block.energy_chain(cells, "eel")` describes
the row (`"ecrl"`: ecrl_buf stages; `"static"`: six inv_3v3) and
`python -m ucharge.flow.energy_blocks` places, routes, signs off (DRC, LVS, phase rule,
STA) and extracts all three rows whole (flat, R and C, per corner).

**Running the bench.** `make energy` (part of `make all`), or

    PYTHONPATH=. .venv/bin/python -m ucharge.sim.energy_bench

routes and extracts the three rows, then drives each extracted row with the spec's
trapezoid CK0..3 and PULSE0..3, VPWR at 3.3 V, PRBS7 on D with 100 ps edges and 10 fF on
every counted output rail, 4 warm-up and 16 measured cycles, at tt and ss, at 25 MHz and
250 kHz (and the EEL and static rows over the `sweep_hz` frequencies). A row's sources are
shared by its six cells, so each figure is the row's total per cycle divided by six
(reports/energy.md says how each is counted). Per corner one single-threaded ngspice
process loads the models once and runs the acceptance benches as one circuit, one
transient per frequency, every PWL source altered to the next frequency's waveform in
between (and checked against it in the results); a second process per corner runs the
sweep the same way. It writes `reports/energy.csv` (one row per chain, corner and
frequency), `reports/energy.md` (sizings, data, loads, netlists, every ratio, per-source
figures, residual per stage, the crossovers, the physical cross-checks, the time-step
check) and `reports/energy_sweep.csv` (the energy curves over the sweep), each into
`build/fresh/reports/` and over the committed files only when they differ past the
tolerance given under "Figures and the unmet list", and draws into `build/report/`: one measured cycle of the EEL row, the ECRL rails beside EEL's,
energy and residual against frequency. The picture below is drawn from the committed
`energy_sweep.csv`, which the test holds within 1 % of a fresh run; a run leaves that file,
and so the picture, as committed unless its figures moved further (see "Figures and the
unmet list"). The test is `tests/test_sim_energy.py`.

![energy per stage and cycle against frequency](docs/img/energy_vs_frequency.png)

**The result, honestly.** Per stage and cycle against the static inv_3v3 chain (same
widths, loads and data), routed and extracted:

| corner, frequency | EEL adiabatic (CK + PULSE net) | EEL with PULSE from a CMOS square driver | ECRL |
|---|---|---|---|
| tt, 25 MHz | 0.96 | 3.72 | 0.85 |
| tt, 250 kHz | 0.44 | 3.17 | 0.75 |
| ss, 25 MHz | 1.06 | 4.42 | 0.96 |
| ss, 250 kHz | 0.42 | 3.73 | 0.45 |

- EEL wins only with every clock, PULSE included, driven adiabatically, and only below
  about 27 MHz (tt) or 19 MHz (ss): at 250 kHz it takes 0.44 of the static energy, the
  target is 0.40.
- With PULSE driven square, EEL loses at every frequency, by 3 to 4.5 times: a stage's
  share of the PULSE nets is about 11 fF at tt (its pin, and four cells' length of track,
  since every phase's track runs the whole row), charged to VDD every cycle and never
  recovered: about 127 fJ against the static stage's 45 fJ. A library PULSE driver that
  recovers that charge is the next release's job.
- The 50 mV wait residual of the counted stages holds at both corners, 25 MHz and 250 kHz
  (41.3 mV worst, ss 25 MHz, stage 2, whose output wire the router ran under its own
  PULSE track), and up to 100 MHz at tt but only up to 25 MHz at ss (50.7 mV at 50 MHz);
  eel_in's lightly loaded rails in the row reach 74-79 mV at 25 MHz. These misses and the
  targets are rows of UNMET.md.

## Figures and the unmet list

`reports/REPORT.md` collects the measured figures: DRC counts and LVS per cell, area,
residual and settled level per stage, rail and corner, the Liberty arcs, the independent
re-simulation, the routed block, and the table of gates (`reports/gates.md`: each gate,
its limit, its just-past cases on both sides, its damaged copies and the reason each is
caught). Committed reports carry no run times or absolute paths, and a simulated
figure's last digits differ from machine to machine, so a run never writes its own digits
over the committed ones (`ucharge/committed.py`): each command puts its reports in
`build/fresh/` and writes the committed ones (signoff, chain, independent, block, energy
CSVs and markdown, energy check) anew only when one of them differs in a word, a line or a
count, or in a figure by more than 1 % of the larger plus one unit of its last printed
digit (the specification's tolerance for a committed figure against a regenerated one,
SPEC.md "Definitions", Tolerances), and then all of that command's files together, so the
committed ones always come from one run. A report made from another committed file names
that file's digest (the independent bench each Liberty file, the energy check
`energy.csv`), so a change to it is a change in words. REPORT.md, liberty.md and the
energy picture in docs/img are drawn from the committed files alone, and tests hold each
equal to what its command draws from them. So `make all` on a
clean clone leaves `git status` clean unless a figure moved past that tolerance, or a word
changed, which is then a result to commit. CI runs `make test`, not `make all`, and holds
each of these committed files by the same rule to the text that the tests' own run of its
command gives (`ucharge.committed.stale`, `tests/held.py`): signoff.md to the cells
stage's sign-off records, chain.md to the chain run, independent.md to the independent
bench, the energy CSVs and markdown to the energy bench, energy_check.md to the energy
check (simulation stage) and block.md to the routed block (block stage). A committed
figure that no run gives fails its stage, naming the report, the line and both figures;
`tests/test_05_committed.py` names the test that holds each report and fails on a file in
`reports/` that is neither held nor drawn from committed files, other than gates.md (written
beside the tests, not by a command).
The case `c-stale-chain-report` (tests/fixtures, and ../shared/cases in CI) is read
against the chain run the same way. The ratio table under "The result, honestly" is held
to reports/energy.md. Not held to any run: the other figures quoted in this README's
prose, and the sweep table of `docs/sizing.md`, whose command (`python -m
ucharge.sim.sizing`) neither `make all` nor CI runs. What this does not give: a real change of a
figure within 1 % is not written either (the same tolerance the tests hold the committed
figures to). Stage and tool times go to `build/stage_times.md` and the CI log.

`UNMET.md` is the one list of what is not met yet; CI prints it. Its figures table is
consulted by each gate item by item (a corner, a frequency, a cell, as the gate
names them): a figure's row names each item that misses with its measured value, and the
gate fails on a miss at an item the row does not name, on a named item that has moved more
than the regeneration tolerance (1 %, a time max(1 %, 0.5 ps); SPEC.md "Definitions:
Tolerances") from the value stated, and on a named item that now passes or that the gate
does not measure; the failure message gives the measured column as it would read. The
sets of the case `c-unmet-items` (tests/fixtures, and ../shared/cases in CI) run through
the energy bench's own gate in `tests/test_00_unmet.py`. Its deliverables table holds every key of spec.yaml
`deliverables` not built and proven: `ucharge/deliverables.py` ties each key to what
proves it, and `tests/test_00_deliverables.py` fails on a built key still listed and on
an unbuilt key not listed.

## How the gates decide

Every verdict comes from the report file the tool wrote, never from its exit code alone:
Magic and netgen exit 0 either way, so a missing, empty or verdict-less report raises, and
every failure message quotes what the tool said. `tests/test_04_silent_tools.py` replaces
each tool (magic, klayout, netgen, ngspice, openroad, sta, iverilog/vvp) by a stand-in
that prints nothing and exits 0, and requires every wrapper to raise. Whether an ngspice
stand-in has ended before a wrapper first writes to it is a matter of timing, so each
ngspice wrapper (characterisation, the chains' `session.run`, the independent bench's pipe
runner) is started 100 times on the case `c-silent-ngspice` (tests/fixtures, and
../shared/cases in CI) and 20 times on each stand-in of `tests/cases/stand_ins/ngspice`
(one that prints an error and exits 1, one that prints a line that is no failure and exits
0, one that reads its commands and ends unanswered, one that reads its input to the end);
every start must raise the wrapper's own error, and the pipe runner writing to an ngspice
that has already ended is tested in that order alone. What does not hold: an ngspice that
stays alive, reads its commands and never answers is waited for by the pipe runner (it has
no time limit), so that stand-in is not run there. An ngspice log with "singular matrix",
"timestep too small", an error or a failed operating point fails the run, and so does a
result file with no points or a value that is not finite; a measurement that finds no
crossing raises. A figure taken over a window is the extreme of every sample in it: the
residual over the last 10 % of each wait quarter (the chains' and the routed rows'), the
settled level over each PULSE plateau, the ECRL swing over the middle half of each hold
quarter, and the window checks of characterisation and of the independent bench.
The synthetic cases of `tests/cases/sim/` hold a level over only the early or the late
part of one window, so a min taken for a max there changes the answer; every worst value
over cycles, outputs or edges is tested on unequal inputs in both orders (but the
independent bench's eel_in D capacitance: its measured cycles hold one rising D edge, so
it takes the largest of one value). The files of the
case `c-window-extremes` (tests/fixtures, and ../shared/cases in CI) run through the swing
gate and the settled figure with the verdicts of its README but one:
`settled_bump_late_080.txt` holds 80 mV at 456.5-457.5 ns, which that README places in a
plateau of 452-458 ns (10 % edges); spec.yaml's PULSE falls over 40 % of the quarter, so
its plateau is 452-455 ns and the bump lies in PULSE's fall, where neither the settled
figure nor the residual looks: the settled figure reads 0 mV there, not 80. Negative tests
assert their reason: the DRC rule id of each error item (Magic `met1.2`, KLayout `m1.2`),
netgen's kind ("circuits differ", "property errors", "pin mismatch"), the instance and
phase of a phase-rule violation. LVS instantiates each cell by position in the pin order of
its Verilog header and LEF (`ucharge/views/pins.py`), never in the order of its own
`.subckt` line: the cell LVS compares the layout with a top that holds the hand schematic
so (every pin on a net of its own), and the tap strip and the routed block are written the
same way. A copy of a view with any two ports swapped in its `.subckt` line fails the cell
LVS and, where the two lie on different nets in a row, the tap strip, netgen naming both
(`tests/test_11_lvs.py`). In the routed block such a swap fails too, but for a cell's two
rails (A/AB, Y/YB): swapped in every instance they invert its data, and along the block's
one dual-rail path an even count of its instances (eel_buf: four) cancels, so the damaged
block is the same circuit and netgen matches it; an odd count (ecrl_buf, eel_in) swaps the
block's outputs (`tests/test_block.py`). Every device's W and L, 1.1 times the kit netgen
setup's tolerance (1 %) above and below, fails the cell LVS with a property error naming
that device and property, and 0.9 times passes; so do the files of the case `c-lvs-tol`
(tests/fixtures, and ../shared/cases in CI) with their README's verdicts.
The kit XOR (`ucharge/signoff/xor.py`) decides on diff, poly and met1, the layers of
SPEC.md's CI check 7: a cell whose three layers equal a kit cell's, in R0, MX, MY or R180
with the lower-left corners of the three layers' boxes aligned, is a copy whatever its li1
holds. SPEC.md's definition "XOR" names li1 as a fourth compared layer: li1 is XORed at
the same placement and its area reported beside the verdict, but it neither moves the box
nor enters the verdict, since a gate that also needed li1 equal passes a kit cell with one
li1 square added. So does the case `c-xor-kit-copy` (tests/fixtures, and ../shared/cases
in CI) with its README's verdicts; its inputs are built from the kit as that README says,
since no kit cell is committed. What does not hold: a kit cell changed on diff, poly or
met1 by as little as a 10 nm square is not flagged; the gate finds copies, not near-copies
(the closest kit cell and its distance are reported).
The contacts check (`ucharge/signoff/contacts.py`, KLayout in `contacts.rb` beside it)
holds every built cell to SPEC.md's Design rules: at least two contacts or vias
(spec.yaml `template.contacts_per_terminal_min`) on every terminal that has room. A
terminal is a connected piece that holds a cut: diffusion between gates, a tap shape or
poly outside diffusion (licon1), an li1/met1 overlap (mcon), a met1/met2 overlap (via);
a node left with no cut at all is LVS's to find (`tests/test_11_lvs.py`).
Its room is the count of cuts that fit by the relaxed column: inside the terminal by its
enclosures (all round and in one direction) and, for licon1, clear of gates (licon.11),
of diffusion (licon.14, licon.9) and of other nets' li1 (li.3), its own li1 free to
grow. A terminal with fewer cuts than the least of that minimum and its room fails, named
with its cell, kind, net, box and count (`tap: tap terminal of net VPWR at (0.360,
2.940)-(0.600, 3.710) um: 1 licon1 where 2 fit`). The built cells' one-cut terminals all
have room for one only: the n-strip terminals and cross-coupled gates of eel_buf, ecrl_buf
and eel_in, eel_buf's CK shield mcon, fill_1's rail mcons. Drawn terminals of each kind
and keep-out fail with one cut where two just fit and pass 5 nm shorter; copies of the
generators patched to draw fewer cuts fail; so do the inputs of the case
`c-contacts-room` (tests/fixtures, and ../shared/cases in CI), built from the landed
cells as its README says (`tests/test_15_contacts.py`). What does not hold: a via
terminal's room is its two layers' overlap as drawn, so a generator that draws that
overlap for one cut only passes; beyond two, the room is counted on one grid in one
rectangle, a lower bound where the legal region is not one rectangle; the routed block
is not read by this check. Every deck the project writes is checked against
spec.yaml's corner (.lib section, .temp, supply). A missing or unknown kit (`PDK=nokit`)
makes every kit-dependent entry point fail with the word nokit. The independent Liberty
bench (`ucharge/sim/independent*.py`) writes its own deck, stimulus, ngspice runner and
measurement and shares with characterisation only the extracted netlist and spec.yaml; it
also checks the library-level entries and every cell's area, and each Liberty damage is
applied to every entry of its type (the entries where a damage changes nothing beyond
tolerance are listed in `reports/independent.md`). The independent energy check
(`ucharge/sim/energy_check*.py`, `reports/energy_check.md`) re-simulates every row of
`reports/energy.csv` from its own deck, stimulus and measurement on the same extracted
rows: the EEL, ECRL and static chains at 25 MHz and 250 kHz and the EEL and static chains
at the other `sweep_hz` frequencies, at tt and ss, one ngspice process per corner and
frequency; each entry within max(3 %, 0.1 fJ or 0.5 mV), and a missing, unknown or
repeated row is a finding. Extracted netlists for simulation carry
the eight clock tracks as ports that every bench ties (docs/template.md), so no simulated
node floats. Workers that run beside one another set `UCHARGE_BUILD` to a run folder of
their own under build/.
The project's words (SPEC.md, Definitions: Words) are held by `ucharge/words.py`
(`tests/test_06_words.py`; `python -m ucharge.words` prints the findings): no file of the
checkout that git does not ignore, tracked or not, says that a person did the work. A
finding is a word in the first person, a phrase that gives the work to a person (the hand
or the eye as its means, a maker as its subject) or one that names a tool as the code's
maker (`KINDS` in that module), named by file, line, words and kind. Documents are read
whole (Markdown, text, YAML, CSV, SPICE, views); Python by its comments and its strings
that hold a space, Tcl, Ruby, shell and Makefiles by their comments and quoted strings,
substitutions and f-string expressions left out, since identifiers and one-word
strings (a unit, an orientation key) are code. `tests/cases/words/` holds the phrases that
must be found, the near misses that must not (V*I, a time such as 1 us, MY, the hand-written
schematics) and one phrase planted in each kind of file of a copy of the checkout, which
must be the only finding; that folder alone is not read. What does not hold: the check
reads words, not meaning, so a sentence that gives the work to a person in other words
passes, and so does a pronoun in an identifier; binary files (docs/img) are listed, not
read.
