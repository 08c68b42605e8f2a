# Independent Liberty bench (eel_buf)

Written by `python -m ucharge.sim.independent` (ucharge/sim/independent*.py: its own deck, ngspice runner, stimulus and measurement). Shared with characterisation: the Magic-extracted eel_buf at each corner's RC (met2 tracks CK0/PULSE0 tied to the cell's CK/PULSE, the other six to 0 V) and spec.yaml (models, temperature, supply, clocking, loads). Tolerance: max(5%, 2 ps) for delays and transitions, max(2%, 2 ps) for setup and hold, max(5%, 0.01 fF or fJ) for capacitances and energies; operating conditions, thresholds, table indices and areas (against the built GDS boundary and the LEF SIZE) to six digits. Anything else in the file is a finding.

## tt_025C_3v30

`views/lib/ucharge__tt_025C_3v30.lib`: every entry within tolerance

Table indices: 36 points (the template and every table), each the simulated one.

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
| library operating_conditions process | 1 | 1 | spec.yaml |  | ok |
| library operating_conditions temperature | 25 | 25 | spec.yaml | C | ok |
| library operating_conditions voltage | 3.3 | 3.3 | spec.yaml | V | ok |
| eel_buf area | 17.58 | 17.58 | GDS boundary | um2 | ok |
| eel_buf area | 17.58 | 17.58 | LEF SIZE | um2 | ok |
| eel_buf CK capacitance | 9.83 | 9.869 | independent | fF | ok |
| eel_buf CK internal_power rise_power | 38.67 | 38.67 | independent | fJ | ok |
| eel_buf CK internal_power fall_power | 0 | 0 | independent | fJ | ok |
| eel_buf PULSE capacitance | 4.727 | 4.733 | independent | fF | ok |
| eel_buf PULSE internal_power rise_power | 0.1964 | 0.196 | independent | fJ | ok |
| eel_buf PULSE internal_power fall_power | 0 | 0 | independent | fJ | ok |
| eel_buf A capacitance | 1.523 | 1.523 | independent | fF | ok |
| eel_buf A setup_rising rise_constraint | -1.533 | -1.535 | independent | ns | ok |
| eel_buf A hold_rising fall_constraint | -1.538 | -1.548 | independent | ns | ok |
| eel_buf AB capacitance | 1.528 | 1.528 | independent | fF | ok |
| eel_buf AB setup_rising rise_constraint | -1.401 | -1.403 | independent | ns | ok |
| eel_buf AB hold_rising fall_constraint | -1.499 | -1.505 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[0][0] | 0.8 | 0.8 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[0][1] | 1.1 | 1.1 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[1][0] | 0.8384 | 0.8384 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[1][1] | 1.18 | 1.18 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[0][0] | 2.269 | 2.269 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[0][1] | 2.096 | 2.096 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[1][0] | 2.929 | 2.929 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[1][1] | 2.722 | 2.722 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[0][0] | 0.1514 | 0.1514 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[0][1] | 0.2713 | 0.2713 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[1][0] | 0.1522 | 0.1522 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[1][1] | 0.2732 | 0.2732 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[0][0] | 8.762 | 8.765 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[0][1] | 8.792 | 8.794 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[1][0] | 9.364 | 9.366 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[1][1] | 9.394 | 9.396 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[0][0] | 0.7867 | 0.7867 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[0][1] | 1.09 | 1.09 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[1][0] | 0.8226 | 0.8226 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[1][1] | 1.169 | 1.169 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[0][0] | 2.266 | 2.266 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[0][1] | 2.092 | 2.092 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[1][0] | 2.927 | 2.927 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[1][1] | 2.718 | 2.718 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[0][0] | 0.1468 | 0.1467 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[0][1] | 0.2648 | 0.2648 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[1][0] | 0.1475 | 0.1475 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[1][1] | 0.2666 | 0.2666 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[0][0] | 8.763 | 8.763 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[0][1] | 8.789 | 8.788 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[1][0] | 9.365 | 9.365 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[1][1] | 9.391 | 9.391 | independent | ns | ok |
| tap area | 3.907 | 3.907 | GDS boundary | um2 | ok |
| tap area | 3.907 | 3.907 | LEF SIZE | um2 | ok |


## ss_100C_3v30

`views/lib/ucharge__ss_100C_3v30.lib`: every entry within tolerance

Table indices: 36 points (the template and every table), each the simulated one.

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
| library operating_conditions process | 1 | 1 | spec.yaml |  | ok |
| library operating_conditions temperature | 100 | 100 | spec.yaml | C | ok |
| library operating_conditions voltage | 3.3 | 3.3 | spec.yaml | V | ok |
| eel_buf area | 17.58 | 17.58 | GDS boundary | um2 | ok |
| eel_buf area | 17.58 | 17.58 | LEF SIZE | um2 | ok |
| eel_buf CK capacitance | 12.35 | 12.4 | independent | fF | ok |
| eel_buf CK internal_power rise_power | 42.76 | 42.76 | independent | fJ | ok |
| eel_buf CK internal_power fall_power | 0 | 0 | independent | fJ | ok |
| eel_buf PULSE capacitance | 6.026 | 6.026 | independent | fF | ok |
| eel_buf PULSE internal_power rise_power | 0.2577 | 0.2573 | independent | fJ | ok |
| eel_buf PULSE internal_power fall_power | 0 | 0 | independent | fJ | ok |
| eel_buf A capacitance | 1.719 | 1.719 | independent | fF | ok |
| eel_buf A setup_rising rise_constraint | -1.211 | -1.211 | independent | ns | ok |
| eel_buf A hold_rising fall_constraint | -1.245 | -1.253 | independent | ns | ok |
| eel_buf AB capacitance | 1.732 | 1.732 | independent | fF | ok |
| eel_buf AB setup_rising rise_constraint | -1.055 | -1.055 | independent | ns | ok |
| eel_buf AB hold_rising fall_constraint | -1.187 | -1.191 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[0][0] | 0.9118 | 0.9118 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[0][1] | 1.237 | 1.237 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[1][0] | 0.9548 | 0.9548 | independent | ns | ok |
| eel_buf Y rising_edge cell_rise[1][1] | 1.324 | 1.324 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[0][0] | 2.278 | 2.278 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[0][1] | 2.105 | 2.105 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[1][0] | 2.947 | 2.947 | independent | ns | ok |
| eel_buf Y rising_edge rise_transition[1][1] | 2.733 | 2.733 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[0][0] | 0.2061 | 0.2061 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[0][1] | 0.3515 | 0.3515 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[1][0] | 0.2076 | 0.2076 | independent | ns | ok |
| eel_buf Y falling_edge cell_fall[1][1] | 0.3545 | 0.3545 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[0][0] | 8.775 | 8.779 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[0][1] | 8.785 | 8.787 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[1][0] | 9.376 | 9.379 | independent | ns | ok |
| eel_buf Y falling_edge fall_transition[1][1] | 9.388 | 9.39 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[0][0] | 0.8951 | 0.8951 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[0][1] | 1.225 | 1.225 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[1][0] | 0.9348 | 0.9348 | independent | ns | ok |
| eel_buf YB rising_edge cell_rise[1][1] | 1.31 | 1.31 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[0][0] | 2.274 | 2.274 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[0][1] | 2.098 | 2.098 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[1][0] | 2.944 | 2.944 | independent | ns | ok |
| eel_buf YB rising_edge rise_transition[1][1] | 2.728 | 2.728 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[0][0] | 0.1993 | 0.1993 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[0][1] | 0.3424 | 0.3424 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[1][0] | 0.2007 | 0.2007 | independent | ns | ok |
| eel_buf YB falling_edge cell_fall[1][1] | 0.3452 | 0.3452 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[0][0] | 8.777 | 8.777 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[0][1] | 8.782 | 8.782 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[1][0] | 9.378 | 9.378 | independent | ns | ok |
| eel_buf YB falling_edge fall_transition[1][1] | 9.385 | 9.385 | independent | ns | ok |
| tap area | 3.907 | 3.907 | GDS boundary | um2 | ok |
| tap area | 3.907 | 3.907 | LEF SIZE | um2 | ok |


## Damaged copies

Each damage on a copy of the file calibrated to the independent figures (which passes), one entry at a time, every entry of its kind, both corners: a factor 2 either way on every number of the file, a table's min for its max, a constraint at the other end of its passing range, rise and fall swapped, the sense swapped (rising/falling edge, setup/hold type, a constraint moved to the falling edge), setup and hold values swapped. Every entry a damage moves beyond the tolerance is named by a finding (tests/test_sim_independent.py decides this apart from the check); the entries it moves less are listed below.

| damage | corner | applied | drew a finding | invisible entries |
|---|---|---|---|---|
| x2 | tt_025C_3v30 | 59 | 55 | 4 |
| x0.5 | tt_025C_3v30 | 59 | 55 | 4 |
| min for max | tt_025C_3v30 | 8 | 8 | 6 |
| constraint other end | tt_025C_3v30 | 4 | 4 | 0 |
| rise/fall swapped | tt_025C_3v30 | 6 | 6 | 0 |
| sense swapped | tt_025C_3v30 | 8 | 8 | 0 |
| setup/hold values swapped | tt_025C_3v30 | 2 | 1 | 2 |
| x2 | ss_100C_3v30 | 59 | 55 | 4 |
| x0.5 | ss_100C_3v30 | 59 | 55 | 4 |
| min for max | ss_100C_3v30 | 8 | 8 | 6 |
| constraint other end | ss_100C_3v30 | 4 | 4 | 0 |
| rise/fall swapped | ss_100C_3v30 | 6 | 6 | 0 |
| sense swapped | ss_100C_3v30 | 8 | 8 | 0 |
| setup/hold values swapped | ss_100C_3v30 | 2 | 2 | 0 |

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
| setup/hold values swapped | tt_025C_3v30 | eel_buf A setup <-> hold | eel_buf A hold_rising fall_constraint |
| setup/hold values swapped | tt_025C_3v30 | eel_buf A setup <-> hold | eel_buf A setup_rising rise_constraint |
| min for max | tt_025C_3v30 | eel_buf Y rising_edge cell_rise | eel_buf Y rising_edge cell_rise[1][0] |
| min for max | tt_025C_3v30 | eel_buf Y falling_edge cell_fall | eel_buf Y falling_edge cell_fall[1][0] |
| min for max | tt_025C_3v30 | eel_buf Y falling_edge fall_transition | eel_buf Y falling_edge fall_transition[0][1] |
| min for max | tt_025C_3v30 | eel_buf YB rising_edge cell_rise | eel_buf YB rising_edge cell_rise[1][0] |
| min for max | tt_025C_3v30 | eel_buf YB falling_edge cell_fall | eel_buf YB falling_edge cell_fall[1][0] |
| min for max | tt_025C_3v30 | eel_buf YB falling_edge fall_transition | eel_buf YB falling_edge fall_transition[0][1] |
| x2 | ss_100C_3v30 | library voltage_map VGND | no number changes |
| x0.5 | ss_100C_3v30 | library voltage_map VGND | no number changes |
| x2 | ss_100C_3v30 | library voltage_map VNB | no number changes |
| x0.5 | ss_100C_3v30 | library voltage_map VNB | no number changes |
| x2 | ss_100C_3v30 | eel_buf CK internal_power fall_power | no number changes |
| x0.5 | ss_100C_3v30 | eel_buf CK internal_power fall_power | no number changes |
| x2 | ss_100C_3v30 | eel_buf PULSE internal_power fall_power | no number changes |
| x0.5 | ss_100C_3v30 | eel_buf PULSE internal_power fall_power | no number changes |
| min for max | ss_100C_3v30 | eel_buf Y rising_edge cell_rise | eel_buf Y rising_edge cell_rise[1][0] |
| min for max | ss_100C_3v30 | eel_buf Y falling_edge cell_fall | eel_buf Y falling_edge cell_fall[1][0] |
| min for max | ss_100C_3v30 | eel_buf Y falling_edge fall_transition | eel_buf Y falling_edge fall_transition[0][1] |
| min for max | ss_100C_3v30 | eel_buf YB rising_edge cell_rise | eel_buf YB rising_edge cell_rise[1][0] |
| min for max | ss_100C_3v30 | eel_buf YB falling_edge cell_fall | eel_buf YB falling_edge cell_fall[1][0] |
| min for max | ss_100C_3v30 | eel_buf YB falling_edge fall_transition | eel_buf YB falling_edge fall_transition[0][1] |
