"""Every key of spec.yaml `deliverables` tied to what proves it (SPEC.md "Definitions:
Deliverables").

A cell is built and proven when the library builds it (ucharge/cells/library.py) and its
committed views exist: LEF, Verilog and the hand-written SPICE schematic, and for a logic
cell its entry in the Liberty file of every corner of spec.yaml; the tests iterate over the library's lists, so the
same tests sign it off. Any other key is built and proven when PROOF names the tests that
prove it (CI runs them: a proof that fails, fails CI).

A key that is not built and proven is a row of UNMET.md's deliverables table; a built key
still listed fails, and so does an unbuilt key that is not listed
(tests/test_00_deliverables.py)."""
import ast
from pathlib import Path

from ucharge import unmet
from ucharge.kit import ROOT
from ucharge.spec import SPEC

KEYS = [k for group in SPEC["deliverables"].values() for k in group]

# key -> ("tests/<file>.py::<test function>", ...): the tests that prove it.
PROOF = {
    "uc1_extracted_sessions": (
        "tests/test_sim_energy.py::test_each_process_loads_the_models_once_and_runs_every_frequency_on_one_circuit",
        "tests/test_sim_extract.py::test_pex_netlist_has_r_and_c",
        "tests/test_block_energy.py::test_flat_pex_netlists",
        "tests/test_sim_decks.py::test_deck_states_its_corner"),
    "uc1_ecrl_residual_reported": (
        "tests/test_sim_chain.py::test_ecrl_swing_within_limit_and_residual_reported",
        "tests/test_sim_energy.py::test_markdown_states_sizings_data_loads_and_every_ratio"),
    "uc1_energy_report": (
        "tests/test_sim_energy.py::test_csv_columns_and_rows",
        "tests/test_sim_energy.py::test_committed_reports_are_this_runs",
        "tests/test_sim_energy_check.py::test_energy_csv_within_tolerance_and_its_damages_caught"),
    "uc3_relaxed_spacing_reported": (
        "tests/test_relaxed.py::test_below_relaxed_is_listed",
        "tests/test_relaxed.py::test_library_cells_list_nothing"),
    "ci_rebuild": (
        "tests/test_10_drc.py::test_cell_drc_clean",
        "tests/test_13_readme.py::test_readme_table_is_the_library"),
    "ci_drc": (
        "tests/test_10_drc.py::test_cell_drc_clean",
        "tests/test_10_drc.py::test_spacing_cut_below_kit_rule_caught_by_both_decks"),
    "ci_lvs_hand_schematic": (
        "tests/test_11_lvs.py::test_cell_matches_its_hand_schematic",
        "tests/test_11_lvs.py::test_tap_strip_bodies_reach_rails_only_through_taps"),
    "ci_extracted_vs_verilog": (
        "tests/test_sim_chain.py::test_matches_verilog_model",
        "tests/test_sim_chain.py::test_ecrl_swing_within_limit_and_residual_reported"),
    "ci_order": (
        "tests/test_00_stages.py::test_first_failed_stage_stops_the_later_ones",
        "tests/test_00_stages.py::test_each_kind_of_failure_stops_the_run",
        "tests/test_00_stages.py::test_main_exits_nonzero_and_writes_the_table"),
    "ci_sta_and_routed_block": (
        "tests/test_liberty_sta.py::test_sta_reads_liberty",
        "tests/test_block.py::test_block_flow_passes"),
    "ci_views": (
        "tests/test_lef.py::test_committed_lef_equals_regenerated",
        "tests/test_liberty_regen.py::test_committed_liberty_matches_regenerated",
        "tests/test_verilog_model.py::test_delays_equal_liberty_values",
        "tests/test_sim_independent.py::test_every_liberty_entry_matches"),
    "ci_kit_xor": (
        "tests/test_xor.py::test_library_cells_differ",
        "tests/test_xor.py::test_copy_flagged_in_each_orientation",
        "tests/test_xor.py::test_li1_changed_is_still_flagged"),
    "ci_nokit": (
        "tests/test_03_nokit.py::test_every_entry_point_is_tested",
        "tests/test_03_nokit.py::test_unknown_kit_name"),
    "dmg_spacing_below_rule": ("tests/test_10_drc.py::test_spacing_cut_below_kit_rule_caught_by_both_decks",),
    "dmg_only_contact_removed": ("tests/test_11_lvs.py::test_only_contact_removed_fails",),
    "dmg_inner_node_cut": ("tests/test_11_lvs.py::test_eel_in_complement_net_cut_fails",
                           "tests/test_11_lvs.py::test_mnr1_drain_cut_fails"),
    "dmg_lef_pin_moved": ("tests/test_lef.py::test_pin_moved_off_its_shape_fails",),
    "dmg_liberty_delay_halved": ("tests/test_liberty.py::test_halved_delay_fails",),
    "dmg_lvs_w_or_l_past_tolerance": (
        "tests/test_11_lvs.py::test_one_device_w_or_l_just_past_the_tolerance_fails_just_inside_matches",
        "tests/test_11_lvs.py::test_lvs_case_files_get_their_verdicts"),
    "dmg_lvs_subckt_ports_swapped": (
        "tests/test_11_lvs.py::test_two_ports_swapped_in_the_subckt_line_fail_lvs",
        "tests/test_11_lvs.py::test_two_ports_swapped_in_the_subckt_line_fail_the_tap_strip",
        "tests/test_11_lvs.py::test_lvs_case_files_get_their_verdicts",
        "tests/test_block.py::test_two_ports_swapped_in_a_cell_view_fail_block_lvs"),
    "ci_just_past": (       # one test per gate of reports/gates.md with a limit to be just past
        "tests/test_10_drc.py::test_inv_3v3_li1_spacing_at_and_below_kit_rule",
        "tests/test_relaxed.py::test_below_relaxed_is_listed",
        "tests/test_15_contacts.py::test_one_cut_fails_alone_where_two_or_three_fit",
        "tests/test_11_lvs.py::test_one_device_w_or_l_just_past_the_tolerance_fails_just_inside_matches",
        "tests/test_sim_measure.py::test_residual_just_past_limit_fails",
        "tests/test_sim_measure.py::test_residual_just_inside_limit_passes",
        "tests/test_sim_measure.py::test_swing_level_over_part_of_the_hold_window",
        "tests/test_sim_verilog.py::test_validity_needs_half_vdd",
        "tests/test_sim_decks.py::test_supply_off_the_corner_fails",
        "tests/test_lef.py::test_one_coordinate_5nm_off_fails",
        "tests/test_liberty.py::test_time_tolerance_relative",
        "tests/test_sim_arc_limit.py::test_five_point_one_percent_off_fails_on_each_side",
        "tests/test_sdc.py::test_sdc_just_off_fails",
        "tests/test_sta_gate.py::test_slack",
        "tests/test_00_unmet.py::test_a_listed_item_past_the_tolerance_fails_alone",
        "tests/test_06_words.py::test_one_planted_phrase_is_the_only_finding",
        "tests/test_05_committed.py::test_a_figure_stands_within_the_tolerance_only",
        "tests/test_00_stages.py::test_each_kind_of_failure_stops_the_run"),
}


def has_test(ref: str, root: Path = ROOT) -> bool:
    """'tests/<file>.py::<function>' names a test function defined in that file."""
    path, _, name = ref.partition("::")
    f = root / path
    if not (f.is_file() and name.startswith("test_")):
        return False
    tree = ast.parse(f.read_text())
    return any(isinstance(n, ast.FunctionDef) and n.name == name for n in tree.body)


def cell_views(name: str, root: Path = ROOT) -> list:
    """The committed views of a cell that are missing ([] when it has them all)."""
    from ucharge.cells.library import CELLS, LOGIC
    if name not in CELLS:
        return ["the library does not build it (ucharge/cells/library.py)"]
    want = [root / "views" / "lef" / f"{name}.lef", root / "views" / "verilog" / f"{name}.v",
            root / "views" / "spice" / f"{name}.spice"]
    missing = [str(p.relative_to(root)) for p in want if not p.is_file()]
    if name in LOGIC:
        for corner in SPEC["corners"]:
            lib = root / "views" / "lib" / f"ucharge__{corner}.lib"
            if not lib.is_file() or f"cell ({name})" not in lib.read_text():
                missing.append(f"{lib.relative_to(root)}: cell ({name})")
    return missing


def missing(key: str, root: Path = ROOT, proof=None) -> list:
    """What keeps `key` from being built and proven ([] when it is)."""
    proof = PROOF if proof is None else proof
    if key in SPEC["deliverables"]["cells"]:
        return cell_views(key, root)
    if key not in proof:
        return ["no test proves it"]
    return [f"{ref}: no such test" for ref in proof[key] if not has_test(ref, root)]


def verdicts(text=None, root: Path = ROOT, proof=None) -> list:
    """Every disagreement between the deliverables and UNMET.md's deliverables table."""
    listed = unmet.tables(text).get("deliverable", {})
    bad = []
    for key in KEYS:
        why = missing(key, root, proof)
        if why and key not in listed:
            bad.append(f"{key} is not built and proven ({'; '.join(why)}) and not on UNMET.md")
        if not why and key in listed:
            bad.append(f"{key} is built and proven: remove its row from UNMET.md")
    bad += [f"{key} on UNMET.md is no deliverable of spec.yaml" for key in listed if key not in KEYS]
    stray = [k for k in (proof if proof is not None else PROOF) if k not in KEYS]
    bad += [f"{key} has a proof but is no deliverable of spec.yaml" for key in stray]
    return bad
