# Independent energy check (use case 1)

Written by `python -m ucharge.sim.energy_check` (ucharge/sim/energy_check*.py). A bench written apart from the energy bench: it shares with it only the extracted netlists (the three routed chains extracted whole by `flow.energy_blocks`, eel_in's one-cell extraction by `signoff.lvs.extract_cell`) and spec.yaml. Its own deck (the corner's model section, temperature and supply), its own stimulus (clocks, PULSE, D and its own PRBS7 reading: the seed's seven bits msb first, then b[i] = b[i-7] XOR b[i-6]), its own ngspice runner (one single-threaded process per corner and frequency, every reply scanned for a singular matrix, a too-small time step, an error or a failed operating point) and its own measurement: every energy and charge is integrated inside ngspice (a B source of -V*I, max(-V*I, 0) or max(-I, 0) per source into 1 F, its integrand 0 at the operating point so that leakage is integrated too) and read at the window's ends.

Bench: one run per corner and frequency, every row of energy.csv: the EEL, ECRL and static chains at 25 MHz and 250 kHz (spec.yaml `frequencies_hz`), the EEL and static chains also at 2.5 MHz, 50 MHz, 100 MHz (`sweep_hz`). Period T, quarter Q = T/4; CK(k) evaluates from c T + k Q; 4 warm-up and 16 measured cycles: each CK(k) and PULSE(k) source over its own whole cycles [4 T + k Q, 20 T + k Q], VPWR over [4 T, 20 T] (D's edges 4..19); 10 fF on every rail of the counted stages and the dummy; D with 100 ps edges, bit c centred at c T + 2.5 Q (power-clocked rows) or rising from c T (static row, its eight tracks at 0 V); maximum time step Q / 1024 (9.77 ps at 25 MHz; a run with a step below 1 fs is a finding), trapezoidal integration. Figures per counted stage and cycle are the row's totals divided by 16 cycles and 6 cells (driver, four counted stages, dummy). e_pulse_square: VDD times the charge the PULSE sources push out (returned charge not counted) while a square driver's pull-up would drive them, from the start of each measured PULSE's rise to the start of its fall; outside that a CMOS driver's pull-down holds the net and gives from ground, not from VDD, the charge the tracks' coupling pulls out (the whole-cycle charge is shown beside, in the details). e_driver: eel_in's one-cell extraction alone on its own CK3, PULSE3 and VPWR sources (the other tracks at 0 V, 10 fF on each rail), the net energy of the three per cycle. Residual: max |V| over the last 10 % of every wait quarter of the measured cycles (PULSE has fallen), both rails of the four counted stages (the driver's and the dummy's in the details). Function: at every mid-hold of the measured cycles the counted stages' sign(Y-YB), with |Y-YB| >= VDD/2, equals the bit expected from the PRBS7 and the stage's latency (static: Y against VDD/2 at mid-cycle, inverted on odd stages).

Tolerance: energies within max(3%, 0.1 fJ), the residual within max(3%, 0.5 mV), function errors exactly; an empty cell must be empty in both. Halving the maximum step (Q / 2048, tt, every frequency) moves no figure by more than 0.2 % (the power-clocked rows' e_dc at 250 kHz, 0.004 fJ) and no residual by 0.01 mV. The floors serve the near-zero figures (e_dc of the power-clocked rows, e_pulse), which halving the step moves by 0.004 fJ or less; 0.1 fJ is under 0.6 % of a stage's clock energy at any frequency, 0.5 mV 1 % of the 50 mV residual limit.

Checked: `reports/energy.csv` (sha256_33267880c6b9369f). Every entry within tolerance.

| chain | corner | frequency | column | energy.csv | independent | tolerance | |
|---|---|---|---|---|---|---|---|
| ecrl | ss_100C_3v30 | 250 kHz | e_clock_fj | 19.05 | 19.16 | 0.5747 | ok |
| ecrl | ss_100C_3v30 | 250 kHz | e_pulse_fj | 2.72 | 2.72 | 0.1 | ok |
| ecrl | ss_100C_3v30 | 250 kHz | e_pulse_square_fj | 99.55 | 99.55 | 2.986 | ok |
| ecrl | ss_100C_3v30 | 250 kHz | e_dc_fj | 2.121 | 2.128 | 0.1 | ok |
| ecrl | ss_100C_3v30 | 250 kHz | e_driver_fj | 31.03 | 31.13 | 0.9338 | ok |
| ecrl | ss_100C_3v30 | 250 kHz | residual_mv | 952 | 952 | 28.56 | ok |
| ecrl | ss_100C_3v30 | 250 kHz | func_errors | 0 | 0 | 0 | ok |
| ecrl | ss_100C_3v30 | 25 MHz | e_clock_fj | 42.8 | 42.83 | 1.285 | ok |
| ecrl | ss_100C_3v30 | 25 MHz | e_pulse_fj | 2.867 | 2.867 | 0.1 | ok |
| ecrl | ss_100C_3v30 | 25 MHz | e_pulse_square_fj | 99.61 | 99.6 | 2.988 | ok |
| ecrl | ss_100C_3v30 | 25 MHz | e_dc_fj | 1.977 | 1.978 | 0.1 | ok |
| ecrl | ss_100C_3v30 | 25 MHz | e_driver_fj | 55.6 | 55.65 | 1.669 | ok |
| ecrl | ss_100C_3v30 | 25 MHz | residual_mv | 1161 | 1161 | 34.83 | ok |
| ecrl | ss_100C_3v30 | 25 MHz | func_errors | 0 | 0 | 0 | ok |
| ecrl | tt_025C_3v30 | 250 kHz | e_clock_fj | 31.77 | 31.94 | 0.9581 | ok |
| ecrl | tt_025C_3v30 | 250 kHz | e_pulse_fj | 2.271 | 2.273 | 0.1 | ok |
| ecrl | tt_025C_3v30 | 250 kHz | e_pulse_square_fj | 76.53 | 76.52 | 2.296 | ok |
| ecrl | tt_025C_3v30 | 250 kHz | e_dc_fj | 1.896 | 1.91 | 0.1 | ok |
| ecrl | tt_025C_3v30 | 250 kHz | e_driver_fj | 30.63 | 30.71 | 0.9214 | ok |
| ecrl | tt_025C_3v30 | 250 kHz | residual_mv | 1035 | 1035 | 31.04 | ok |
| ecrl | tt_025C_3v30 | 250 kHz | func_errors | 0 | 0 | 0 | ok |
| ecrl | tt_025C_3v30 | 25 MHz | e_clock_fj | 36.02 | 36.06 | 1.082 | ok |
| ecrl | tt_025C_3v30 | 25 MHz | e_pulse_fj | 2.355 | 2.356 | 0.1 | ok |
| ecrl | tt_025C_3v30 | 25 MHz | e_pulse_square_fj | 76.55 | 76.54 | 2.296 | ok |
| ecrl | tt_025C_3v30 | 25 MHz | e_dc_fj | 1.792 | 1.792 | 0.1 | ok |
| ecrl | tt_025C_3v30 | 25 MHz | e_driver_fj | 51.2 | 51.24 | 1.537 | ok |
| ecrl | tt_025C_3v30 | 25 MHz | residual_mv | 1208 | 1208 | 36.25 | ok |
| ecrl | tt_025C_3v30 | 25 MHz | func_errors | 0 | 0 | 0 | ok |
| eel | ss_100C_3v30 | 250 kHz | e_clock_fj | 17 | 17.05 | 0.5114 | ok |
| eel | ss_100C_3v30 | 250 kHz | e_pulse_fj | 3.627 | 3.628 | 0.1088 | ok |
| eel | ss_100C_3v30 | 250 kHz | e_pulse_square_fj | 164 | 164 | 4.92 | ok |
| eel | ss_100C_3v30 | 250 kHz | e_dc_fj | 2.013 | 2.019 | 0.1 | ok |
| eel | ss_100C_3v30 | 250 kHz | e_driver_fj | 31.03 | 31.13 | 0.9338 | ok |
| eel | ss_100C_3v30 | 250 kHz | residual_mv | 18.06 | 18.07 | 0.5422 | ok |
| eel | ss_100C_3v30 | 250 kHz | func_errors | 0 | 0 | 0 | ok |
| eel | ss_100C_3v30 | 2.5 MHz | e_clock_fj | 22.68 | 22.77 | 0.683 | ok |
| eel | ss_100C_3v30 | 2.5 MHz | e_pulse_fj | 3.72 | 3.724 | 0.1117 | ok |
| eel | ss_100C_3v30 | 2.5 MHz | e_pulse_square_fj | 164 | 163.8 | 4.914 | ok |
| eel | ss_100C_3v30 | 2.5 MHz | e_dc_fj | 1.875 | 1.883 | 0.1 | ok |
| eel | ss_100C_3v30 | 2.5 MHz | e_driver_fj | 36.24 | 36.36 | 1.091 | ok |
| eel | ss_100C_3v30 | 2.5 MHz | residual_mv | 25.46 | 25.47 | 0.7641 | ok |
| eel | ss_100C_3v30 | 2.5 MHz | func_errors | 0 | 0 | 0 | ok |
| eel | ss_100C_3v30 | 25 MHz | e_clock_fj | 46.37 | 46.4 | 1.392 | ok |
| eel | ss_100C_3v30 | 25 MHz | e_pulse_fj | 4.169 | 4.21 | 0.1263 | ok |
| eel | ss_100C_3v30 | 25 MHz | e_pulse_square_fj | 164.1 | 164.1 | 4.923 | ok |
| eel | ss_100C_3v30 | 25 MHz | e_dc_fj | 1.858 | 1.859 | 0.1 | ok |
| eel | ss_100C_3v30 | 25 MHz | e_driver_fj | 55.6 | 55.65 | 1.669 | ok |
| eel | ss_100C_3v30 | 25 MHz | residual_mv | 41.26 | 41.26 | 1.238 | ok |
| eel | ss_100C_3v30 | 25 MHz | func_errors | 0 | 0 | 0 | ok |
| eel | ss_100C_3v30 | 50 MHz | e_clock_fj | 65.42 | 65.44 | 1.963 | ok |
| eel | ss_100C_3v30 | 50 MHz | e_pulse_fj | 4.459 | 4.53 | 0.1359 | ok |
| eel | ss_100C_3v30 | 50 MHz | e_pulse_square_fj | 164.2 | 164.1 | 4.923 | ok |
| eel | ss_100C_3v30 | 50 MHz | e_dc_fj | 1.858 | 1.868 | 0.1 | ok |
| eel | ss_100C_3v30 | 50 MHz | e_driver_fj | 70.58 | 70.62 | 2.119 | ok |
| eel | ss_100C_3v30 | 50 MHz | residual_mv | 50.7 | 50.71 | 1.521 | ok |
| eel | ss_100C_3v30 | 50 MHz | func_errors | 0 | 0 | 0 | ok |
| eel | ss_100C_3v30 | 100 MHz | e_clock_fj | 97.99 | 98.01 | 2.94 | ok |
| eel | ss_100C_3v30 | 100 MHz | e_pulse_fj | 4.812 | 4.923 | 0.1477 | ok |
| eel | ss_100C_3v30 | 100 MHz | e_pulse_square_fj | 164.2 | 164.1 | 4.924 | ok |
| eel | ss_100C_3v30 | 100 MHz | e_dc_fj | 1.861 | 1.867 | 0.1 | ok |
| eel | ss_100C_3v30 | 100 MHz | e_driver_fj | 95.98 | 96.03 | 2.881 | ok |
| eel | ss_100C_3v30 | 100 MHz | residual_mv | 64.43 | 64.44 | 1.933 | ok |
| eel | ss_100C_3v30 | 100 MHz | func_errors | 0 | 0 | 0 | ok |
| eel | tt_025C_3v30 | 250 kHz | e_clock_fj | 16.9 | 16.96 | 0.5088 | ok |
| eel | tt_025C_3v30 | 250 kHz | e_pulse_fj | 2.907 | 2.907 | 0.1 | ok |
| eel | tt_025C_3v30 | 250 kHz | e_pulse_square_fj | 127.3 | 127.4 | 3.822 | ok |
| eel | tt_025C_3v30 | 250 kHz | e_dc_fj | 1.836 | 1.834 | 0.1 | ok |
| eel | tt_025C_3v30 | 250 kHz | e_driver_fj | 30.63 | 30.71 | 0.9214 | ok |
| eel | tt_025C_3v30 | 250 kHz | residual_mv | 19.41 | 19.42 | 0.5825 | ok |
| eel | tt_025C_3v30 | 250 kHz | func_errors | 0 | 0 | 0 | ok |
| eel | tt_025C_3v30 | 2.5 MHz | e_clock_fj | 22.14 | 22.22 | 0.6665 | ok |
| eel | tt_025C_3v30 | 2.5 MHz | e_pulse_fj | 2.982 | 2.984 | 0.1 | ok |
| eel | tt_025C_3v30 | 2.5 MHz | e_pulse_square_fj | 127.4 | 127.3 | 3.819 | ok |
| eel | tt_025C_3v30 | 2.5 MHz | e_dc_fj | 1.721 | 1.73 | 0.1 | ok |
| eel | tt_025C_3v30 | 2.5 MHz | e_driver_fj | 35.56 | 35.68 | 1.07 | ok |
| eel | tt_025C_3v30 | 2.5 MHz | residual_mv | 24.35 | 24.36 | 0.7309 | ok |
| eel | tt_025C_3v30 | 2.5 MHz | func_errors | 0 | 0 | 0 | ok |
| eel | tt_025C_3v30 | 25 MHz | e_clock_fj | 39.98 | 40.02 | 1.2 | ok |
| eel | tt_025C_3v30 | 25 MHz | e_pulse_fj | 3.314 | 3.334 | 0.1 | ok |
| eel | tt_025C_3v30 | 25 MHz | e_pulse_square_fj | 127.5 | 127.5 | 3.824 | ok |
| eel | tt_025C_3v30 | 25 MHz | e_dc_fj | 1.71 | 1.709 | 0.1 | ok |
| eel | tt_025C_3v30 | 25 MHz | e_driver_fj | 51.2 | 51.24 | 1.537 | ok |
| eel | tt_025C_3v30 | 25 MHz | residual_mv | 34.59 | 34.6 | 1.038 | ok |
| eel | tt_025C_3v30 | 25 MHz | func_errors | 0 | 0 | 0 | ok |
| eel | tt_025C_3v30 | 50 MHz | e_clock_fj | 53.63 | 53.65 | 1.609 | ok |
| eel | tt_025C_3v30 | 50 MHz | e_pulse_fj | 3.543 | 3.58 | 0.1074 | ok |
| eel | tt_025C_3v30 | 50 MHz | e_pulse_square_fj | 127.5 | 127.5 | 3.825 | ok |
| eel | tt_025C_3v30 | 50 MHz | e_dc_fj | 1.709 | 1.715 | 0.1 | ok |
| eel | tt_025C_3v30 | 50 MHz | e_driver_fj | 62.82 | 62.85 | 1.886 | ok |
| eel | tt_025C_3v30 | 50 MHz | residual_mv | 37.88 | 37.88 | 1.136 | ok |
| eel | tt_025C_3v30 | 50 MHz | func_errors | 0 | 0 | 0 | ok |
| eel | tt_025C_3v30 | 100 MHz | e_clock_fj | 76.82 | 76.84 | 2.305 | ok |
| eel | tt_025C_3v30 | 100 MHz | e_pulse_fj | 3.822 | 3.888 | 0.1166 | ok |
| eel | tt_025C_3v30 | 100 MHz | e_pulse_square_fj | 127.5 | 127.5 | 3.826 | ok |
| eel | tt_025C_3v30 | 100 MHz | e_dc_fj | 1.709 | 1.716 | 0.1 | ok |
| eel | tt_025C_3v30 | 100 MHz | e_driver_fj | 82.25 | 82.29 | 2.469 | ok |
| eel | tt_025C_3v30 | 100 MHz | residual_mv | 46.86 | 46.87 | 1.406 | ok |
| eel | tt_025C_3v30 | 100 MHz | func_errors | 0 | 0 | 0 | ok |
| static | ss_100C_3v30 | 250 kHz | e_clock_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 250 kHz | e_pulse_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 250 kHz | e_pulse_square_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 250 kHz | e_dc_fj | 48.57 | 48.48 | 1.454 | ok |
| static | ss_100C_3v30 | 250 kHz | e_driver_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 250 kHz | residual_mv | empty | empty |  | ok |
| static | ss_100C_3v30 | 250 kHz | func_errors | 0 | 0 | 0 | ok |
| static | ss_100C_3v30 | 2.5 MHz | e_clock_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 2.5 MHz | e_pulse_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 2.5 MHz | e_pulse_square_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 2.5 MHz | e_dc_fj | 48.32 | 47.81 | 1.434 | ok |
| static | ss_100C_3v30 | 2.5 MHz | e_driver_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 2.5 MHz | residual_mv | empty | empty |  | ok |
| static | ss_100C_3v30 | 2.5 MHz | func_errors | 0 | 0 | 0 | ok |
| static | ss_100C_3v30 | 25 MHz | e_clock_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 25 MHz | e_pulse_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 25 MHz | e_pulse_square_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 25 MHz | e_dc_fj | 47.66 | 47.64 | 1.429 | ok |
| static | ss_100C_3v30 | 25 MHz | e_driver_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 25 MHz | residual_mv | empty | empty |  | ok |
| static | ss_100C_3v30 | 25 MHz | func_errors | 0 | 0 | 0 | ok |
| static | ss_100C_3v30 | 50 MHz | e_clock_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 50 MHz | e_pulse_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 50 MHz | e_pulse_square_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 50 MHz | e_dc_fj | 47.64 | 47.64 | 1.429 | ok |
| static | ss_100C_3v30 | 50 MHz | e_driver_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 50 MHz | residual_mv | empty | empty |  | ok |
| static | ss_100C_3v30 | 50 MHz | func_errors | 0 | 0 | 0 | ok |
| static | ss_100C_3v30 | 100 MHz | e_clock_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 100 MHz | e_pulse_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 100 MHz | e_pulse_square_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 100 MHz | e_dc_fj | 47.64 | 47.64 | 1.429 | ok |
| static | ss_100C_3v30 | 100 MHz | e_driver_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | 100 MHz | residual_mv | empty | empty |  | ok |
| static | ss_100C_3v30 | 100 MHz | func_errors | 0 | 0 | 0 | ok |
| static | tt_025C_3v30 | 250 kHz | e_clock_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 250 kHz | e_pulse_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 250 kHz | e_pulse_square_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 250 kHz | e_dc_fj | 45.45 | 45.39 | 1.362 | ok |
| static | tt_025C_3v30 | 250 kHz | e_driver_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 250 kHz | residual_mv | empty | empty |  | ok |
| static | tt_025C_3v30 | 250 kHz | func_errors | 0 | 0 | 0 | ok |
| static | tt_025C_3v30 | 2.5 MHz | e_clock_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 2.5 MHz | e_pulse_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 2.5 MHz | e_pulse_square_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 2.5 MHz | e_dc_fj | 45.38 | 45.06 | 1.352 | ok |
| static | tt_025C_3v30 | 2.5 MHz | e_driver_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 2.5 MHz | residual_mv | empty | empty |  | ok |
| static | tt_025C_3v30 | 2.5 MHz | func_errors | 0 | 0 | 0 | ok |
| static | tt_025C_3v30 | 25 MHz | e_clock_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 25 MHz | e_pulse_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 25 MHz | e_pulse_square_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 25 MHz | e_dc_fj | 44.96 | 44.93 | 1.348 | ok |
| static | tt_025C_3v30 | 25 MHz | e_driver_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 25 MHz | residual_mv | empty | empty |  | ok |
| static | tt_025C_3v30 | 25 MHz | func_errors | 0 | 0 | 0 | ok |
| static | tt_025C_3v30 | 50 MHz | e_clock_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 50 MHz | e_pulse_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 50 MHz | e_pulse_square_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 50 MHz | e_dc_fj | 44.93 | 44.93 | 1.348 | ok |
| static | tt_025C_3v30 | 50 MHz | e_driver_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 50 MHz | residual_mv | empty | empty |  | ok |
| static | tt_025C_3v30 | 50 MHz | func_errors | 0 | 0 | 0 | ok |
| static | tt_025C_3v30 | 100 MHz | e_clock_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 100 MHz | e_pulse_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 100 MHz | e_pulse_square_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 100 MHz | e_dc_fj | 44.93 | 44.92 | 1.348 | ok |
| static | tt_025C_3v30 | 100 MHz | e_driver_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | 100 MHz | residual_mv | empty | empty |  | ok |
| static | tt_025C_3v30 | 100 MHz | func_errors | 0 | 0 | 0 | ok |


## Details of the independent figures

Per output the residual (mV; d the driver, 4 the dummy); the gross energies (max(-V*I, 0): returned energy not counted back; the copies 'gross for net' below use them); e_pulse_square as compared (pull-up on) beside VDD times the PULSE sources' charge out over their whole measured cycles; eel_in alone per cycle (CK3, PULSE3, VPWR net); function samples.

| chain | corner | frequency | residual per output (mV) | gross e_clock / e_pulse / e_dc (fJ) | e_pulse_square pull-up on / whole cycles (fJ) | eel_in CK / PULSE / VPWR (fJ) | samples, errors |
|---|---|---|---|---|---|---|---|
| eel | ss_100C_3v30 | 250 kHz | d: 39.03, 0: 11.94, 1: 12.41, 2: 18.07, 3: 17.80, 4: 12.40 | 200.3 / 83.4 / 25.59 | 164 / 217 | 19.38 / 0.2054 / 11.55 | 64, 0 |
| ecrl | ss_100C_3v30 | 250 kHz | d: 27.83, 0: 805.14, 1: 950.44, 2: 945.93, 3: 952.02, 4: 956.62 | 176.3 / 50.71 / 24.63 | 99.55 / 132.8 | 19.38 / 0.2054 / 11.55 | 64, 0 |
| static | ss_100C_3v30 | 250 kHz | - | empty / empty / 89.37 | - | - | 64, 0 |
| eel | tt_025C_3v30 | 250 kHz | d: 41.91, 0: 12.88, 1: 13.35, 2: 19.42, 3: 16.16, 4: 13.52 | 170.8 / 64.89 / 16.07 | 127.4 / 168.8 | 20.06 / 0.2064 / 10.45 | 64, 0 |
| ecrl | tt_025C_3v30 | 250 kHz | d: 34.15, 0: 840.46, 1: 1031.09, 2: 1031.49, 3: 1034.78, 4: 1037.53 | 163.6 / 39.03 / 14.86 | 76.52 / 103.8 | 20.06 / 0.2064 / 10.45 | 64, 0 |
| static | tt_025C_3v30 | 250 kHz | - | empty / empty / 60.15 | - | - | 64, 0 |
| eel | ss_100C_3v30 | 2.5 MHz | d: 53.92, 0: 17.32, 1: 17.84, 2: 25.47, 3: 24.77, 4: 17.83 | 204.4 / 83.3 / 14.96 | 163.8 / 216 | 24.82 / 0.3416 / 11.2 | 64, 0 |
| static | ss_100C_3v30 | 2.5 MHz | - | empty / empty / 48.53 | - | - | 64, 0 |
| eel | tt_025C_3v30 | 2.5 MHz | d: 54.32, 0: 17.31, 1: 17.80, 2: 24.36, 3: 21.31, 4: 18.04 | 174.7 / 64.85 / 13.62 | 127.3 / 168.1 | 25.06 / 0.3171 / 10.31 | 64, 0 |
| static | tt_025C_3v30 | 2.5 MHz | - | empty / empty / 45.8 | - | - | 64, 0 |
| eel | ss_100C_3v30 | 25 MHz | d: 79.37, 0: 29.21, 1: 30.00, 2: 41.26, 3: 39.82, 4: 28.58 | 221.4 / 83.88 / 14.68 | 164.1 / 215.4 | 43.72 / 0.8024 / 11.12 | 64, 0 |
| ecrl | ss_100C_3v30 | 25 MHz | d: 59.91, 0: 949.94, 1: 1161.16, 2: 1153.22, 3: 1160.32, 4: 1162.54 | 190.2 / 50.78 / 11.7 | 99.6 / 132.1 | 43.72 / 0.8024 / 11.12 | 64, 0 |
| static | ss_100C_3v30 | 25 MHz | - | empty / empty / 48.41 | - | - | 64, 0 |
| eel | tt_025C_3v30 | 25 MHz | d: 74.07, 0: 26.49, 1: 27.16, 2: 34.60, 3: 31.73, 4: 26.66 | 187.6 / 65.23 / 13.12 | 127.5 / 167.6 | 40.31 / 0.6883 / 10.24 | 64, 0 |
| ecrl | tt_025C_3v30 | 25 MHz | d: 62.17, 0: 993.32, 1: 1206.71, 2: 1204.50, 3: 1208.26, 4: 1208.65 | 160.6 / 39.04 / 10.6 | 76.54 / 103.1 | 40.31 / 0.6883 / 10.24 | 64, 0 |
| static | tt_025C_3v30 | 25 MHz | - | empty / empty / 45.53 | - | - | 64, 0 |
| eel | ss_100C_3v30 | 50 MHz | d: 93.59, 0: 36.66, 1: 37.32, 2: 50.71, 3: 48.85, 4: 34.40 | 235.3 / 84.07 / 14.9 | 164.1 / 215.4 | 58.46 / 1.042 / 11.11 | 64, 0 |
| static | ss_100C_3v30 | 50 MHz | - | empty / empty / 48.4 | - | - | 64, 0 |
| eel | tt_025C_3v30 | 50 MHz | d: 85.01, 0: 32.28, 1: 32.75, 2: 37.76, 3: 37.88, 4: 31.37 | 197.6 / 65.4 / 13.34 | 127.5 / 167.5 | 51.7 / 0.9209 / 10.23 | 64, 0 |
| static | tt_025C_3v30 | 50 MHz | - | empty / empty / 45.53 | - | - | 64, 0 |
| eel | ss_100C_3v30 | 100 MHz | d: 113.36, 0: 46.75, 1: 48.11, 2: 64.44, 3: 62.19, 4: 43.68 | 258.9 / 84.27 / 14.04 | 164.1 / 215.7 | 83.66 / 1.262 / 11.11 | 64, 0 |
| static | ss_100C_3v30 | 100 MHz | - | empty / empty / 48.4 | - | - | 64, 0 |
| eel | tt_025C_3v30 | 100 MHz | d: 100.10, 0: 40.46, 1: 40.72, 2: 46.40, 3: 46.87, 4: 38.38 | 214.6 / 65.58 / 13.09 | 127.5 / 167.6 | 70.9 / 1.154 / 10.23 | 64, 0 |
| static | tt_025C_3v30 | 100 MHz | - | empty / empty / 45.53 | - | - | 64, 0 |

## Damaged copies

Each damage on a copy of the CSV checked above, one entry (or row) at a time, every row: every figure doubled; e_clock and e_pulse swapped; a net figure replaced by the bench's own gross figure (the sign of returned charge flipped: returned energy counted as drawn); a row's per-stage figures over 5 or 7 cells instead of 6 (x 6/5, x 6/7); a chain's ss row given its tt figures. A copy is caught when a finding names every entry it moves beyond the tolerance; invisible when it moves none beyond it (the copy still states the independent figure within the tolerance; the entries are listed, 'no change' where the damage leaves the copy equal, as a 0 doubled); MISSED otherwise; 'already differs' counts the copies whose entries the undamaged CSV's findings above already name.

| damage | frequency | copies | caught | already differs | invisible: entries moved within tolerance | MISSED |
|---|---|---|---|---|---|---|
| figure doubled | 250 kHz | 32 | 26 | 0 | ecrl ss_100C_3v30 func_errors (no change), ecrl tt_025C_3v30 func_errors (no change), eel ss_100C_3v30 func_errors (no change), eel tt_025C_3v30 func_errors (no change), static ss_100C_3v30 func_errors (no change), static tt_025C_3v30 func_errors (no change) | - |
| figure doubled | 2.5 MHz | 18 | 14 | 0 | eel ss_100C_3v30 func_errors (no change), eel tt_025C_3v30 func_errors (no change), static ss_100C_3v30 func_errors (no change), static tt_025C_3v30 func_errors (no change) | - |
| figure doubled | 25 MHz | 32 | 26 | 0 | ecrl ss_100C_3v30 func_errors (no change), ecrl tt_025C_3v30 func_errors (no change), eel ss_100C_3v30 func_errors (no change), eel tt_025C_3v30 func_errors (no change), static ss_100C_3v30 func_errors (no change), static tt_025C_3v30 func_errors (no change) | - |
| figure doubled | 50 MHz | 18 | 14 | 0 | eel ss_100C_3v30 func_errors (no change), eel tt_025C_3v30 func_errors (no change), static ss_100C_3v30 func_errors (no change), static tt_025C_3v30 func_errors (no change) | - |
| figure doubled | 100 MHz | 18 | 14 | 0 | eel ss_100C_3v30 func_errors (no change), eel tt_025C_3v30 func_errors (no change), static ss_100C_3v30 func_errors (no change), static tt_025C_3v30 func_errors (no change) | - |
| clock and PULSE swapped | 250 kHz | 4 | 4 | 0 | - | - |
| clock and PULSE swapped | 2.5 MHz | 2 | 2 | 0 | - | - |
| clock and PULSE swapped | 25 MHz | 4 | 4 | 0 | - | - |
| clock and PULSE swapped | 50 MHz | 2 | 2 | 0 | - | - |
| clock and PULSE swapped | 100 MHz | 2 | 2 | 0 | - | - |
| gross for net | 250 kHz | 18 | 18 | 0 | - | - |
| gross for net | 2.5 MHz | 10 | 8 | 0 | static ss_100C_3v30 e_dc_fj, static tt_025C_3v30 e_dc_fj | - |
| gross for net | 25 MHz | 18 | 16 | 0 | static ss_100C_3v30 e_dc_fj, static tt_025C_3v30 e_dc_fj | - |
| gross for net | 50 MHz | 10 | 8 | 0 | static ss_100C_3v30 e_dc_fj, static tt_025C_3v30 e_dc_fj | - |
| gross for net | 100 MHz | 10 | 8 | 0 | static ss_100C_3v30 e_dc_fj, static tt_025C_3v30 e_dc_fj | - |
| stages 5 for 6 cells | 250 kHz | 6 | 6 | 0 | - | - |
| stages 5 for 6 cells | 2.5 MHz | 4 | 4 | 0 | - | - |
| stages 5 for 6 cells | 25 MHz | 6 | 6 | 0 | - | - |
| stages 5 for 6 cells | 50 MHz | 4 | 4 | 0 | - | - |
| stages 5 for 6 cells | 100 MHz | 4 | 4 | 0 | - | - |
| stages 7 for 6 cells | 250 kHz | 6 | 6 | 0 | - | - |
| stages 7 for 6 cells | 2.5 MHz | 4 | 4 | 0 | - | - |
| stages 7 for 6 cells | 25 MHz | 6 | 6 | 0 | - | - |
| stages 7 for 6 cells | 50 MHz | 4 | 4 | 0 | - | - |
| stages 7 for 6 cells | 100 MHz | 4 | 4 | 0 | - | - |
| tt reported as ss | 250 kHz | 3 | 3 | 0 | - | - |
| tt reported as ss | 2.5 MHz | 2 | 2 | 0 | - | - |
| tt reported as ss | 25 MHz | 3 | 3 | 0 | - | - |
| tt reported as ss | 50 MHz | 2 | 2 | 0 | - | - |
| tt reported as ss | 100 MHz | 2 | 2 | 0 | - | - |
