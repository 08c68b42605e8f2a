# Independent Liberty bench

Written by `python -m ucharge.sim.independent` (ucharge/sim/independent*.py: its own decks, ngspice runner, stimulus and measurement). Shared with characterisation: the Magic-extracted eel_buf, ecrl_buf, eel_in and inv_3v3 at each corner's RC (each cell's CK0/PULSE0 tracks tied to its CK/PULSE, the other tracks to 0 V) and spec.yaml (models, temperature, supply, clocking, loads, the interface block's maximum transition); the conditions the Liberty header states (eel_in's 0.1 ns D edge, ecrl_buf's rails at 0 V at the start, the leakage states) are the bench's own constants. Re-simulated: every table point, constraint, capacitance, internal power, leakage state, maximum load, function and timing sense of eel_buf, ecrl_buf, eel_in and inv_3v3 (inv_3v3 with a 2 ps time step; leakage with a minimum conductance of 1e-18 S, as ngspice's default 1e-12 S across each reverse-biased junction adds 10.9 pW per junction at 3.3 V). Tolerance: max(5%, 2 ps) for delays and transitions, max(2%, 2 ps) for setup and hold, max(5%, 0.01 fF, fJ or pW) for capacitances, energies and leakage; operating conditions, thresholds, fanout load, table indices and areas (against the built GDS boundary and the LEF SIZE) to six digits; pins and supply pins against the LEF. Anything else in the file is a finding.

Entries not re-simulated: none.

## tt_025C_3v30

`views/lib/ucharge__tt_025C_3v30.lib` (sha256_967a09f96b295898): every entry within tolerance

Table indices: 233 points (the templates and every table), each the simulated one.

| entry | Liberty | reference | from | unit | |
|---|---|---|---|---|---|
| library voltage_map VGND | 0 | 0 | spec.yaml | V | ok |
| library voltage_map VNB | 0 | 0 | spec.yaml | V | ok |
| library voltage_map VPB | 3.3 | 3.3 | spec.yaml | V | ok |
| library voltage_map VPWR | 3.3 | 3.3 | spec.yaml | V | ok |
| library nom_process | 1 | 1 | spec.yaml |  | ok |
| library nom_temperature | 25 | 25 | spec.yaml | C | ok |
| library nom_voltage | 3.3 | 3.3 | spec.yaml | V | ok |
| library input_threshold_pct_rise | 50 | 50 | bench |  | ok |
| library input_threshold_pct_fall | 50 | 50 | bench |  | ok |
| library output_threshold_pct_rise | 50 | 50 | bench |  | ok |
| library output_threshold_pct_fall | 50 | 50 | bench |  | ok |
| library slew_lower_threshold_pct_rise | 20 | 20 | bench |  | ok |
| library slew_upper_threshold_pct_rise | 80 | 80 | bench |  | ok |
| library slew_lower_threshold_pct_fall | 20 | 20 | bench |  | ok |
| library slew_upper_threshold_pct_fall | 80 | 80 | bench |  | ok |
| library slew_derate_from_library | 1 | 1 | bench |  | ok |
| library default_fanout_load | 1 | 1 | spec.yaml max_fanout |  | ok |
| library operating_conditions process | 1 | 1 | spec.yaml |  | ok |
| library operating_conditions temperature | 25 | 25 | spec.yaml | C | ok |
| library operating_conditions voltage | 3.3 | 3.3 | spec.yaml | V | ok |
| eel_buf area | 17.58 | 17.58 | GDS boundary | um2 | ok |
| eel_buf area | 17.58 | 17.58 | LEF SIZE | um2 | ok |
| eel_buf CK capacitance | 9.798 | 9.838 | independent | fF | ok |
| eel_buf CK internal_power rise_power | 37.94 | 37.93 | independent | fJ | ok |
| eel_buf CK internal_power fall_power | 0 | 0 | independent | fJ | ok |
| eel_buf PULSE capacitance | 4.727 | 4.733 | independent | fF | ok |
| eel_buf PULSE internal_power rise_power | 0.2123 | 0.2124 | independent | fJ | ok |
| eel_buf PULSE internal_power fall_power | 0 | 0 | independent | fJ | ok |
| eel_buf A capacitance | 1.523 | 1.523 | independent | fF | ok |
| eel_buf A setup_rising rise_constraint | -1.523 | -1.524 | independent | ns | ok |
| eel_buf A hold_rising fall_constraint | -1.616 | -1.618 | independent | ns | ok |
| eel_buf AB capacitance | 1.528 | 1.528 | independent | fF | ok |
| eel_buf AB setup_rising rise_constraint | -1.401 | -1.403 | independent | ns | ok |
| eel_buf AB hold_rising fall_constraint | -1.572 | -1.573 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[0][0] | 0.7945 | 0.7945 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[0][1] | 1.094 | 1.094 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[0][2] | 1.539 | 1.539 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[1][0] | 0.8324 | 0.8324 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[1][1] | 1.174 | 1.174 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[1][2] | 1.681 | 1.681 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[2][0] | 0.8573 | 0.8573 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[2][1] | 1.246 | 1.246 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[2][2] | 1.824 | 1.824 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[0][0] | 2.281 | 2.281 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[0][1] | 2.108 | 2.108 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[0][2] | 1.919 | 1.919 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[1][0] | 2.942 | 2.942 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[1][1] | 2.735 | 2.735 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[1][2] | 2.475 | 2.475 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[2][0] | 3.786 | 3.786 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[2][1] | 3.541 | 3.541 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[2][2] | 3.217 | 3.217 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[0][0] | 0.1514 | 0.1514 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[0][1] | 0.2713 | 0.2713 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[0][2] | 0.5237 | 0.5237 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[1][0] | 0.1522 | 0.1522 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[1][1] | 0.2732 | 0.2732 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[1][2] | 0.5283 | 0.5283 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[2][0] | 0.1528 | 0.1528 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[2][1] | 0.275 | 0.275 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[2][2] | 0.5332 | 0.5332 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[0][0] | 8.762 | 8.765 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[0][1] | 8.792 | 8.794 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[0][2] | 8.83 | 8.831 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[1][0] | 9.364 | 9.366 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[1][1] | 9.394 | 9.396 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[1][2] | 9.431 | 9.432 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[2][0] | 10.12 | 10.12 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[2][1] | 10.15 | 10.15 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[2][2] | 10.18 | 10.18 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[0][0] | 0.7814 | 0.7814 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[0][1] | 1.085 | 1.085 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[0][2] | 1.534 | 1.534 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[1][0] | 0.8168 | 0.8168 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[1][1] | 1.163 | 1.163 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[1][2] | 1.674 | 1.674 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[2][0] | 0.8388 | 0.8388 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[2][1] | 1.233 | 1.233 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[2][2] | 1.816 | 1.816 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[0][0] | 2.278 | 2.278 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[0][1] | 2.104 | 2.104 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[0][2] | 1.912 | 1.912 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[1][0] | 2.939 | 2.939 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[1][1] | 2.731 | 2.731 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[1][2] | 2.469 | 2.469 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[2][0] | 3.784 | 3.784 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[2][1] | 3.537 | 3.537 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[2][2] | 3.211 | 3.211 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[0][0] | 0.1467 | 0.1468 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[0][1] | 0.2648 | 0.2648 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[0][2] | 0.5147 | 0.5147 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[1][0] | 0.1475 | 0.1475 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[1][1] | 0.2666 | 0.2666 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[1][2] | 0.5193 | 0.5193 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[2][0] | 0.1481 | 0.1481 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[2][1] | 0.2683 | 0.2683 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[2][2] | 0.524 | 0.524 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[0][0] | 8.763 | 8.763 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[0][1] | 8.789 | 8.789 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[0][2] | 8.827 | 8.827 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[1][0] | 9.365 | 9.365 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[1][1] | 9.391 | 9.391 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[1][2] | 9.429 | 9.429 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[2][0] | 10.12 | 10.12 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[2][1] | 10.15 | 10.15 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[2][2] | 10.18 | 10.18 | independent | ns | ok |
| ecrl_buf area | 11.72 | 11.72 | GDS boundary | um2 | ok |
| ecrl_buf area | 11.72 | 11.72 | LEF SIZE | um2 | ok |
| ecrl_buf CK capacitance | 8.571 | 8.699 | independent | fF | ok |
| ecrl_buf CK internal_power rise_power | 47.28 | 47.27 | independent | fJ | ok |
| ecrl_buf CK internal_power fall_power | 0 | 0 | independent | fJ | ok |
| ecrl_buf A capacitance | 1.539 | 1.539 | independent | fF | ok |
| ecrl_buf A setup_rising rise_constraint | -1.44 | -1.443 | independent | ns | ok |
| ecrl_buf A hold_rising fall_constraint | -1.699 | -1.699 | independent | ns | ok |
| ecrl_buf AB capacitance | 1.518 | 1.518 | independent | fF | ok |
| ecrl_buf AB setup_rising rise_constraint | -1.46 | -1.462 | independent | ns | ok |
| ecrl_buf AB hold_rising fall_constraint | -1.743 | -1.744 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[0][0] | 0.9509 | 0.9509 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[0][1] | 1.296 | 1.296 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[0][2] | 1.692 | 1.692 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[1][0] | 1.006 | 1.006 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[1][1] | 1.397 | 1.397 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[1][2] | 1.848 | 1.848 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[2][0] | 1.049 | 1.049 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[2][1] | 1.493 | 1.493 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[2][2] | 2.008 | 2.008 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[0][0] | 1.958 | 1.958 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[0][1] | 1.734 | 1.734 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[0][2] | 1.658 | 1.658 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[1][0] | 2.572 | 2.572 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[1][1] | 2.309 | 2.309 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[1][2] | 2.165 | 2.165 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[2][0] | 3.362 | 3.362 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[2][1] | 3.056 | 3.056 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[2][2] | 2.86 | 2.86 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[0][0] | 0.1446 | 0.1446 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[0][1] | 0.2657 | 0.2657 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[0][2] | 0.5197 | 0.5197 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[1][0] | 0.1451 | 0.1451 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[1][1] | 0.2675 | 0.2675 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[1][2] | 0.5242 | 0.5242 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[2][0] | 0.1456 | 0.1456 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[2][1] | 0.2691 | 0.2691 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[2][2] | 0.5288 | 0.5288 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[0][0] | 3.796 | 3.796 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[0][1] | 3.663 | 3.663 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[0][2] | 3.529 | 3.529 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[1][0] | 4.698 | 4.698 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[1][1] | 4.495 | 4.495 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[1][2] | 4.296 | 4.296 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[2][0] | 5.768 | 5.768 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[2][1] | 5.495 | 5.495 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[2][2] | 5.23 | 5.23 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[0][0] | 0.9391 | 0.9391 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[0][1] | 1.293 | 1.293 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[0][2] | 1.691 | 1.691 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[1][0] | 0.9924 | 0.9924 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[1][1] | 1.394 | 1.394 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[1][2] | 1.847 | 1.847 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[2][0] | 1.034 | 1.034 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[2][1] | 1.49 | 1.49 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[2][2] | 2.007 | 2.007 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[0][0] | 1.966 | 1.966 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[0][1] | 1.729 | 1.729 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[0][2] | 1.651 | 1.651 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[1][0] | 2.582 | 2.582 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[1][1] | 2.303 | 2.303 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[1][2] | 2.158 | 2.158 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[2][0] | 3.373 | 3.373 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[2][1] | 3.049 | 3.049 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[2][2] | 2.853 | 2.853 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[0][0] | 0.1428 | 0.1429 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[0][1] | 0.2635 | 0.2635 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[0][2] | 0.5167 | 0.5167 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[1][0] | 0.1434 | 0.1434 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[1][1] | 0.2653 | 0.2653 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[1][2] | 0.5212 | 0.5212 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[2][0] | 0.1439 | 0.1439 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[2][1] | 0.2669 | 0.2669 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[2][2] | 0.5259 | 0.5259 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[0][0] | 3.796 | 3.796 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[0][1] | 3.654 | 3.654 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[0][2] | 3.524 | 3.524 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[1][0] | 4.698 | 4.698 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[1][1] | 4.486 | 4.486 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[1][2] | 4.292 | 4.292 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[2][0] | 5.766 | 5.766 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[2][1] | 5.484 | 5.484 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[2][2] | 5.226 | 5.226 | independent | ns | ok |
| eel_in area | 21.49 | 21.49 | GDS boundary | um2 | ok |
| eel_in area | 21.49 | 21.49 | LEF SIZE | um2 | ok |
| eel_in CK capacitance | 10.11 | 10.12 | independent | fF | ok |
| eel_in CK internal_power rise_power | 40.32 | 40.32 | independent | fJ | ok |
| eel_in CK internal_power fall_power | 0 | 0 | independent | fJ | ok |
| eel_in PULSE capacitance | 5.213 | 5.211 | independent | fF | ok |
| eel_in PULSE internal_power rise_power | 0.6692 | 0.6692 | independent | fJ | ok |
| eel_in PULSE internal_power fall_power | 0 | 0 | independent | fJ | ok |
| eel_in D capacitance | 5.925 | 5.925 | independent | fF | ok |
| eel_in D internal_power rise_power | -8.871 | -8.871 | independent | fJ | ok |
| eel_in D internal_power fall_power | 39.86 | 39.86 | independent | fJ | ok |
| eel_in D setup_rising rise_constraint | 0.3809 | 0.3808 | independent | ns | ok |
| eel_in D setup_rising fall_constraint | 0.4639 | 0.4597 | independent | ns | ok |
| eel_in D hold_rising rise_constraint | 9.941 | 9.94 | independent | ns | ok |
| eel_in D hold_rising fall_constraint | 9.883 | 9.881 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[0][0] | 0.7886 | 0.7886 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[0][1] | 1.089 | 1.089 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[0][2] | 1.536 | 1.536 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[1][0] | 0.8257 | 0.8257 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[1][1] | 1.169 | 1.169 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[1][2] | 1.677 | 1.677 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[2][0] | 0.8496 | 0.8496 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[2][1] | 1.24 | 1.24 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[2][2] | 1.82 | 1.82 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[0][0] | 2.283 | 2.283 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[0][1] | 2.109 | 2.109 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[0][2] | 1.919 | 1.919 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[1][0] | 2.945 | 2.945 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[1][1] | 2.737 | 2.737 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[1][2] | 2.475 | 2.475 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[2][0] | 3.789 | 3.789 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[2][1] | 3.543 | 3.543 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[2][2] | 3.218 | 3.218 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[0][0] | 0.2585 | 0.2585 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[0][1] | 0.3962 | 0.3962 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[0][2] | 0.6698 | 0.6698 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[1][0] | 0.2619 | 0.2619 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[1][1] | 0.4014 | 0.4014 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[1][2] | 0.6756 | 0.6756 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[2][0] | 0.2651 | 0.2651 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[2][1] | 0.4065 | 0.4065 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[2][2] | 0.6829 | 0.6829 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[0][0] | 8.855 | 8.855 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[0][1] | 8.873 | 8.873 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[0][2] | 8.882 | 8.882 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[1][0] | 9.454 | 9.454 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[1][1] | 9.473 | 9.473 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[1][2] | 9.482 | 9.482 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[2][0] | 10.2 | 10.2 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[2][1] | 10.22 | 10.22 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[2][2] | 10.23 | 10.23 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[0][0] | 0.7793 | 0.7793 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[0][1] | 1.083 | 1.083 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[0][2] | 1.533 | 1.533 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[1][0] | 0.8144 | 0.8144 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[1][1] | 1.161 | 1.161 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[1][2] | 1.673 | 1.673 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[2][0] | 0.836 | 0.836 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[2][1] | 1.231 | 1.231 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[2][2] | 1.815 | 1.815 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[0][0] | 2.279 | 2.279 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[0][1] | 2.104 | 2.104 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[0][2] | 1.912 | 1.912 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[1][0] | 2.941 | 2.941 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[1][1] | 2.732 | 2.732 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[1][2] | 2.469 | 2.469 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[2][0] | 3.786 | 3.786 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[2][1] | 3.538 | 3.538 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[2][2] | 3.212 | 3.212 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[0][0] | 0.2548 | 0.2548 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[0][1] | 0.3925 | 0.3926 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[0][2] | 0.666 | 0.666 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[1][0] | 0.258 | 0.2581 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[1][1] | 0.3976 | 0.3976 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[1][2] | 0.6717 | 0.6717 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[2][0] | 0.2611 | 0.2611 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[2][1] | 0.4026 | 0.4026 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[2][2] | 0.6789 | 0.679 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[0][0] | 8.853 | 8.853 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[0][1] | 8.872 | 8.872 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[0][2] | 8.882 | 8.882 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[1][0] | 9.453 | 9.453 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[1][1] | 9.472 | 9.472 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[1][2] | 9.482 | 9.482 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[2][0] | 10.2 | 10.2 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[2][1] | 10.22 | 10.22 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[2][2] | 10.23 | 10.23 | independent | ns | ok |
| eel_in leakage_power D value | 0.02688 | 0.02694 | independent | pW | ok |
| eel_in leakage_power !D value | 11.8 | 11.8 | independent | pW | ok |
| eel_in cell_leakage_power | 5.915 | 5.915 | independent | pW | ok |
| inv_3v3 area | 7.814 | 7.814 | GDS boundary | um2 | ok |
| inv_3v3 area | 7.814 | 7.814 | LEF SIZE | um2 | ok |
| inv_3v3 A capacitance | 3.843 | 3.843 | independent | fF | ok |
| inv_3v3 A rise_capacitance | 3.842 | 3.843 | independent | fF | ok |
| inv_3v3 A fall_capacitance | 3.844 | 3.843 | independent | fF | ok |
| inv_3v3 A internal_power rise_power[0] | -6.495 | -6.506 | independent | fJ | ok |
| inv_3v3 A internal_power rise_power[1] | -6.9 | -6.92 | independent | fJ | ok |
| inv_3v3 A internal_power rise_power[2] | -6.709 | -6.722 | independent | fJ | ok |
| inv_3v3 A internal_power rise_power[3] | -4.128 | -4.13 | independent | fJ | ok |
| inv_3v3 A internal_power rise_power[4] | 3.583 | 3.578 | independent | fJ | ok |
| inv_3v3 A internal_power rise_power[5] | 16.12 | 16.12 | independent | fJ | ok |
| inv_3v3 A internal_power fall_power[0] | 36.34 | 36.32 | independent | fJ | ok |
| inv_3v3 A internal_power fall_power[1] | 35.95 | 35.93 | independent | fJ | ok |
| inv_3v3 A internal_power fall_power[2] | 36.38 | 36.36 | independent | fJ | ok |
| inv_3v3 A internal_power fall_power[3] | 39.54 | 39.54 | independent | fJ | ok |
| inv_3v3 A internal_power fall_power[4] | 48.06 | 48.06 | independent | fJ | ok |
| inv_3v3 A internal_power fall_power[5] | 61.26 | 61.26 | independent | fJ | ok |
| inv_3v3 Y max_capacitance | 40.98 | 41.01 | independent | fF | ok |
| inv_3v3 Y combinational cell_rise[0][0] | 0.05789 | 0.05743 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[0][1] | 0.07622 | 0.07596 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[0][2] | 0.1122 | 0.112 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[0][3] | 0.1708 | 0.1707 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[0][4] | 0.2867 | 0.2866 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[0][5] | 0.5171 | 0.517 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[0][6] | 0.7472 | 0.7471 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[1][0] | 0.07306 | 0.07306 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[1][1] | 0.09275 | 0.09256 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[1][2] | 0.1279 | 0.1278 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[1][3] | 0.1864 | 0.1863 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[1][4] | 0.3023 | 0.3023 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[1][5] | 0.533 | 0.533 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[1][6] | 0.7631 | 0.7631 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[2][0] | 0.09324 | 0.09327 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[2][1] | 0.1199 | 0.1199 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[2][2] | 0.1623 | 0.1623 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[2][3] | 0.2201 | 0.22 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[2][4] | 0.3353 | 0.3352 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[2][5] | 0.5656 | 0.5656 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[2][6] | 0.7957 | 0.7957 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[3][0] | 0.1252 | 0.1253 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[3][1] | 0.1587 | 0.1587 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[3][2] | 0.2134 | 0.2135 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[3][3] | 0.2872 | 0.2872 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[3][4] | 0.4047 | 0.4046 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[3][5] | 0.6332 | 0.6332 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[3][6] | 0.8626 | 0.8626 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[4][0] | 0.1692 | 0.1692 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[4][1] | 0.2124 | 0.2124 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[4][2] | 0.2809 | 0.2809 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[4][3] | 0.373 | 0.373 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[4][4] | 0.5217 | 0.5218 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[4][5] | 0.7561 | 0.7561 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[4][6] | 0.9834 | 0.9834 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[5][0] | 0.2157 | 0.2157 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[5][1] | 0.2684 | 0.2684 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[5][2] | 0.3515 | 0.3515 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[5][3] | 0.4609 | 0.461 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[5][4] | 0.6369 | 0.6369 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[5][5] | 0.9142 | 0.9142 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[5][6] | 1.143 | 1.143 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[0][0] | 0.04248 | 0.04121 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[0][1] | 0.06624 | 0.06614 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[0][2] | 0.1167 | 0.1165 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[0][3] | 0.2004 | 0.2003 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[0][4] | 0.3682 | 0.3681 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[0][5] | 0.7037 | 0.7037 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[0][6] | 1.039 | 1.039 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[1][0] | 0.05382 | 0.05301 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[1][1] | 0.07283 | 0.07224 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[1][2] | 0.1175 | 0.1171 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[1][3] | 0.2004 | 0.2003 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[1][4] | 0.3681 | 0.3681 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[1][5] | 0.7037 | 0.7037 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[1][6] | 1.039 | 1.039 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[2][0] | 0.07414 | 0.07356 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[2][1] | 0.0971 | 0.09675 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[2][2] | 0.1344 | 0.1341 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[2][3] | 0.2064 | 0.2062 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[2][4] | 0.3682 | 0.3681 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[2][5] | 0.7037 | 0.7037 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[2][6] | 1.039 | 1.039 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[3][0] | 0.1032 | 0.1026 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[3][1] | 0.1311 | 0.1306 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[3][2] | 0.1789 | 0.1786 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[3][3] | 0.2438 | 0.2437 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[3][4] | 0.3849 | 0.3848 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[3][5] | 0.7037 | 0.7037 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[3][6] | 1.039 | 1.039 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[4][0] | 0.1499 | 0.1495 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[4][1] | 0.183 | 0.1826 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[4][2] | 0.2384 | 0.2382 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[4][3] | 0.3184 | 0.3183 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[4][4] | 0.4515 | 0.4514 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[4][5] | 0.7348 | 0.7348 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[4][6] | 1.046 | 1.046 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[5][0] | 0.203 | 0.2026 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[5][1] | 0.2435 | 0.2432 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[5][2] | 0.3071 | 0.307 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[5][3] | 0.3964 | 0.3963 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[5][4] | 0.5497 | 0.5496 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[5][5] | 0.8147 | 0.8146 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[5][6] | 1.1 | 1.1 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[0][0] | 0.05584 | 0.05569 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[0][1] | 0.07422 | 0.07407 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[0][2] | 0.1096 | 0.1095 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[0][3] | 0.167 | 0.1669 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[0][4] | 0.2802 | 0.2802 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[0][5] | 0.5056 | 0.5055 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[0][6] | 0.7306 | 0.7305 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[1][0] | 0.06587 | 0.06588 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[1][1] | 0.08662 | 0.08653 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[1][2] | 0.1215 | 0.1215 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[1][3] | 0.1789 | 0.1789 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[1][4] | 0.2924 | 0.2923 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[1][5] | 0.5179 | 0.5179 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[1][6] | 0.743 | 0.743 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[2][0] | 0.07537 | 0.0754 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[2][1] | 0.1027 | 0.1027 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[2][2] | 0.1467 | 0.1467 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[2][3] | 0.205 | 0.205 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[2][4] | 0.318 | 0.318 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[2][5] | 0.5434 | 0.5434 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[2][6] | 0.7685 | 0.7685 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[3][0] | 0.08467 | 0.0847 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[3][1] | 0.1195 | 0.1195 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[3][2] | 0.1761 | 0.1761 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[3][3] | 0.2526 | 0.2526 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[3][4] | 0.3727 | 0.3727 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[3][5] | 0.5965 | 0.5964 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[3][6] | 0.8209 | 0.8209 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[4][0] | 0.08886 | 0.08893 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[4][1] | 0.1333 | 0.1334 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[4][2] | 0.2046 | 0.2046 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[4][3] | 0.3001 | 0.3001 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[4][4] | 0.4546 | 0.4546 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[4][5] | 0.694 | 0.694 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[4][6] | 0.9163 | 0.9163 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[5][0] | 0.08503 | 0.08504 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[5][1] | 0.1385 | 0.1386 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[5][2] | 0.2242 | 0.2242 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[5][3] | 0.338 | 0.338 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[5][4] | 0.5203 | 0.5204 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[5][5] | 0.8095 | 0.8095 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[5][6] | 1.044 | 1.044 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[0][0] | 0.03693 | 0.036 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[0][1] | 0.05814 | 0.0579 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[0][2] | 0.1028 | 0.1026 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[0][3] | 0.1774 | 0.1773 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[0][4] | 0.3266 | 0.3265 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[0][5] | 0.6251 | 0.625 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[0][6] | 0.9236 | 0.9236 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[1][0] | 0.04909 | 0.04802 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[1][1] | 0.06531 | 0.0647 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[1][2] | 0.1044 | 0.104 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[1][3] | 0.1773 | 0.1773 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[1][4] | 0.3266 | 0.3265 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[1][5] | 0.6251 | 0.625 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[1][6] | 0.9236 | 0.9236 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[2][0] | 0.06908 | 0.06848 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[2][1] | 0.08979 | 0.08952 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[2][2] | 0.1237 | 0.1234 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[2][3] | 0.1857 | 0.1855 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[2][4] | 0.3266 | 0.3265 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[2][5] | 0.6251 | 0.625 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[2][6] | 0.9236 | 0.9236 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[3][0] | 0.1019 | 0.1015 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[3][1] | 0.1276 | 0.1273 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[3][2] | 0.1712 | 0.1709 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[3][3] | 0.2303 | 0.2301 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[3][4] | 0.35 | 0.3499 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[3][5] | 0.6263 | 0.6263 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[3][6] | 0.9236 | 0.9236 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[4][0] | 0.1518 | 0.1515 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[4][1] | 0.1846 | 0.1844 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[4][2] | 0.2368 | 0.2367 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[4][3] | 0.3102 | 0.31 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[4][4] | 0.4307 | 0.4306 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[4][5] | 0.67 | 0.67 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[4][6] | 0.9384 | 0.9384 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[5][0] | 0.208 | 0.2077 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[5][1] | 0.249 | 0.2487 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[5][2] | 0.3119 | 0.3118 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[5][3] | 0.3955 | 0.3954 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[5][4] | 0.5365 | 0.5364 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[5][5] | 0.768 | 0.768 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[5][6] | 1.009 | 1.009 | independent | ns | ok |
| inv_3v3 leakage_power A value | 0.02647 | 0.02635 | independent | pW | ok |
| inv_3v3 leakage_power !A value | 11.8 | 11.8 | independent | pW | ok |
| inv_3v3 cell_leakage_power | 5.914 | 5.914 | independent | pW | ok |
| tap area | 3.907 | 3.907 | GDS boundary | um2 | ok |
| tap area | 3.907 | 3.907 | LEF SIZE | um2 | ok |
| fill_1 area | 1.954 | 1.954 | GDS boundary | um2 | ok |
| fill_1 area | 1.954 | 1.954 | LEF SIZE | um2 | ok |
| fill_2 area | 3.907 | 3.907 | GDS boundary | um2 | ok |
| fill_2 area | 3.907 | 3.907 | LEF SIZE | um2 | ok |
| fill_4 area | 7.814 | 7.814 | GDS boundary | um2 | ok |
| fill_4 area | 7.814 | 7.814 | LEF SIZE | um2 | ok |


Stated in the file's header text:

| statement | stated | independent | |
|---|---|---|---|
| ecrl_buf Y level at the end of recover (V) | 0.96 | 0.96 | ok |
| ecrl_buf YB level at the end of recover (V) | 0.964 | 0.9639 | ok |

## ss_100C_3v30

`views/lib/ucharge__ss_100C_3v30.lib` (sha256_8d5cef5f6b44cf75): every entry within tolerance

Table indices: 233 points (the templates and every table), each the simulated one.

| entry | Liberty | reference | from | unit | |
|---|---|---|---|---|---|
| library voltage_map VGND | 0 | 0 | spec.yaml | V | ok |
| library voltage_map VNB | 0 | 0 | spec.yaml | V | ok |
| library voltage_map VPB | 3.3 | 3.3 | spec.yaml | V | ok |
| library voltage_map VPWR | 3.3 | 3.3 | spec.yaml | V | ok |
| library nom_process | 1 | 1 | spec.yaml |  | ok |
| library nom_temperature | 100 | 100 | spec.yaml | C | ok |
| library nom_voltage | 3.3 | 3.3 | spec.yaml | V | ok |
| library input_threshold_pct_rise | 50 | 50 | bench |  | ok |
| library input_threshold_pct_fall | 50 | 50 | bench |  | ok |
| library output_threshold_pct_rise | 50 | 50 | bench |  | ok |
| library output_threshold_pct_fall | 50 | 50 | bench |  | ok |
| library slew_lower_threshold_pct_rise | 20 | 20 | bench |  | ok |
| library slew_upper_threshold_pct_rise | 80 | 80 | bench |  | ok |
| library slew_lower_threshold_pct_fall | 20 | 20 | bench |  | ok |
| library slew_upper_threshold_pct_fall | 80 | 80 | bench |  | ok |
| library slew_derate_from_library | 1 | 1 | bench |  | ok |
| library default_fanout_load | 1 | 1 | spec.yaml max_fanout |  | ok |
| library operating_conditions process | 1 | 1 | spec.yaml |  | ok |
| library operating_conditions temperature | 100 | 100 | spec.yaml | C | ok |
| library operating_conditions voltage | 3.3 | 3.3 | spec.yaml | V | ok |
| eel_buf area | 17.58 | 17.58 | GDS boundary | um2 | ok |
| eel_buf area | 17.58 | 17.58 | LEF SIZE | um2 | ok |
| eel_buf CK capacitance | 12.3 | 12.36 | independent | fF | ok |
| eel_buf CK internal_power rise_power | 41.76 | 41.75 | independent | fJ | ok |
| eel_buf CK internal_power fall_power | 0 | 0 | independent | fJ | ok |
| eel_buf PULSE capacitance | 6.026 | 6.026 | independent | fF | ok |
| eel_buf PULSE internal_power rise_power | 0.2671 | 0.2672 | independent | fJ | ok |
| eel_buf PULSE internal_power fall_power | 0 | 0 | independent | fJ | ok |
| eel_buf A capacitance | 1.719 | 1.719 | independent | fF | ok |
| eel_buf A setup_rising rise_constraint | -1.206 | -1.206 | independent | ns | ok |
| eel_buf A hold_rising fall_constraint | -1.362 | -1.362 | independent | ns | ok |
| eel_buf AB capacitance | 1.732 | 1.732 | independent | fF | ok |
| eel_buf AB setup_rising rise_constraint | -1.06 | -1.063 | independent | ns | ok |
| eel_buf AB hold_rising fall_constraint | -1.299 | -1.3 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[0][0] | 0.9038 | 0.9038 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[0][1] | 1.228 | 1.228 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[0][2] | 1.72 | 1.72 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[1][0] | 0.9461 | 0.9461 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[1][1] | 1.314 | 1.314 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[1][2] | 1.873 | 1.873 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[2][0] | 0.9737 | 0.9737 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[2][1] | 1.392 | 1.392 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[2][2] | 2.027 | 2.027 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[0][0] | 2.295 | 2.295 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[0][1] | 2.122 | 2.122 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[0][2] | 1.982 | 1.982 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[1][0] | 2.966 | 2.966 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[1][1] | 2.753 | 2.753 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[1][2] | 2.515 | 2.515 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[2][0] | 3.826 | 3.826 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[2][1] | 3.569 | 3.569 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[2][2] | 3.242 | 3.242 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[0][0] | 0.2061 | 0.2061 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[0][1] | 0.3515 | 0.3515 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[0][2] | 0.6546 | 0.6546 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[1][0] | 0.2076 | 0.2076 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[1][1] | 0.3545 | 0.3545 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[1][2] | 0.661 | 0.661 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[2][0] | 0.2091 | 0.2091 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[2][1] | 0.3573 | 0.3573 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[2][2] | 0.6676 | 0.6676 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[0][0] | 8.775 | 8.779 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[0][1] | 8.785 | 8.787 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[0][2] | 8.819 | 8.821 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[1][0] | 9.376 | 9.379 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[1][1] | 9.388 | 9.39 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[1][2] | 9.42 | 9.422 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[2][0] | 10.13 | 10.13 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[2][1] | 10.14 | 10.14 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[2][2] | 10.17 | 10.18 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[0][0] | 0.8872 | 0.8872 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[0][1] | 1.216 | 1.216 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[0][2] | 1.714 | 1.713 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[1][0] | 0.9262 | 0.9262 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[1][1] | 1.3 | 1.3 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[1][2] | 1.864 | 1.864 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[2][0] | 0.9502 | 0.9502 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[2][1] | 1.375 | 1.375 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[2][2] | 2.016 | 2.016 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[0][0] | 2.291 | 2.291 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[0][1] | 2.115 | 2.115 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[0][2] | 1.971 | 1.971 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[1][0] | 2.963 | 2.963 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[1][1] | 2.747 | 2.747 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[1][2] | 2.505 | 2.505 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[2][0] | 3.824 | 3.824 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[2][1] | 3.565 | 3.565 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[2][2] | 3.234 | 3.234 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[0][0] | 0.1993 | 0.1993 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[0][1] | 0.3424 | 0.3424 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[0][2] | 0.6425 | 0.6425 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[1][0] | 0.2007 | 0.2007 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[1][1] | 0.3452 | 0.3452 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[1][2] | 0.6488 | 0.6488 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[2][0] | 0.2022 | 0.2022 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[2][1] | 0.3479 | 0.3479 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[2][2] | 0.6553 | 0.6553 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[0][0] | 8.777 | 8.777 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[0][1] | 8.782 | 8.782 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[0][2] | 8.816 | 8.816 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[1][0] | 9.378 | 9.378 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[1][1] | 9.385 | 9.385 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[1][2] | 9.418 | 9.418 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[2][0] | 10.13 | 10.13 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[2][1] | 10.14 | 10.14 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[2][2] | 10.17 | 10.17 | independent | ns | ok |
| ecrl_buf area | 11.72 | 11.72 | GDS boundary | um2 | ok |
| ecrl_buf area | 11.72 | 11.72 | LEF SIZE | um2 | ok |
| ecrl_buf CK capacitance | 9.613 | 9.742 | independent | fF | ok |
| ecrl_buf CK internal_power rise_power | 46 | 45.99 | independent | fJ | ok |
| ecrl_buf CK internal_power fall_power | 0 | 0 | independent | fJ | ok |
| ecrl_buf A capacitance | 1.665 | 1.665 | independent | fF | ok |
| ecrl_buf A setup_rising rise_constraint | -1.133 | -1.134 | independent | ns | ok |
| ecrl_buf A hold_rising fall_constraint | -1.44 | -1.443 | independent | ns | ok |
| ecrl_buf AB capacitance | 1.674 | 1.674 | independent | fF | ok |
| ecrl_buf AB setup_rising rise_constraint | -1.157 | -1.157 | independent | ns | ok |
| ecrl_buf AB hold_rising fall_constraint | -1.514 | -1.514 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[0][0] | 1.036 | 1.036 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[0][1] | 1.436 | 1.436 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[0][2] | 1.913 | 1.913 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[1][0] | 1.091 | 1.091 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[1][1] | 1.544 | 1.544 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[1][2] | 2.084 | 2.084 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[2][0] | 1.132 | 1.132 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[2][1] | 1.646 | 1.646 | independent | ns | ok |
| ecrl_buf Y rising_edge cell_rise[2][2] | 2.258 | 2.258 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[0][0] | 1.994 | 1.994 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[0][1] | 1.732 | 1.732 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[0][2] | 1.683 | 1.683 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[1][0] | 2.623 | 2.623 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[1][1] | 2.303 | 2.303 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[1][2] | 2.148 | 2.148 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[2][0] | 3.434 | 3.434 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[2][1] | 3.055 | 3.055 | independent | ns | ok |
| ecrl_buf Y rising_edge rise_transition[2][2] | 2.809 | 2.809 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[0][0] | 0.1955 | 0.1955 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[0][1] | 0.3428 | 0.3428 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[0][2] | 0.6483 | 0.6483 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[1][0] | 0.1968 | 0.1968 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[1][1] | 0.3455 | 0.3455 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[1][2] | 0.6544 | 0.6544 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[2][0] | 0.1979 | 0.1979 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[2][1] | 0.348 | 0.348 | independent | ns | ok |
| ecrl_buf Y falling_edge cell_fall[2][2] | 0.6608 | 0.6608 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[0][0] | 3.782 | 3.782 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[0][1] | 3.78 | 3.78 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[0][2] | 3.671 | 3.671 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[1][0] | 4.675 | 4.675 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[1][1] | 4.624 | 4.624 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[1][2] | 4.448 | 4.448 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[2][0] | 5.73 | 5.73 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[2][1] | 5.63 | 5.63 | independent | ns | ok |
| ecrl_buf Y falling_edge fall_transition[2][2] | 5.388 | 5.388 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[0][0] | 1.023 | 1.023 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[0][1] | 1.427 | 1.427 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[0][2] | 1.911 | 1.911 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[1][0] | 1.076 | 1.076 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[1][1] | 1.534 | 1.534 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[1][2] | 2.082 | 2.082 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[2][0] | 1.115 | 1.115 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[2][1] | 1.634 | 1.634 | independent | ns | ok |
| ecrl_buf YB rising_edge cell_rise[2][2] | 2.255 | 2.255 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[0][0] | 2.004 | 2.004 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[0][1] | 1.737 | 1.737 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[0][2] | 1.677 | 1.677 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[1][0] | 2.635 | 2.635 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[1][1] | 2.309 | 2.309 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[1][2] | 2.142 | 2.142 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[2][0] | 3.447 | 3.447 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[2][1] | 3.062 | 3.062 | independent | ns | ok |
| ecrl_buf YB rising_edge rise_transition[2][2] | 2.802 | 2.802 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[0][0] | 0.1932 | 0.1932 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[0][1] | 0.34 | 0.34 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[0][2] | 0.6447 | 0.6447 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[1][0] | 0.1943 | 0.1943 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[1][1] | 0.3428 | 0.3428 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[1][2] | 0.6508 | 0.6508 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[2][0] | 0.1955 | 0.1955 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[2][1] | 0.3453 | 0.3453 | independent | ns | ok |
| ecrl_buf YB falling_edge cell_fall[2][2] | 0.6571 | 0.6571 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[0][0] | 3.784 | 3.784 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[0][1] | 3.772 | 3.772 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[0][2] | 3.666 | 3.666 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[1][0] | 4.679 | 4.679 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[1][1] | 4.616 | 4.616 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[1][2] | 4.443 | 4.443 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[2][0] | 5.733 | 5.733 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[2][1] | 5.621 | 5.621 | independent | ns | ok |
| ecrl_buf YB falling_edge fall_transition[2][2] | 5.383 | 5.383 | independent | ns | ok |
| eel_in area | 21.49 | 21.49 | GDS boundary | um2 | ok |
| eel_in area | 21.49 | 21.49 | LEF SIZE | um2 | ok |
| eel_in CK capacitance | 12.64 | 12.64 | independent | fF | ok |
| eel_in CK internal_power rise_power | 43.73 | 43.73 | independent | fJ | ok |
| eel_in CK internal_power fall_power | 0 | 0 | independent | fJ | ok |
| eel_in PULSE capacitance | 6.473 | 6.461 | independent | fF | ok |
| eel_in PULSE internal_power rise_power | 0.7717 | 0.7718 | independent | fJ | ok |
| eel_in PULSE internal_power fall_power | 0 | 0 | independent | fJ | ok |
| eel_in D capacitance | 6.742 | 6.741 | independent | fF | ok |
| eel_in D internal_power rise_power | -9.454 | -9.459 | independent | fJ | ok |
| eel_in D internal_power fall_power | 43.13 | 43.13 | independent | fJ | ok |
| eel_in D setup_rising rise_constraint | 0.498 | 0.4981 | independent | ns | ok |
| eel_in D setup_rising fall_constraint | 0.6152 | 0.6155 | independent | ns | ok |
| eel_in D hold_rising rise_constraint | 9.922 | 9.923 | independent | ns | ok |
| eel_in D hold_rising fall_constraint | 9.844 | 9.846 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[0][0] | 0.8941 | 0.8941 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[0][1] | 1.22 | 1.22 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[0][2] | 1.715 | 1.715 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[1][0] | 0.935 | 0.935 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[1][1] | 1.306 | 1.306 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[1][2] | 1.867 | 1.867 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[2][0] | 0.9612 | 0.9612 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[2][1] | 1.382 | 1.382 | independent | ns | ok |
| eel_in Y rising_edge cell_rise[2][2] | 2.02 | 2.02 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[0][0] | 2.3 | 2.3 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[0][1] | 2.125 | 2.125 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[0][2] | 1.982 | 1.982 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[1][0] | 2.972 | 2.972 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[1][1] | 2.756 | 2.756 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[1][2] | 2.515 | 2.516 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[2][0] | 3.833 | 3.833 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[2][1] | 3.574 | 3.574 | independent | ns | ok |
| eel_in Y rising_edge rise_transition[2][2] | 3.244 | 3.244 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[0][0] | 0.3237 | 0.3237 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[0][1] | 0.4863 | 0.4863 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[0][2] | 0.8092 | 0.8092 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[1][0] | 0.3283 | 0.3283 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[1][1] | 0.4932 | 0.4932 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[1][2] | 0.8173 | 0.8173 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[2][0] | 0.3326 | 0.3326 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[2][1] | 0.5 | 0.5 | independent | ns | ok |
| eel_in Y falling_edge cell_fall[2][2] | 0.8269 | 0.8269 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[0][0] | 8.874 | 8.874 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[0][1] | 8.888 | 8.888 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[0][2] | 8.886 | 8.886 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[1][0] | 9.473 | 9.473 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[1][1] | 9.487 | 9.487 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[1][2] | 9.485 | 9.485 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[2][0] | 10.22 | 10.22 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[2][1] | 10.24 | 10.24 | independent | ns | ok |
| eel_in Y falling_edge fall_transition[2][2] | 10.23 | 10.23 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[0][0] | 0.8839 | 0.8839 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[0][1] | 1.214 | 1.214 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[0][2] | 1.712 | 1.712 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[1][0] | 0.9226 | 0.9226 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[1][1] | 1.298 | 1.298 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[1][2] | 1.862 | 1.862 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[2][0] | 0.9461 | 0.9461 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[2][1] | 1.372 | 1.372 | independent | ns | ok |
| eel_in YB rising_edge cell_rise[2][2] | 2.014 | 2.014 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[0][0] | 2.293 | 2.293 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[0][1] | 2.116 | 2.116 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[0][2] | 1.971 | 1.971 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[1][0] | 2.965 | 2.965 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[1][1] | 2.748 | 2.748 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[1][2] | 2.505 | 2.505 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[2][0] | 3.826 | 3.826 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[2][1] | 3.567 | 3.567 | independent | ns | ok |
| eel_in YB rising_edge rise_transition[2][2] | 3.235 | 3.235 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[0][0] | 0.3188 | 0.3188 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[0][1] | 0.4815 | 0.4815 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[0][2] | 0.8042 | 0.8043 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[1][0] | 0.3232 | 0.3233 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[1][1] | 0.4882 | 0.4883 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[1][2] | 0.8122 | 0.8122 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[2][0] | 0.3274 | 0.3274 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[2][1] | 0.4949 | 0.4949 | independent | ns | ok |
| eel_in YB falling_edge cell_fall[2][2] | 0.8218 | 0.8218 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[0][0] | 8.872 | 8.872 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[0][1] | 8.886 | 8.886 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[0][2] | 8.886 | 8.886 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[1][0] | 9.471 | 9.471 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[1][1] | 9.486 | 9.486 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[1][2] | 9.485 | 9.485 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[2][0] | 10.22 | 10.22 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[2][1] | 10.24 | 10.24 | independent | ns | ok |
| eel_in YB falling_edge fall_transition[2][2] | 10.23 | 10.23 | independent | ns | ok |
| eel_in leakage_power D value | 3.238 | 3.238 | independent | pW | ok |
| eel_in leakage_power !D value | 142.4 | 142.4 | independent | pW | ok |
| eel_in cell_leakage_power | 72.8 | 72.8 | independent | pW | ok |
| inv_3v3 area | 7.814 | 7.814 | GDS boundary | um2 | ok |
| inv_3v3 area | 7.814 | 7.814 | LEF SIZE | um2 | ok |
| inv_3v3 A capacitance | 4.234 | 4.233 | independent | fF | ok |
| inv_3v3 A rise_capacitance | 4.232 | 4.233 | independent | fF | ok |
| inv_3v3 A fall_capacitance | 4.235 | 4.233 | independent | fF | ok |
| inv_3v3 A internal_power rise_power[0] | -6.659 | -6.666 | independent | fJ | ok |
| inv_3v3 A internal_power rise_power[1] | -7.119 | -7.139 | independent | fJ | ok |
| inv_3v3 A internal_power rise_power[2] | -7.292 | -7.305 | independent | fJ | ok |
| inv_3v3 A internal_power rise_power[3] | -5.821 | -5.821 | independent | fJ | ok |
| inv_3v3 A internal_power rise_power[4] | -0.4002 | -0.4062 | independent | fJ | ok |
| inv_3v3 A internal_power rise_power[5] | 8.97 | 8.969 | independent | fJ | ok |
| inv_3v3 A internal_power fall_power[0] | 40.19 | 40.16 | independent | fJ | ok |
| inv_3v3 A internal_power fall_power[1] | 39.77 | 39.75 | independent | fJ | ok |
| inv_3v3 A internal_power fall_power[2] | 39.78 | 39.77 | independent | fJ | ok |
| inv_3v3 A internal_power fall_power[3] | 41.64 | 41.64 | independent | fJ | ok |
| inv_3v3 A internal_power fall_power[4] | 47.54 | 47.53 | independent | fJ | ok |
| inv_3v3 A internal_power fall_power[5] | 57.28 | 57.28 | independent | fJ | ok |
| inv_3v3 Y max_capacitance | 31.59 | 31.87 | independent | fF | ok |
| inv_3v3 Y combinational cell_rise[0][0] | 0.07217 | 0.07181 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[0][1] | 0.0949 | 0.09471 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[0][2] | 0.1391 | 0.1389 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[0][3] | 0.2109 | 0.2108 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[0][4] | 0.353 | 0.3529 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[0][5] | 0.6359 | 0.6358 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[0][6] | 0.9184 | 0.9183 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[1][0] | 0.08827 | 0.088 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[1][1] | 0.1103 | 0.1101 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[1][2] | 0.1539 | 0.1539 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[1][3] | 0.2258 | 0.2258 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[1][4] | 0.3682 | 0.3682 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[1][5] | 0.6513 | 0.6513 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[1][6] | 0.934 | 0.9339 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[2][0] | 0.1101 | 0.1101 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[2][1] | 0.1401 | 0.1401 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[2][2] | 0.1869 | 0.1868 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[2][3] | 0.258 | 0.2579 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[2][4] | 0.3999 | 0.3999 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[2][5] | 0.683 | 0.683 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[2][6] | 0.9657 | 0.9656 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[3][0] | 0.1406 | 0.1406 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[3][1] | 0.1789 | 0.1789 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[3][2] | 0.2419 | 0.2419 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[3][3] | 0.3256 | 0.3256 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[3][4] | 0.4664 | 0.4664 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[3][5] | 0.7482 | 0.7482 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[3][6] | 1.03 | 1.03 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[4][0] | 0.1799 | 0.18 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[4][1] | 0.2288 | 0.2289 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[4][2] | 0.3079 | 0.3079 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[4][3] | 0.415 | 0.415 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[4][4] | 0.5852 | 0.5852 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[4][5] | 0.8662 | 0.8662 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[4][6] | 1.147 | 1.147 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[5][0] | 0.2184 | 0.2184 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[5][1] | 0.2779 | 0.2779 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[5][2] | 0.3734 | 0.3734 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[5][3] | 0.5006 | 0.5007 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[5][4] | 0.7054 | 0.7054 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[5][5] | 1.022 | 1.022 | independent | ns | ok |
| inv_3v3 Y combinational cell_rise[5][6] | 1.3 | 1.3 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[0][0] | 0.05714 | 0.05697 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[0][1] | 0.0886 | 0.08843 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[0][2] | 0.1515 | 0.1514 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[0][3] | 0.2565 | 0.2565 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[0][4] | 0.4666 | 0.4665 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[0][5] | 0.8867 | 0.8867 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[0][6] | 1.307 | 1.307 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[1][0] | 0.06501 | 0.06449 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[1][1] | 0.09127 | 0.09091 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[1][2] | 0.1515 | 0.1514 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[1][3] | 0.2565 | 0.2565 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[1][4] | 0.4666 | 0.4665 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[1][5] | 0.8867 | 0.8867 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[1][6] | 1.307 | 1.307 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[2][0] | 0.09166 | 0.09129 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[2][1] | 0.114 | 0.1137 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[2][2] | 0.1638 | 0.1636 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[2][3] | 0.2587 | 0.2585 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[2][4] | 0.4666 | 0.4665 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[2][5] | 0.8867 | 0.8867 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[2][6] | 1.307 | 1.307 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[3][0] | 0.1249 | 0.1245 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[3][1] | 0.1574 | 0.1572 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[3][2] | 0.211 | 0.2108 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[3][3] | 0.2915 | 0.2914 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[3][4] | 0.4758 | 0.4757 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[3][5] | 0.8867 | 0.8867 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[3][6] | 1.307 | 1.307 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[4][0] | 0.1785 | 0.1782 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[4][1] | 0.2162 | 0.216 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[4][2] | 0.2814 | 0.2812 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[4][3] | 0.3739 | 0.3738 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[4][4] | 0.5366 | 0.5365 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[4][5] | 0.9048 | 0.9048 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[4][6] | 1.308 | 1.308 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[5][0] | 0.2404 | 0.2401 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[5][1] | 0.2856 | 0.2854 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[5][2] | 0.3591 | 0.359 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[5][3] | 0.4642 | 0.4641 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[5][4] | 0.641 | 0.6409 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[5][5] | 0.9761 | 0.976 | independent | ns | ok |
| inv_3v3 Y combinational rise_transition[5][6] | 1.346 | 1.346 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[0][0] | 0.07575 | 0.07555 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[0][1] | 0.1002 | 0.09996 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[0][2] | 0.1469 | 0.1467 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[0][3] | 0.2227 | 0.2226 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[0][4] | 0.3726 | 0.3725 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[0][5] | 0.6707 | 0.6706 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[0][6] | 0.9685 | 0.9684 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[1][0] | 0.08862 | 0.08844 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[1][1] | 0.1123 | 0.1122 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[1][2] | 0.1589 | 0.1588 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[1][3] | 0.2349 | 0.2349 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[1][4] | 0.3851 | 0.3851 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[1][5] | 0.6836 | 0.6836 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[1][6] | 0.9816 | 0.9816 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[2][0] | 0.1057 | 0.1057 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[2][1] | 0.1369 | 0.1369 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[2][2] | 0.1863 | 0.1863 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[2][3] | 0.2617 | 0.2616 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[2][4] | 0.4117 | 0.4117 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[2][5] | 0.7102 | 0.7102 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[2][6] | 1.008 | 1.008 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[3][0] | 0.1257 | 0.1258 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[3][1] | 0.1655 | 0.1655 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[3][2] | 0.2313 | 0.2313 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[3][3] | 0.3194 | 0.3194 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[3][4] | 0.468 | 0.468 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[3][5] | 0.7654 | 0.7654 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[3][6] | 1.063 | 1.063 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[4][0] | 0.1468 | 0.1468 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[4][1] | 0.1971 | 0.1971 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[4][2] | 0.2791 | 0.2791 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[4][3] | 0.3909 | 0.3909 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[4][4] | 0.5702 | 0.5702 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[4][5] | 0.8664 | 0.8664 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[4][6] | 1.162 | 1.162 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[5][0] | 0.1623 | 0.1623 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[5][1] | 0.2229 | 0.2229 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[5][2] | 0.3211 | 0.3211 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[5][3] | 0.4532 | 0.4532 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[5][4] | 0.6674 | 0.6674 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[5][5] | 1.002 | 1.002 | independent | ns | ok |
| inv_3v3 Y combinational cell_fall[5][6] | 1.295 | 1.295 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[0][0] | 0.05357 | 0.05336 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[0][1] | 0.08386 | 0.08365 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[0][2] | 0.1444 | 0.1443 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[0][3] | 0.2456 | 0.2455 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[0][4] | 0.4479 | 0.4479 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[0][5] | 0.8527 | 0.8527 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[0][6] | 1.257 | 1.257 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[1][0] | 0.06004 | 0.05932 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[1][1] | 0.08585 | 0.0854 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[1][2] | 0.1445 | 0.1443 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[1][3] | 0.2456 | 0.2455 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[1][4] | 0.4479 | 0.4479 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[1][5] | 0.8527 | 0.8527 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[1][6] | 1.257 | 1.257 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[2][0] | 0.08501 | 0.0846 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[2][1] | 0.1079 | 0.1075 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[2][2] | 0.1557 | 0.1555 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[2][3] | 0.2474 | 0.2472 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[2][4] | 0.4479 | 0.4479 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[2][5] | 0.8527 | 0.8527 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[2][6] | 1.257 | 1.257 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[3][0] | 0.122 | 0.1216 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[3][1] | 0.1527 | 0.1525 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[3][2] | 0.2045 | 0.2044 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[3][3] | 0.2807 | 0.2806 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[3][4] | 0.4572 | 0.4571 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[3][5] | 0.8527 | 0.8527 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[3][6] | 1.257 | 1.257 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[4][0] | 0.1792 | 0.1789 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[4][1] | 0.2163 | 0.2161 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[4][2] | 0.2789 | 0.2787 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[4][3] | 0.3673 | 0.3672 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[4][4] | 0.5209 | 0.5208 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[4][5] | 0.8718 | 0.8718 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[4][6] | 1.258 | 1.258 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[5][0] | 0.2443 | 0.2441 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[5][1] | 0.2898 | 0.2896 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[5][2] | 0.3621 | 0.362 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[5][3] | 0.4634 | 0.4633 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[5][4] | 0.6332 | 0.6331 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[5][5] | 0.9472 | 0.9472 | independent | ns | ok |
| inv_3v3 Y combinational fall_transition[5][6] | 1.3 | 1.3 | independent | ns | ok |
| inv_3v3 leakage_power A value | 2.877 | 2.877 | independent | pW | ok |
| inv_3v3 leakage_power !A value | 142.7 | 142.7 | independent | pW | ok |
| inv_3v3 cell_leakage_power | 72.81 | 72.81 | independent | pW | ok |
| tap area | 3.907 | 3.907 | GDS boundary | um2 | ok |
| tap area | 3.907 | 3.907 | LEF SIZE | um2 | ok |
| fill_1 area | 1.954 | 1.954 | GDS boundary | um2 | ok |
| fill_1 area | 1.954 | 1.954 | LEF SIZE | um2 | ok |
| fill_2 area | 3.907 | 3.907 | GDS boundary | um2 | ok |
| fill_2 area | 3.907 | 3.907 | LEF SIZE | um2 | ok |
| fill_4 area | 7.814 | 7.814 | GDS boundary | um2 | ok |
| fill_4 area | 7.814 | 7.814 | LEF SIZE | um2 | ok |


Stated in the file's header text:

| statement | stated | independent | |
|---|---|---|---|
| ecrl_buf Y level at the end of recover (V) | 0.926 | 0.9256 | ok |
| ecrl_buf YB level at the end of recover (V) | 0.929 | 0.9288 | ok |

## Damaged copies

Each damage on a copy of the file calibrated to the independent figures (which passes), one entry at a time, every entry of its kind, both corners: a factor 2 either way on every number of the file; a table's min for its max (and a mean or maximum taken from its smaller part: cell_leakage_power the smaller state, capacitance the smaller edge, max_capacitance the faster edge's load); a constraint at the other end of its passing range; rise and fall swapped (tables, constraints of one group, rise/fall capacitances); the sense swapped (rising/falling edge, setup/hold type, a constraint moved to the falling edge, timing_sense, the function negated, the leakage states exchanged); setup and hold values swapped. Every entry a damage moves beyond the tolerance is named by a finding (tests/test_sim_independent.py decides this apart from the check); the entries it moves less are listed below.

| damage | corner | applied | drew a finding | invisible entries |
|---|---|---|---|---|
| x2 | tt_025C_3v30 | 165 | 158 | 7 |
| x0.5 | tt_025C_3v30 | 165 | 158 | 7 |
| min for max | tt_025C_3v30 | 34 | 33 | 32 |
| constraint other end | tt_025C_3v30 | 12 | 10 | 2 |
| rise/fall swapped | tt_025C_3v30 | 24 | 22 | 58 |
| sense swapped | tt_025C_3v30 | 25 | 25 | 0 |
| setup/hold values swapped | tt_025C_3v30 | 5 | 5 | 0 |
| x2 | ss_100C_3v30 | 165 | 158 | 7 |
| x0.5 | ss_100C_3v30 | 165 | 158 | 7 |
| min for max | ss_100C_3v30 | 34 | 32 | 38 |
| constraint other end | ss_100C_3v30 | 12 | 10 | 2 |
| rise/fall swapped | ss_100C_3v30 | 24 | 22 | 123 |
| sense swapped | ss_100C_3v30 | 25 | 25 | 0 |
| setup/hold values swapped | ss_100C_3v30 | 5 | 5 | 0 |

### Invisible damages

The damage moves the entry by no more than the tolerance (or changes no number): no finding, and no harm, since the copy still states the simulated figure.

| damage | corner | on | entry |
|---|---|---|---|
| x2 | tt_025C_3v30 | library voltage_map VGND | no number changes |
| x0.5 | tt_025C_3v30 | library voltage_map VGND | no number changes |
| x2 | tt_025C_3v30 | library voltage_map VNB | no number changes |
| x0.5 | tt_025C_3v30 | library voltage_map VNB | no number changes |
| x2 | tt_025C_3v30 | eel_buf CK internal_power fall_power | no number changes |
| x0.5 | tt_025C_3v30 | eel_buf CK internal_power fall_power | no number changes |
| x2 | tt_025C_3v30 | eel_buf PULSE internal_power fall_power | no number changes |
| x0.5 | tt_025C_3v30 | eel_buf PULSE internal_power fall_power | no number changes |
| x2 | tt_025C_3v30 | ecrl_buf CK internal_power fall_power | no number changes |
| x0.5 | tt_025C_3v30 | ecrl_buf CK internal_power fall_power | no number changes |
| x2 | tt_025C_3v30 | eel_in CK internal_power fall_power | no number changes |
| x0.5 | tt_025C_3v30 | eel_in CK internal_power fall_power | no number changes |
| x2 | tt_025C_3v30 | eel_in PULSE internal_power fall_power | no number changes |
| x0.5 | tt_025C_3v30 | eel_in PULSE internal_power fall_power | no number changes |
| min for max | tt_025C_3v30 | eel_buf Y rising_edge cell_rise | eel_buf Y rising_edge cell_rise[1][0] |
| min for max | tt_025C_3v30 | eel_buf Y falling_edge cell_fall | eel_buf Y falling_edge cell_fall[1][0] |
| min for max | tt_025C_3v30 | eel_buf Y falling_edge cell_fall | eel_buf Y falling_edge cell_fall[2][0] |
| min for max | tt_025C_3v30 | eel_buf Y falling_edge fall_transition | eel_buf Y falling_edge fall_transition[0][1] |
| min for max | tt_025C_3v30 | eel_buf Y falling_edge fall_transition | eel_buf Y falling_edge fall_transition[0][2] |
| min for max | tt_025C_3v30 | eel_buf YB rising_edge cell_rise | eel_buf YB rising_edge cell_rise[1][0] |
| min for max | tt_025C_3v30 | eel_buf YB falling_edge cell_fall | eel_buf YB falling_edge cell_fall[1][0] |
| min for max | tt_025C_3v30 | eel_buf YB falling_edge cell_fall | eel_buf YB falling_edge cell_fall[2][0] |
| min for max | tt_025C_3v30 | eel_buf YB falling_edge fall_transition | eel_buf YB falling_edge fall_transition[0][1] |
| min for max | tt_025C_3v30 | eel_buf YB falling_edge fall_transition | eel_buf YB falling_edge fall_transition[0][2] |
| min for max | tt_025C_3v30 | ecrl_buf Y rising_edge rise_transition | ecrl_buf Y rising_edge rise_transition[0][1] |
| min for max | tt_025C_3v30 | ecrl_buf Y falling_edge cell_fall | ecrl_buf Y falling_edge cell_fall[1][0] |
| min for max | tt_025C_3v30 | ecrl_buf Y falling_edge cell_fall | ecrl_buf Y falling_edge cell_fall[2][0] |
| min for max | tt_025C_3v30 | ecrl_buf Y falling_edge fall_transition | ecrl_buf Y falling_edge fall_transition[0][1] |
| min for max | tt_025C_3v30 | ecrl_buf YB rising_edge rise_transition | ecrl_buf YB rising_edge rise_transition[0][1] |
| min for max | tt_025C_3v30 | ecrl_buf YB falling_edge cell_fall | ecrl_buf YB falling_edge cell_fall[1][0] |
| min for max | tt_025C_3v30 | ecrl_buf YB falling_edge cell_fall | ecrl_buf YB falling_edge cell_fall[2][0] |
| min for max | tt_025C_3v30 | ecrl_buf YB falling_edge fall_transition | ecrl_buf YB falling_edge fall_transition[0][1] |
| rise/fall swapped | tt_025C_3v30 | eel_in D hold_rising rise_constraint <-> fall_constraint | eel_in D hold_rising fall_constraint |
| rise/fall swapped | tt_025C_3v30 | eel_in D hold_rising rise_constraint <-> fall_constraint | eel_in D hold_rising rise_constraint |
| constraint other end | tt_025C_3v30 | eel_in D hold_rising rise_constraint | eel_in D hold_rising rise_constraint |
| constraint other end | tt_025C_3v30 | eel_in D hold_rising fall_constraint | eel_in D hold_rising fall_constraint |
| min for max | tt_025C_3v30 | eel_in Y rising_edge cell_rise | eel_in Y rising_edge cell_rise[1][0] |
| min for max | tt_025C_3v30 | eel_in Y falling_edge cell_fall | eel_in Y falling_edge cell_fall[1][0] |
| min for max | tt_025C_3v30 | eel_in Y falling_edge cell_fall | eel_in Y falling_edge cell_fall[2][0] |
| min for max | tt_025C_3v30 | eel_in Y falling_edge fall_transition | eel_in Y falling_edge fall_transition[0][1] |
| min for max | tt_025C_3v30 | eel_in Y falling_edge fall_transition | eel_in Y falling_edge fall_transition[0][2] |
| min for max | tt_025C_3v30 | eel_in YB rising_edge cell_rise | eel_in YB rising_edge cell_rise[1][0] |
| min for max | tt_025C_3v30 | eel_in YB falling_edge cell_fall | eel_in YB falling_edge cell_fall[1][0] |
| min for max | tt_025C_3v30 | eel_in YB falling_edge cell_fall | eel_in YB falling_edge cell_fall[2][0] |
| min for max | tt_025C_3v30 | eel_in YB falling_edge fall_transition | eel_in YB falling_edge fall_transition[0][1] |
| min for max | tt_025C_3v30 | eel_in YB falling_edge fall_transition | eel_in YB falling_edge fall_transition[0][2] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 A rise_capacitance <-> fall_capacitance | inv_3v3 A fall_capacitance |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 A rise_capacitance <-> fall_capacitance | inv_3v3 A rise_capacitance |
| min for max | tt_025C_3v30 | inv_3v3 A capacitance | inv_3v3 A capacitance |
| min for max | tt_025C_3v30 | inv_3v3 A internal_power rise_power | inv_3v3 A internal_power rise_power[2] |
| min for max | tt_025C_3v30 | inv_3v3 A internal_power fall_power | inv_3v3 A internal_power fall_power[0] |
| min for max | tt_025C_3v30 | inv_3v3 A internal_power fall_power | inv_3v3 A internal_power fall_power[2] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[0][0] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[0][1] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[0][2] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[0][3] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[0][4] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[0][5] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[0][6] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[1][3] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[1][4] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[1][5] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[1][6] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[2][5] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[2][6] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[0][0] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[0][1] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[0][2] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[0][3] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[0][4] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[0][5] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[0][6] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[1][2] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[1][3] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[1][4] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[1][5] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[1][6] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[2][5] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[2][6] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[3][6] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[3][0] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[3][1] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[3][2] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[4][0] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[4][1] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[4][2] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[4][3] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[4][4] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[5][0] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[5][1] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[5][2] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[5][3] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[5][4] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[3][0] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[3][1] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[3][2] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[4][0] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[4][1] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[4][2] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[4][3] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[4][4] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[5][0] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[5][1] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[5][2] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[5][3] |
| rise/fall swapped | tt_025C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[5][4] |
| x2 | ss_100C_3v30 | library voltage_map VGND | no number changes |
| x0.5 | ss_100C_3v30 | library voltage_map VGND | no number changes |
| x2 | ss_100C_3v30 | library voltage_map VNB | no number changes |
| x0.5 | ss_100C_3v30 | library voltage_map VNB | no number changes |
| x2 | ss_100C_3v30 | eel_buf CK internal_power fall_power | no number changes |
| x0.5 | ss_100C_3v30 | eel_buf CK internal_power fall_power | no number changes |
| x2 | ss_100C_3v30 | eel_buf PULSE internal_power fall_power | no number changes |
| x0.5 | ss_100C_3v30 | eel_buf PULSE internal_power fall_power | no number changes |
| x2 | ss_100C_3v30 | ecrl_buf CK internal_power fall_power | no number changes |
| x0.5 | ss_100C_3v30 | ecrl_buf CK internal_power fall_power | no number changes |
| x2 | ss_100C_3v30 | eel_in CK internal_power fall_power | no number changes |
| x0.5 | ss_100C_3v30 | eel_in CK internal_power fall_power | no number changes |
| x2 | ss_100C_3v30 | eel_in PULSE internal_power fall_power | no number changes |
| x0.5 | ss_100C_3v30 | eel_in PULSE internal_power fall_power | no number changes |
| min for max | ss_100C_3v30 | eel_buf Y rising_edge cell_rise | eel_buf Y rising_edge cell_rise[1][0] |
| min for max | ss_100C_3v30 | eel_buf Y falling_edge cell_fall | eel_buf Y falling_edge cell_fall[1][0] |
| min for max | ss_100C_3v30 | eel_buf Y falling_edge cell_fall | eel_buf Y falling_edge cell_fall[2][0] |
| min for max | ss_100C_3v30 | eel_buf Y falling_edge fall_transition | eel_buf Y falling_edge fall_transition[0][1] |
| min for max | ss_100C_3v30 | eel_buf Y falling_edge fall_transition | eel_buf Y falling_edge fall_transition[0][2] |
| min for max | ss_100C_3v30 | eel_buf YB rising_edge cell_rise | eel_buf YB rising_edge cell_rise[1][0] |
| min for max | ss_100C_3v30 | eel_buf YB falling_edge cell_fall | eel_buf YB falling_edge cell_fall[1][0] |
| min for max | ss_100C_3v30 | eel_buf YB falling_edge cell_fall | eel_buf YB falling_edge cell_fall[2][0] |
| min for max | ss_100C_3v30 | eel_buf YB falling_edge fall_transition | eel_buf YB falling_edge fall_transition[0][1] |
| min for max | ss_100C_3v30 | eel_buf YB falling_edge fall_transition | eel_buf YB falling_edge fall_transition[0][2] |
| min for max | ss_100C_3v30 | ecrl_buf Y rising_edge cell_rise | ecrl_buf Y rising_edge cell_rise[1][0] |
| min for max | ss_100C_3v30 | ecrl_buf Y rising_edge rise_transition | ecrl_buf Y rising_edge rise_transition[0][1] |
| min for max | ss_100C_3v30 | ecrl_buf Y falling_edge cell_fall | ecrl_buf Y falling_edge cell_fall[1][0] |
| min for max | ss_100C_3v30 | ecrl_buf Y falling_edge cell_fall | ecrl_buf Y falling_edge cell_fall[2][0] |
| min for max | ss_100C_3v30 | ecrl_buf Y falling_edge fall_transition | ecrl_buf Y falling_edge fall_transition[0][0] |
| min for max | ss_100C_3v30 | ecrl_buf Y falling_edge fall_transition | ecrl_buf Y falling_edge fall_transition[0][1] |
| min for max | ss_100C_3v30 | ecrl_buf YB rising_edge cell_rise | ecrl_buf YB rising_edge cell_rise[1][0] |
| min for max | ss_100C_3v30 | ecrl_buf YB rising_edge rise_transition | ecrl_buf YB rising_edge rise_transition[0][1] |
| min for max | ss_100C_3v30 | ecrl_buf YB falling_edge cell_fall | ecrl_buf YB falling_edge cell_fall[1][0] |
| min for max | ss_100C_3v30 | ecrl_buf YB falling_edge cell_fall | ecrl_buf YB falling_edge cell_fall[2][0] |
| min for max | ss_100C_3v30 | ecrl_buf YB falling_edge fall_transition | ecrl_buf YB falling_edge fall_transition[0][0] |
| min for max | ss_100C_3v30 | ecrl_buf YB falling_edge fall_transition | ecrl_buf YB falling_edge fall_transition[0][1] |
| rise/fall swapped | ss_100C_3v30 | eel_in D hold_rising rise_constraint <-> fall_constraint | eel_in D hold_rising fall_constraint |
| rise/fall swapped | ss_100C_3v30 | eel_in D hold_rising rise_constraint <-> fall_constraint | eel_in D hold_rising rise_constraint |
| constraint other end | ss_100C_3v30 | eel_in D hold_rising rise_constraint | eel_in D hold_rising rise_constraint |
| constraint other end | ss_100C_3v30 | eel_in D hold_rising fall_constraint | eel_in D hold_rising fall_constraint |
| min for max | ss_100C_3v30 | eel_in Y rising_edge cell_rise | eel_in Y rising_edge cell_rise[1][0] |
| min for max | ss_100C_3v30 | eel_in Y falling_edge cell_fall | eel_in Y falling_edge cell_fall[1][0] |
| min for max | ss_100C_3v30 | eel_in Y falling_edge cell_fall | eel_in Y falling_edge cell_fall[2][0] |
| min for max | ss_100C_3v30 | eel_in Y falling_edge fall_transition | eel_in Y falling_edge fall_transition[0][1] |
| min for max | ss_100C_3v30 | eel_in Y falling_edge fall_transition | eel_in Y falling_edge fall_transition[0][2] |
| min for max | ss_100C_3v30 | eel_in YB rising_edge cell_rise | eel_in YB rising_edge cell_rise[1][0] |
| min for max | ss_100C_3v30 | eel_in YB falling_edge cell_fall | eel_in YB falling_edge cell_fall[1][0] |
| min for max | ss_100C_3v30 | eel_in YB falling_edge cell_fall | eel_in YB falling_edge cell_fall[2][0] |
| min for max | ss_100C_3v30 | eel_in YB falling_edge fall_transition | eel_in YB falling_edge fall_transition[0][1] |
| min for max | ss_100C_3v30 | eel_in YB falling_edge fall_transition | eel_in YB falling_edge fall_transition[0][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 A rise_capacitance <-> fall_capacitance | inv_3v3 A fall_capacitance |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 A rise_capacitance <-> fall_capacitance | inv_3v3 A rise_capacitance |
| min for max | ss_100C_3v30 | inv_3v3 A capacitance | inv_3v3 A capacitance |
| min for max | ss_100C_3v30 | inv_3v3 A internal_power rise_power | inv_3v3 A internal_power rise_power[1] |
| min for max | ss_100C_3v30 | inv_3v3 A internal_power fall_power | inv_3v3 A internal_power fall_power[0] |
| min for max | ss_100C_3v30 | inv_3v3 A internal_power fall_power | inv_3v3 A internal_power fall_power[2] |
| min for max | ss_100C_3v30 | inv_3v3 A internal_power fall_power | inv_3v3 A internal_power fall_power[3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[0][0] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[1][0] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[1][1] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[1][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[1][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[1][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[1][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[1][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[2][0] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[2][1] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[2][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[2][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[2][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[2][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[2][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[3][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[3][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[3][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[3][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[3][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[4][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[4][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[4][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[5][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_fall[5][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[1][0] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[1][1] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[1][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[1][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[1][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[1][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[2][0] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[2][1] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[2][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[2][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[2][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[2][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[2][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[3][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[3][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[3][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[3][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[3][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[4][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[4][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[4][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[5][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational cell_rise <-> inv_3v3 Y combinational cell_fall | inv_3v3 Y combinational cell_rise[5][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[0][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[0][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[0][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[0][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[0][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[1][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[1][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[1][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[1][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[1][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[2][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[2][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[2][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[2][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[3][0] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[3][1] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[3][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[3][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[3][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[3][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[3][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[4][0] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[4][1] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[4][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[4][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[4][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[4][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[4][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[5][0] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[5][1] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[5][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[5][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[5][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[5][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational fall_transition[5][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[0][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[0][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[0][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[0][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[0][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[1][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[1][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[1][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[1][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[1][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[2][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[2][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[2][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[2][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[2][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[3][0] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[3][1] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[3][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[3][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[3][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[3][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[3][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[4][0] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[4][1] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[4][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[4][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[4][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[4][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[4][6] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[5][0] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[5][1] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[5][2] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[5][3] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[5][4] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[5][5] |
| rise/fall swapped | ss_100C_3v30 | inv_3v3 Y combinational rise_transition <-> inv_3v3 Y combinational fall_transition | inv_3v3 Y combinational rise_transition[5][6] |
| min for max | ss_100C_3v30 | inv_3v3 Y max_capacitance | inv_3v3 Y max_capacitance |
