# Not met yet

The one list of what the library does not meet yet: figures that miss their limit or
target, and every deliverable of the specification (spec.yaml `deliverables`, SPEC.md
"Definitions: Deliverables") not built and proven yet. CI prints it on every run; no
release is cut while it holds a row.

## Figures

Each figure is judged item by item (a corner, a frequency, a cell, as its gate names
them), and its `measured` column names every item that misses with the value it measures:
"`item` value unit (where)". A gate fails on a miss at an item its row does not name, on a
named item that has moved beyond the regeneration tolerance (SPEC.md "Definitions:
Tolerances": 1 %, a time max(1 %, 0.5 ps)) from the value stated, and on a named item
that now meets its limit or that the gate does not measure (ucharge/unmet.py). The
failure message gives the column as it would read.

| key | figure | limit | measured | where |
|---|---|---|---|---|
| `eel_fall_transition` | Y/YB fall_transition of the EEL outputs, eel_buf and eel_in (return to zero, 80-20 %), the largest of each cell's tables per corner: the rail follows CK down only to about 1 V and PULSE finishes the fall in the wait quarter | phase_sdc max_transition 8.0 ns | `eel_buf tt` 10.18 ns; `eel_buf ss` 10.17 ns; `eel_in tt` 10.23 ns; `eel_in ss` 10.24 ns | views/lib, tests/test_liberty_limits.py |
| `block_fall_transition` | the same return-to-zero fall in the routed use-case block: OpenSTA's largest fall transition per corner | phase_sdc max_transition 8.0 ns | `tt` 9.44 ns; `ss` 9.47 ns | reports/block.md, tests/test_block.py |
| `eel_buf_sites_max` | eel_buf width in placement sites (spec.yaml targets; the kit's thick-oxide six-transistor and2_1 takes 7) | 7 sites | `eel_buf` 9 sites (4.32 x 4.07 um) | cells: tests/test_12_area.py |
| `energy_ratio_eel_adiabatic_to_static` | EEL chain energy per stage and cycle, CK and PULSE both from adiabatic sources (net), over the static inv_3v3 chain's: routed, extracted rows of use case 1 (spec.yaml targets) | 0.75 at 25 MHz, 0.40 at 250 kHz (tt and ss) | `tt 25 MHz` 0.963; `tt 250 kHz` 0.436; `ss 25 MHz` 1.060; `ss 250 kHz` 0.4247 | reports/energy.md, tests/test_sim_energy.py |
| `energy_ratio_eel_to_static` | the same with PULSE as it is driven: VDD x the charge a square driver's pull-up gives the PULSE nets (pins and four cells' worth of track per stage) | 0.80 at 25 MHz, 0.45 at 250 kHz (tt and ss) | `tt 25 MHz` 3.724; `tt 250 kHz` 3.174; `ss 25 MHz` 4.416; `ss 250 kHz` 3.726 | reports/energy.md, tests/test_sim_energy.py |
| `residual_fmax_hz` | highest sweep frequency up to which every counted output of the routed EEL chain keeps the 50 mV wait residual (spec.yaml targets), per corner | 50 MHz at tt and ss | `ss` 25 MHz (stage 2 Y misses at 50 MHz) | reports/energy.md, tests/test_sim_energy.py |
| `eel_in_row_wait_residual` | wait residual of eel_in's rails in the routed EEL row: they carry only stage 0's inputs and wire (4-6 fF, no 10 fF load), so PULSE3's fall leaves more than twice the voltage it leaves on eel_in alone with 10 fF (reports/energy.md) | 50 mV at 25 MHz and 250 kHz, tt and ss | `tt 25 MHz` 74.1 mV (driver Y); `ss 25 MHz` 79.4 mV (driver Y) | reports/energy.md, tests/test_sim_energy.py |

## Deliverables not built and proven

Every key of spec.yaml `deliverables` that is not built and proven. `ucharge/deliverables.py`
ties each key to what proves it (a cell: built by the library with its committed views; any
other key: the tests that prove it); `tests/test_00_deliverables.py` fails on a built key
still listed here and on an unbuilt key missing from here.

| key | deliverable | SPEC.md | missing |
|---|---|---|---|
| `eel_and2` | logic leaf A & B, dual-rail EEL | Use case 2 | not drawn: no generator, schematic, views or tests |
| `eel_or2` | logic leaf A \| B, dual-rail EEL | Use case 2 | not drawn: no generator, schematic, views or tests |
| `eel_xor2` | logic leaf A ^ B, dual-rail EEL | Use case 2 | not drawn: no generator, schematic, views or tests |
| `eel_maj3` | carry leaf, majority of A, B, C | Use case 2 | not drawn: no generator, schematic, views or tests |
| `eel_aoi21` | asymmetric leaf !((A1 & A2) \| B1) | Use case 2 | not drawn: no generator, schematic, views or tests |
| `latch_3v3` | static output capture latch (latch group, D/G constraints, D->Q, G->Q, G min_pulse_width) | Use case 2 | not drawn: no generator, schematic, views or tests |
| `uc1_eel_residual` | every EEL output within 50 mV over the last 10 % of every wait quarter, at every load from the pin's Liberty min_capacitance up | Use case 1; Definitions: Residual | the counted stages of the routed EEL row meet it (41.3 mV worst, ss 25 MHz), eel_in's lightly loaded rails in the row do not (figure row `eel_in_row_wait_residual`); the Liberty files state no min_capacitance, no bench runs the residual over loads from it, and no block check brings a lightly loaded EEL output net up to it |
| `uc2_phase_alignment` | inverting buffers inserted so that every gate's inputs arrive on its phase | Use case 2 | no adder4 netlist to align; the phase rule (ucharge/flow/phase_rule.py) checks a netlist but nothing inserts buffers |
| `uc2_vectors_after_latch` | all 512 operand and carry-in vectors against a Python golden model after the latch, extracted macro, tt and ss | Use case 2 | adder4 is not built |
| `uc2_macro_lef` | adder4 LEF regenerated and compared with the committed one | Use case 2 | adder4 is not built |
| `uc2_macro_liberty` | Liberty of adder4's static pins regenerated and compared | Use case 2 | adder4 is not built |
| `uc2_block_around_macro` | static interface cells routed by OpenROAD around adder4 with the spec's `sdc` | Use case 2 | adder4 is not built |
| `uc3_one_contact_of_pair` | every doubled pair of every cell, one contact deleted: DRC 0, LVS match, figures within the regeneration tolerance | Use case 3 | one pair only (eel_buf's A poly contact), DRC and LVS only: no other pair or cell, no simulation of the damaged cell |
| `uc3_every_contact_of_node` | every contact of one node deleted: caught by LVS with netgen's reason and by simulation | Use case 3 | caught by LVS only (eel_buf's gY contact, inv_3v3's output contacts); no simulation |
| `uc3_aoi21_a1_b1_swap` | A1 and B1 of eel_aoi21 swapped: caught by LVS and by simulation | Use case 3 | eel_aoi21 is not built |
| `uc3_mnr1_drain_cut` | MNR1's drain cut: caught by LVS with netgen's reason and by simulation | Use case 3 | caught by LVS only ("circuits differ"); no simulation |
| `ci_no_logic_dc_test` | tap and fill cells get a stated DC or transient test | The CI check, item 4 | they get connectivity tests by extraction and netgen (the tap strip, the fill row), no DC or transient simulation |
| `ci_damages` | every damaged copy of item 8 caught | The CI check, item 8 | no asymmetric cell to swap inputs of (eel_aoi21) |
| `ci_independent` | every reported figure compared with an independent simulation | The CI check, item 10 | Liberty entries and every row of energy.csv (both acceptance frequencies and the sweep, both corners) are; the lone chains' residual, settled level and swing (reports/chain.md) and the sizing sweep (docs/sizing.md) are not |
| `ci_minutes` | CI within 60 minutes on two cores | The CI check | measured on runs outside CI, not held by any check (nothing fails a CI run past 60 minutes): 1181 s and 1440 s in two runs on two cores of one machine (taskset -c 0,1) before the energy check compared every row of energy.csv, which adds 420 s there (2097 s and 2160 s in two runs since, every stage 15 to 30 % slower than before); a machine whose two cores simulate about 2.4 times more slowly took 4312 s before the KLU solver and one ngspice process per core, has not run it since, and in the same proportions would now take 3600 to 4800 s, over the 60 minutes (README "CI time") |
| `dmg_asymmetric_inputs_swapped` | two inputs of an asymmetric cell swapped, caught | The CI check, item 8 | eel_aoi21 is not built; the A/AB swaps of eel_buf and ecrl_buf stand in |
| `pulse_driver_cell` | a PULSE driver cell counted in the energy figures | Next release | not started (PULSE square energy is the cost of record) |
| `operation_5v` | 5 V operation | Next release | not started |
| `clock_driver_study` | four-phase clock-driver study | Next release | not started |
| `corner_ff_n40C_3v60` | corner ff, -40 C, 3.6 V | Next release | not characterised or simulated |
| `corner_tt_025C_5v00` | corner tt, 25 C, 5.0 V | Next release | not characterised or simulated |
