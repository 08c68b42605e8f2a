# Liberty arcs of every cell

From views/lib (power-clocked cells: tables indexed by CK transition and load; inv_3v3: input transition and load; ranges over the table).

| corner | cell | arc | delay (ns) | transition (ns) |
|---|---|---|---|---|
| tt_025C_3v30 | eel_buf | CK -> Y rising_edge rise | 0.795 - 1.824 | 1.919 - 3.786 |
| tt_025C_3v30 | eel_buf | CK -> Y falling_edge fall | 0.151 - 0.533 | 8.762 - 10.184 |
| tt_025C_3v30 | eel_buf | CK -> YB rising_edge rise | 0.781 - 1.816 | 1.912 - 3.784 |
| tt_025C_3v30 | eel_buf | CK -> YB falling_edge fall | 0.147 - 0.524 | 8.763 - 10.182 |
| tt_025C_3v30 | ecrl_buf | CK -> Y rising_edge rise | 0.951 - 2.008 | 1.658 - 3.362 |
| tt_025C_3v30 | ecrl_buf | CK -> Y falling_edge fall | 0.145 - 0.529 | 3.529 - 5.768 |
| tt_025C_3v30 | ecrl_buf | CK -> YB rising_edge rise | 0.939 - 2.007 | 1.651 - 3.373 |
| tt_025C_3v30 | ecrl_buf | CK -> YB falling_edge fall | 0.143 - 0.526 | 3.524 - 5.766 |
| tt_025C_3v30 | eel_in | CK -> Y rising_edge rise | 0.789 - 1.820 | 1.919 - 3.789 |
| tt_025C_3v30 | eel_in | CK -> Y falling_edge fall | 0.259 - 0.683 | 8.855 - 10.232 |
| tt_025C_3v30 | eel_in | CK -> YB rising_edge rise | 0.779 - 1.815 | 1.912 - 3.786 |
| tt_025C_3v30 | eel_in | CK -> YB falling_edge fall | 0.255 - 0.679 | 8.853 - 10.232 |
| tt_025C_3v30 | inv_3v3 | A -> Y combinational rise | 0.058 - 1.143 | 0.042 - 1.100 |
| tt_025C_3v30 | inv_3v3 | A -> Y combinational fall | 0.056 - 1.044 | 0.037 - 1.009 |
| ss_100C_3v30 | eel_buf | CK -> Y rising_edge rise | 0.904 - 2.027 | 1.982 - 3.826 |
| ss_100C_3v30 | eel_buf | CK -> Y falling_edge fall | 0.206 - 0.668 | 8.775 - 10.173 |
| ss_100C_3v30 | eel_buf | CK -> YB rising_edge rise | 0.887 - 2.016 | 1.971 - 3.824 |
| ss_100C_3v30 | eel_buf | CK -> YB falling_edge fall | 0.199 - 0.655 | 8.777 - 10.172 |
| ss_100C_3v30 | ecrl_buf | CK -> Y rising_edge rise | 1.036 - 2.258 | 1.683 - 3.434 |
| ss_100C_3v30 | ecrl_buf | CK -> Y falling_edge fall | 0.196 - 0.661 | 3.671 - 5.730 |
| ss_100C_3v30 | ecrl_buf | CK -> YB rising_edge rise | 1.023 - 2.255 | 1.677 - 3.447 |
| ss_100C_3v30 | ecrl_buf | CK -> YB falling_edge fall | 0.193 - 0.657 | 3.666 - 5.733 |
| ss_100C_3v30 | eel_in | CK -> Y rising_edge rise | 0.894 - 2.020 | 1.982 - 3.833 |
| ss_100C_3v30 | eel_in | CK -> Y falling_edge fall | 0.324 - 0.827 | 8.874 - 10.236 |
| ss_100C_3v30 | eel_in | CK -> YB rising_edge rise | 0.884 - 2.014 | 1.971 - 3.826 |
| ss_100C_3v30 | eel_in | CK -> YB falling_edge fall | 0.319 - 0.822 | 8.872 - 10.236 |
| ss_100C_3v30 | inv_3v3 | A -> Y combinational rise | 0.072 - 1.300 | 0.057 - 1.346 |
| ss_100C_3v30 | inv_3v3 | A -> Y combinational fall | 0.076 - 1.295 | 0.054 - 1.300 |

| corner | cell | pin | figure | value |
|---|---|---|---|---|
| tt_025C_3v30 | eel_buf | CK | capacitance | 9.80 fF |
| tt_025C_3v30 | eel_buf | CK | rise_power (energy) | 37.9 - 37.9 fJ |
| tt_025C_3v30 | eel_buf | CK | fall_power (energy) | 0 - 0 fJ |
| tt_025C_3v30 | eel_buf | A | setup_rising rise_constraint | -1.523 ns |
| tt_025C_3v30 | eel_buf | A | hold_rising fall_constraint | -1.616 ns |
| tt_025C_3v30 | eel_buf | A | capacitance | 1.52 fF |
| tt_025C_3v30 | eel_buf | AB | setup_rising rise_constraint | -1.401 ns |
| tt_025C_3v30 | eel_buf | AB | hold_rising fall_constraint | -1.572 ns |
| tt_025C_3v30 | eel_buf | AB | capacitance | 1.53 fF |
| tt_025C_3v30 | eel_buf | PULSE | capacitance | 4.73 fF |
| tt_025C_3v30 | eel_buf | PULSE | rise_power (energy) | 0.212 - 0.212 fJ |
| tt_025C_3v30 | eel_buf | PULSE | fall_power (energy) | 0 - 0 fJ |
| tt_025C_3v30 | ecrl_buf | CK | capacitance | 8.57 fF |
| tt_025C_3v30 | ecrl_buf | CK | rise_power (energy) | 47.3 - 47.3 fJ |
| tt_025C_3v30 | ecrl_buf | CK | fall_power (energy) | 0 - 0 fJ |
| tt_025C_3v30 | ecrl_buf | A | setup_rising rise_constraint | -1.440 ns |
| tt_025C_3v30 | ecrl_buf | A | hold_rising fall_constraint | -1.699 ns |
| tt_025C_3v30 | ecrl_buf | A | capacitance | 1.54 fF |
| tt_025C_3v30 | ecrl_buf | AB | setup_rising rise_constraint | -1.460 ns |
| tt_025C_3v30 | ecrl_buf | AB | hold_rising fall_constraint | -1.743 ns |
| tt_025C_3v30 | ecrl_buf | AB | capacitance | 1.52 fF |
| tt_025C_3v30 | eel_in | CK | capacitance | 10.11 fF |
| tt_025C_3v30 | eel_in | CK | rise_power (energy) | 40.3 - 40.3 fJ |
| tt_025C_3v30 | eel_in | CK | fall_power (energy) | 0 - 0 fJ |
| tt_025C_3v30 | eel_in | D | setup_rising rise_constraint | 0.381 ns |
| tt_025C_3v30 | eel_in | D | setup_rising fall_constraint | 0.464 ns |
| tt_025C_3v30 | eel_in | D | hold_rising rise_constraint | 9.941 ns |
| tt_025C_3v30 | eel_in | D | hold_rising fall_constraint | 9.883 ns |
| tt_025C_3v30 | eel_in | D | capacitance | 5.93 fF |
| tt_025C_3v30 | eel_in | D | rise_power (energy) | -8.87 - -8.87 fJ |
| tt_025C_3v30 | eel_in | D | fall_power (energy) | 39.9 - 39.9 fJ |
| tt_025C_3v30 | eel_in | PULSE | capacitance | 5.21 fF |
| tt_025C_3v30 | eel_in | PULSE | rise_power (energy) | 0.669 - 0.669 fJ |
| tt_025C_3v30 | eel_in | PULSE | fall_power (energy) | 0 - 0 fJ |
| tt_025C_3v30 | eel_in | - | cell_leakage_power | 5.91 pW |
| tt_025C_3v30 | inv_3v3 | A | capacitance | 3.84 fF |
| tt_025C_3v30 | inv_3v3 | A | rise_power (energy) | -6.9 - 16.1 fJ |
| tt_025C_3v30 | inv_3v3 | A | fall_power (energy) | 35.9 - 61.3 fJ |
| tt_025C_3v30 | inv_3v3 | - | cell_leakage_power | 5.91 pW |
| ss_100C_3v30 | eel_buf | CK | capacitance | 12.30 fF |
| ss_100C_3v30 | eel_buf | CK | rise_power (energy) | 41.8 - 41.8 fJ |
| ss_100C_3v30 | eel_buf | CK | fall_power (energy) | 0 - 0 fJ |
| ss_100C_3v30 | eel_buf | A | setup_rising rise_constraint | -1.206 ns |
| ss_100C_3v30 | eel_buf | A | hold_rising fall_constraint | -1.362 ns |
| ss_100C_3v30 | eel_buf | A | capacitance | 1.72 fF |
| ss_100C_3v30 | eel_buf | AB | setup_rising rise_constraint | -1.060 ns |
| ss_100C_3v30 | eel_buf | AB | hold_rising fall_constraint | -1.299 ns |
| ss_100C_3v30 | eel_buf | AB | capacitance | 1.73 fF |
| ss_100C_3v30 | eel_buf | PULSE | capacitance | 6.03 fF |
| ss_100C_3v30 | eel_buf | PULSE | rise_power (energy) | 0.267 - 0.267 fJ |
| ss_100C_3v30 | eel_buf | PULSE | fall_power (energy) | 0 - 0 fJ |
| ss_100C_3v30 | ecrl_buf | CK | capacitance | 9.61 fF |
| ss_100C_3v30 | ecrl_buf | CK | rise_power (energy) | 46 - 46 fJ |
| ss_100C_3v30 | ecrl_buf | CK | fall_power (energy) | 0 - 0 fJ |
| ss_100C_3v30 | ecrl_buf | A | setup_rising rise_constraint | -1.133 ns |
| ss_100C_3v30 | ecrl_buf | A | hold_rising fall_constraint | -1.440 ns |
| ss_100C_3v30 | ecrl_buf | A | capacitance | 1.66 fF |
| ss_100C_3v30 | ecrl_buf | AB | setup_rising rise_constraint | -1.157 ns |
| ss_100C_3v30 | ecrl_buf | AB | hold_rising fall_constraint | -1.514 ns |
| ss_100C_3v30 | ecrl_buf | AB | capacitance | 1.67 fF |
| ss_100C_3v30 | eel_in | CK | capacitance | 12.64 fF |
| ss_100C_3v30 | eel_in | CK | rise_power (energy) | 43.7 - 43.7 fJ |
| ss_100C_3v30 | eel_in | CK | fall_power (energy) | 0 - 0 fJ |
| ss_100C_3v30 | eel_in | D | setup_rising rise_constraint | 0.498 ns |
| ss_100C_3v30 | eel_in | D | setup_rising fall_constraint | 0.615 ns |
| ss_100C_3v30 | eel_in | D | hold_rising rise_constraint | 9.922 ns |
| ss_100C_3v30 | eel_in | D | hold_rising fall_constraint | 9.844 ns |
| ss_100C_3v30 | eel_in | D | capacitance | 6.74 fF |
| ss_100C_3v30 | eel_in | D | rise_power (energy) | -9.45 - -9.45 fJ |
| ss_100C_3v30 | eel_in | D | fall_power (energy) | 43.1 - 43.1 fJ |
| ss_100C_3v30 | eel_in | PULSE | capacitance | 6.47 fF |
| ss_100C_3v30 | eel_in | PULSE | rise_power (energy) | 0.772 - 0.772 fJ |
| ss_100C_3v30 | eel_in | PULSE | fall_power (energy) | 0 - 0 fJ |
| ss_100C_3v30 | eel_in | - | cell_leakage_power | 72.8 pW |
| ss_100C_3v30 | inv_3v3 | A | capacitance | 4.23 fF |
| ss_100C_3v30 | inv_3v3 | A | rise_power (energy) | -7.29 - 8.97 fJ |
| ss_100C_3v30 | inv_3v3 | A | fall_power (energy) | 39.8 - 57.3 fJ |
| ss_100C_3v30 | inv_3v3 | - | cell_leakage_power | 72.8 pW |
