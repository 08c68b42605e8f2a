# Gates

Each gate of the suite, its limit, the cases just past the limit on each side (the
outer one must fail, the inner one pass), the damaged copies it must catch, and the reason
each is caught (what the test asserts). Written beside the tests it names, not by a
command; every row is a test file under `tests/`.

| gate (test) | limit | just past / just inside | damaged copies | caught because |
|---|---|---|---|---|
| spec copy (test_01_spec) | byte-identical to ../shared/spec/spec.yaml | - | missing shared copy | the assertion names the missing path |
| rule table (test_02_rules) | every rule has kit and relaxed columns, relaxed >= kit, 5 nm grid | - | missing column, relaxed below kit, unknown layer, not a number, off grid | RuleTableError names the rule and the fault |
| words (test_06_words) | no file of the checkout says that a person did the work (SPEC.md, Definitions: Words): no finding of `ucharge/words.py` KINDS in its prose | each phrase of tests/cases/words/flagged.txt found as its kind and words; each near miss of clean.txt (V*I, I(VPWR), a time such as 1 us, MY, Web, four, the hand-written schematics) passes; identifiers and one-word strings pass | one phrase planted in one file of each kind read (Markdown, Python comment, docstring and f-string message, Tcl, Ruby, shell, Makefile, YAML, SPICE, Liberty, CSV) in a copy of the checkout; an untracked file; a missing file; no git checkout | the file, line, words and kind, the only finding |
| DRC, Magic drc(full) and KLayout deck (test_10_drc) | 0 error items on tap\|cell\|tap and the abutment array | met1 gap 5 nm under the kit rule fails, at the kit rule passes | one-error reports; missing report, fast style, no items section, malformed item | rule id per item: Magic `met1.2`, KLayout `m1.2`, and no other rule |
| relaxed-rule report (test_relaxed) | nothing drawn below the relaxed column | each kind 5 nm under relaxed listed, at relaxed not listed | gate-flush extension; unknown layer; report that did not run every rule | listed under its rule with its value |
| contacts per terminal (test_15_contacts) | at least min(spec.yaml template.contacts_per_terminal_min, room) cuts on every terminal (SPEC.md, Design rules); room by the relaxed column | drawn diff, tap, poly, li1/met1 and met1/met2 terminals and terminals bounded by a gate, n or p diffusion or another net's li1: one cut where two just fit fails alone (the rest passing), 5 nm shorter passes; two cuts pass; one cut where three fit fails, two pass | generator copies drawing one licon per tap tie, per eel_buf/eel_in p column, per input gate, on the PULSE bar, per inv_3v3 n terminal, one PULSE mcon, rail mcons every other site; the inputs of case c-contacts-room with their README's verdicts | the cell, the terminal's kind, net and box, its cuts and the cuts that fit |
| LVS, netgen (test_11_lvs) | "Circuits match uniquely." and no "Property errors were found."; each cell instantiated in the pin order of its Verilog and LEF | every device's W and L x1.011 / x0.989 fail, x1.009 / x0.991 pass (the kit setup's 1 %); the files of case c-lvs-tol with their README's verdicts | only contact removed, A/AB labels swapped, MNR1 drain cut, hvi removed (01v8), nsdm removed, Y renamed, strip without taps; every pair of ports swapped in a view's .subckt line (cell LVS, tap strip) | netgen's kind: circuits differ (first four, strip), property errors naming the device and property (W/L), pin mismatch (renamed); a port swap: pin mismatch or circuits differ with both ports named |
| XOR against the kit (test_xor) | no library cell equal to a kit cell on diff, poly and met1 (SPEC.md, CI check 7); li1 compared and its XOR area reported | diff, poly or met1 nicked by a 10 nm square passes | renamed kit cell in four orientations, moved copy, uncompared layers changed; li1 alone changed (nicked, a square outside the box, removed); the inputs of case c-xor-kit-copy with their README's verdicts | flagged with the kit cell's name and orientation |
| wait residual (test_sim_measure, test_sim_chain, test_sim_energy) | 50 mV | +51 / -51 mV fail, +49 / -49 mV pass, over the whole wait and over the early or late part of its last 10 %; the chains' residual and the routed rows' read the same files; a bump just before the last 10 % is no residual | - | the stage, rail and value over the limit |
| ECRL swing (test_sim_measure, test_sim_chain) | high rail >= 0.95 VDD, low rail <= 0.05 VDD over the middle half of every hold quarter | 3.134 V / 166 mV fail, 3.136 V / 164 mV pass, over the whole quarter and over the early or late part of the window; the files of case c-window-extremes with their README's verdicts | - | the stage, rail, side and level |
| settled level, reported (test_sim_measure) | max \|V\| over every PULSE plateau | -80 / +80 mV over the early or late part of the plateau read 80 mV; case c-window-extremes (its late bump lies in PULSE's fall: 0 mV) | - | the stage, rail and value |
| Verilog match (test_sim_verilog, test_sim_chain) | sign(Y-YB) with \|Y-YB\| >= VDD/2 at mid-hold | 1.7 V difference passes, 1.6 V fails | wrong bit in the model or the samples; model state not dual-rail | the (cycle, stage) of each mismatch |
| ngspice run (test_sim_session) | no singular matrix, timestep too small, error or failed operating point | - | each such log line; empty log; result file with no points, NaN or misnamed columns | SimError quotes the line |
| decks (test_sim_decks) | .lib section, .temp and supply of the corner | supply 3.2 / 3.4 V fail, 3.3 V passes | ss deck loading tt, ss deck at 25 C, clock above supply, no .lib | the differing condition |
| extraction (test_sim_extract) | R and C in every pex netlist, ss capacitance > tt | - | - | counts and totals |
| LEF (test_lef) | equals the regenerated view; pins on GDS pin shapes | one coordinate 5 nm off fails, unchanged copy passes | pin A moved by 5 nm and by a site | "differs from the regenerated view" and the pin named |
| Liberty regeneration (test_liberty_regen, test_liberty) | time max(1 %, 0.5 ps), other 1 % | times x1.011 / x0.989 fail, x1.009 / x0.991 pass; 0.6 ps fails, 0.4 ps passes; capacitance +1.1 / -1.1 % fail, +0.9 / -0.9 % pass | delay halved, index changed, setup_falling, pin removed | the entry path |
| independent bench (test_sim_independent, test_sim_arc_limit) | arcs max(5 %, 2 ps), constraints max(2 %, 2 ps), others max(5 %, 0.01 fF/fJ) | arc x1.051 / x0.949 fail, x1.049 / x0.951 pass; 2 ps floor +-2.1 ps fails, 1.9 ps passes | every entry of its type: factor 2 both ways, rise/fall swapped, sense swapped, min for max, setup/hold swapped, unknown entry | the finding names the entry; damages that change nothing beyond tolerance are listed in reports/independent.md |
| independent energy check (test_sim_energy_check) | every entry of every row of energy.csv (each chain at each frequency spec.yaml asks for, tt and ss) within max(3 %, 0.1 fJ), a residual max(3 %, 0.5 mV), function errors exactly | at every corner and frequency one entry 1.01 tolerances above or below fails alone, 0.99 stands (where the 3 % governs and where the 0.1 fJ floor does) | every entry of every row: figure doubled, clock and PULSE swapped, gross for net, 5 or 7 cells for 6, tt reported as ss; a row missing, unknown or repeated; columns, an empty cell; the case c-energy-check-250k (EEL tt 250 kHz clock energy and residual doubled); a steady current from time 0 integrated | the finding names the entry (chain, corner, frequency, column) |
| SDC read-back (test_sdc) | every figure equals spec.yaml phase_sdc | each figure just off fails: 0.001 ns, 0.0002 pF, one fanout, a port delay on another clock | clock missing | the figure's name |
| corner/RC pairs (test_sdc_corners) | equal to spec.yaml corners and rc | - | one pair off per kind, corner missing | the corner and key |
| phase rule (test_phase) | every gate on CK(k) fed from CK(k-1) or an input declared for k-1 | - | gate on the wrong phase, input for the wrong phase, undeclared input, PULSE on another phase, undriven input, output for another phase | the instance, its pin and both phases |
| routed block (test_block) | router, Magic and KLayout DRC 0, LVS match | - | schematic with one gate on another phase; every pair of ports on different row nets swapped in one cell's .subckt line | circuits differ, net mismatches exactly CK1, PULSE1, CK2, PULSE2; a port swap names the nets of both pins of an instance (a rail pair: the block's outputs, or a match where an even count of instances cancels) |
| STA (test_sta_gate, test_block) | slack >= 0, rise transition <= 8 ns, load <= 0.05 pF, fanout <= 4 | slack -0.001 ns fails, 0 passes; transition +0.001 ns fails; load +1e-6 pF fails, at the limit passes; fanout 5 fails, 4 passes | missing section, missing pin, untimed endpoint, OpenSTA limit looser than spec.yaml | the pin and figure; fall transition through UNMET.md |
| tools that did nothing (test_04_silent_tools) | every wrapper raises | - | magic, klayout, netgen, ngspice, openroad, sta, iverilog/vvp replaced by a silent exit 0; each ngspice wrapper started 100 times on case c-silent-ngspice and 20 times on each stand-in that ends early (an error and exit 1, a line that is no failure and exit 0, unanswered after reading, reading its input to the end), the pipe runner also writing to an ngspice already ended | the wrapper's reason (no report, printed nothing, no samples; ngspice ended, its exit status and last words), never another exception |
| unknown kit (test_03_nokit) | every kit-dependent entry point | - | PDK=nokit, PDK_ROOT without sky130A | NoKit with the word nokit |
| unmet list (test_00_unmet, test_12_area, test_liberty_limits, test_sta_gate, test_sim_energy) | a miss is excused only at the items its row names, each within 1 % (a time max(1 %, 0.5 ps)) of the value stated | a named item 1.01 % above or below its value fails, 0.99 % passes; one item just past its limit while the rest pass fails, naming it (every corner and frequency of the residuals and ratios, every stage and rail of a residual, each corner of fmax and of the block's fall) | a miss at an item the row does not name, a named item that passes or that the gate does not measure, a listed figure met everywhere, a malformed measured column, a malformed or twice-listed row; the sets of case c-unmet-items (`new_miss`, `worse_listed` fail, `landed` passes) | UnmetError names the key, the item and what the row would read |
| deliverables (test_00_deliverables) | every key of spec.yaml `deliverables` built and proven (ucharge/deliverables.py) or on UNMET.md, never both | - | an unbuilt key left off the list, a built key listed, an unknown key listed, a proof naming a test that does not exist, a cell without its LEF or its Liberty entry | the key and what it lacks |
| committed reports a run remakes (test_05_committed, tests/held.py in test_14_signoff, test_sim_chain, test_sim_independent, test_sim_energy, test_sim_energy_check, test_block; test_13_readme) | the committed file stands unless a word, a line or a count differs or a figure differs by more than 1 % of the larger plus one unit of its last printed digit; the files of one command are written together; a report made from a committed file names its digest; in CI every report a command writes is held by that rule to the text of the tests' own run of the command, and the README's ratio table to reports/energy.md | 200.000 -> 202.030 / 197.990 written, -> 201.990 / 198.030 stand; 0.42 -> 0.44 written, -> 0.43 stands; 98 -> 99 written, 187 -> 188 stands; one figure of twenty moved 1.2 % up or down, the rest by their last digit; against each run's text, its largest figure moved 2 % up or down fails, 0.5 % stands | each committed report with every figure moved by its last digit (stands) and its largest moved 2 % (written); the same figure doubled or halved against the run; a word, line or count changed; one file of two past; a missing file; the files of case c-stale-chain-report (a residual halved, a CK energy doubled) against the chain run; a README ratio moved by one unit; REPORT.md and liberty.md equal to what ucharge.report writes from the committed files, a line planted in or the loss of each report it gathers showing in it | the report, the line and both figures, or the words, named |
| stage runner (test_00_stages) | every stage has a test file, every file a stage; a stage runs only once every earlier stage has passed (pytest exit 0, nothing skipped, xfailed or xpassed) | planted stages that pytest runs: one failed test among passing ones in the first, each middle and the last stage; every stage passing runs all five | stage without a file, file in no stage; in the middle stage a collection error, a crash mid-run, exit 4 after a passing summary, one test skipped, xfailed or xpassed, a file with no test | the stage or file named; each later stage listed as not run with the stage that stopped it and proven unrun (no marker file), the failing stage's counts and reason, exit 1 |
