# Independent energy check (use case 1)

Written by `python -m ucharge.sim.energy_check` (ucharge/sim/energy_check*.py). A bench written apart from the energy bench: it shares with it only the extracted netlists (the three routed chains extracted whole by `flow.energy_blocks`, eel_in's one-cell extraction by `signoff.lvs.extract_cell`) and spec.yaml. Its own deck (the corner's model section, temperature and supply), its own stimulus (clocks, PULSE, D and its own PRBS7 reading: the seed's seven bits msb first, then b[i] = b[i-7] XOR b[i-6]), its own ngspice runner (one single-threaded process per corner, every reply scanned for a singular matrix, a too-small time step, an error or a failed operating point) and its own measurement: every energy and charge is integrated inside ngspice (a B source of -V*I, max(-V*I, 0) or max(-I, 0) per source into 1 F) and read at the window's ends.

Bench: 25 MHz (period T, quarter Q = T/4; CK(k) evaluates from c T + k Q), 4 warm-up and 16 measured cycles: each CK(k) and PULSE(k) source over its own whole cycles [4 T + k Q, 20 T + k Q], VPWR over [4 T, 20 T] (D's edges 4..19); 10 fF on every rail of the counted stages and the dummy; D with 100 ps edges, bit c centred at c T + 2.5 Q (power-clocked rows) or rising from c T (static row, its eight tracks at 0 V); maximum time step 10 ps, trapezoidal integration. Figures per counted stage and cycle are the row's totals divided by 16 cycles and 6 cells (driver, four counted stages, dummy). e_pulse_square: VDD times the charge the PULSE sources push out (returned charge not counted) while a square driver's pull-up would drive them, from the start of each measured PULSE's rise to the start of its fall; outside that a CMOS driver's pull-down holds the net and gives from ground, not from VDD, the charge the tracks' coupling pulls out (the whole-cycle charge is shown beside, in the details). e_driver: eel_in's one-cell extraction alone on its own CK3, PULSE3 and VPWR sources (the other tracks at 0 V, 10 fF on each rail), the net energy of the three per cycle. Residual: max |V| over the last 10 % of every wait quarter of the measured cycles (PULSE has fallen), both rails of the four counted stages (the driver's and the dummy's in the details). Function: at every mid-hold of the measured cycles the counted stages' sign(Y-YB), with |Y-YB| >= VDD/2, equals the bit expected from the PRBS7 and the stage's latency (static: Y against VDD/2 at mid-cycle, inverted on odd stages).

Tolerance: energies within max(3%, 0.1 fJ), the residual within max(3%, 0.5 mV), function errors exactly; an empty cell must be empty in both. The floors serve the near-zero figures (e_dc of the power-clocked rows, e_pulse): halving the time step to 5 ps moves no energy by 0.03 fJ and no residual by 0.01 mV; 0.1 fJ is 0.25 % of a stage's clock energy, 0.5 mV 1 % of the 50 mV residual limit.

Checked: `reports/energy.csv` (sha256_33267880c6b9369f). Every entry within tolerance.

| chain | corner | column | energy.csv | independent | tolerance | |
|---|---|---|---|---|---|---|
| ecrl | ss_100C_3v30 | e_clock_fj | 42.8 | 42.83 | 1.285 | ok |
| ecrl | ss_100C_3v30 | e_pulse_fj | 2.867 | 2.867 | 0.1 | ok |
| ecrl | ss_100C_3v30 | e_pulse_square_fj | 99.61 | 99.6 | 2.988 | ok |
| ecrl | ss_100C_3v30 | e_dc_fj | 1.977 | 1.975 | 0.1 | ok |
| ecrl | ss_100C_3v30 | e_driver_fj | 55.6 | 55.64 | 1.669 | ok |
| ecrl | ss_100C_3v30 | residual_mv | 1161 | 1161 | 34.83 | ok |
| ecrl | ss_100C_3v30 | func_errors | 0 | 0 | 0 | ok |
| ecrl | tt_025C_3v30 | e_clock_fj | 36.02 | 36.06 | 1.082 | ok |
| ecrl | tt_025C_3v30 | e_pulse_fj | 2.355 | 2.356 | 0.1 | ok |
| ecrl | tt_025C_3v30 | e_pulse_square_fj | 76.55 | 76.54 | 2.296 | ok |
| ecrl | tt_025C_3v30 | e_dc_fj | 1.792 | 1.79 | 0.1 | ok |
| ecrl | tt_025C_3v30 | e_driver_fj | 51.2 | 51.24 | 1.537 | ok |
| ecrl | tt_025C_3v30 | residual_mv | 1208 | 1208 | 36.25 | ok |
| ecrl | tt_025C_3v30 | func_errors | 0 | 0 | 0 | ok |
| eel | ss_100C_3v30 | e_clock_fj | 46.37 | 46.4 | 1.392 | ok |
| eel | ss_100C_3v30 | e_pulse_fj | 4.169 | 4.21 | 0.1263 | ok |
| eel | ss_100C_3v30 | e_pulse_square_fj | 164.1 | 164.1 | 4.923 | ok |
| eel | ss_100C_3v30 | e_dc_fj | 1.858 | 1.856 | 0.1 | ok |
| eel | ss_100C_3v30 | e_driver_fj | 55.6 | 55.64 | 1.669 | ok |
| eel | ss_100C_3v30 | residual_mv | 41.26 | 41.26 | 1.238 | ok |
| eel | ss_100C_3v30 | func_errors | 0 | 0 | 0 | ok |
| eel | tt_025C_3v30 | e_clock_fj | 39.98 | 40.02 | 1.2 | ok |
| eel | tt_025C_3v30 | e_pulse_fj | 3.314 | 3.334 | 0.1 | ok |
| eel | tt_025C_3v30 | e_pulse_square_fj | 127.5 | 127.5 | 3.825 | ok |
| eel | tt_025C_3v30 | e_dc_fj | 1.71 | 1.707 | 0.1 | ok |
| eel | tt_025C_3v30 | e_driver_fj | 51.2 | 51.24 | 1.537 | ok |
| eel | tt_025C_3v30 | residual_mv | 34.59 | 34.6 | 1.038 | ok |
| eel | tt_025C_3v30 | func_errors | 0 | 0 | 0 | ok |
| static | ss_100C_3v30 | e_clock_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | e_pulse_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | e_pulse_square_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | e_dc_fj | 47.66 | 47.64 | 1.429 | ok |
| static | ss_100C_3v30 | e_driver_fj | empty | empty |  | ok |
| static | ss_100C_3v30 | residual_mv | empty | empty |  | ok |
| static | ss_100C_3v30 | func_errors | 0 | 0 | 0 | ok |
| static | tt_025C_3v30 | e_clock_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | e_pulse_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | e_pulse_square_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | e_dc_fj | 44.96 | 44.93 | 1.348 | ok |
| static | tt_025C_3v30 | e_driver_fj | empty | empty |  | ok |
| static | tt_025C_3v30 | residual_mv | empty | empty |  | ok |
| static | tt_025C_3v30 | func_errors | 0 | 0 | 0 | ok |


## Details of the independent figures

Per output the residual (mV; d the driver, 4 the dummy); the gross energies (max(-V*I, 0): returned energy not counted back; the copies 'gross for net' below use them); e_pulse_square as compared (pull-up on) beside VDD times the PULSE sources' charge out over their whole measured cycles; eel_in alone per cycle (CK3, PULSE3, VPWR net); function samples.

| chain | corner | residual per output (mV) | gross e_clock / e_pulse / e_dc (fJ) | e_pulse_square pull-up on / whole cycles (fJ) | eel_in CK / PULSE / VPWR (fJ) | samples, errors |
|---|---|---|---|---|---|---|
| eel | tt_025C_3v30 | d: 74.07, 0: 26.49, 1: 27.16, 2: 34.60, 3: 31.73, 4: 26.66 | 187.6 / 65.23 / 13.12 | 127.5 / 167.6 | 40.31 / 0.6883 / 10.24 | 64, 0 |
| ecrl | tt_025C_3v30 | d: 62.17, 0: 993.32, 1: 1206.71, 2: 1204.50, 3: 1208.26, 4: 1208.65 | 160.6 / 39.04 / 10.6 | 76.54 / 103.1 | 40.31 / 0.6883 / 10.24 | 64, 0 |
| static | tt_025C_3v30 | - | empty / empty / 45.53 | - | - | 64, 0 |
| eel | ss_100C_3v30 | d: 79.37, 0: 29.21, 1: 30.00, 2: 41.26, 3: 39.82, 4: 28.58 | 221.4 / 83.88 / 14.67 | 164.1 / 215.4 | 43.73 / 0.8024 / 11.11 | 64, 0 |
| ecrl | ss_100C_3v30 | d: 59.91, 0: 949.94, 1: 1161.16, 2: 1153.22, 3: 1160.32, 4: 1162.54 | 190.2 / 50.78 / 11.69 | 99.6 / 132.1 | 43.73 / 0.8024 / 11.11 | 64, 0 |
| static | ss_100C_3v30 | - | empty / empty / 48.4 | - | - | 64, 0 |

## Damaged copies

Each damage on a copy of the CSV checked above, one entry (or row) at a time, both corners: every figure doubled; e_clock and e_pulse swapped; a net figure replaced by the bench's own gross figure (the sign of returned charge flipped: returned energy counted as drawn); a row's per-stage figures over 5 or 7 cells instead of 6 (x 6/5, x 6/7); a chain's ss row given its tt figures. A damage is caught when a finding names every entry it moves beyond the tolerance; invisible when it moves none beyond it (the copy still states the independent figure within the tolerance); 'already differs' where the undamaged CSV's entry is a finding above.

| damage | on | entries named by a finding | moved within tolerance | |
|---|---|---|---|---|
| figure doubled | ecrl ss_100C_3v30 25 MHz e_clock_fj | itself | - | caught |
| figure doubled | ecrl ss_100C_3v30 25 MHz e_pulse_fj | itself | - | caught |
| figure doubled | ecrl ss_100C_3v30 25 MHz e_pulse_square_fj | itself | - | caught |
| figure doubled | ecrl ss_100C_3v30 25 MHz e_dc_fj | itself | - | caught |
| figure doubled | ecrl ss_100C_3v30 25 MHz e_driver_fj | itself | - | caught |
| figure doubled | ecrl ss_100C_3v30 25 MHz residual_mv | itself | - | caught |
| figure doubled | ecrl ss_100C_3v30 25 MHz func_errors | - | - | invisible |
| clock and PULSE swapped | ecrl ss_100C_3v30 25 MHz | e_clock_fj, e_pulse_fj | - | caught |
| gross for net | ecrl ss_100C_3v30 25 MHz e_dc_fj | itself | - | caught |
| gross for net | ecrl ss_100C_3v30 25 MHz e_clock_fj | itself | - | caught |
| gross for net | ecrl ss_100C_3v30 25 MHz e_pulse_fj | itself | - | caught |
| gross for net | ecrl ss_100C_3v30 25 MHz e_driver_fj | itself | - | caught |
| stages 5 for 6 cells | ecrl ss_100C_3v30 25 MHz | e_clock_fj, e_dc_fj, e_pulse_fj, e_pulse_square_fj | - | caught |
| stages 7 for 6 cells | ecrl ss_100C_3v30 25 MHz | e_clock_fj, e_dc_fj, e_pulse_fj, e_pulse_square_fj | - | caught |
| figure doubled | ecrl tt_025C_3v30 25 MHz e_clock_fj | itself | - | caught |
| figure doubled | ecrl tt_025C_3v30 25 MHz e_pulse_fj | itself | - | caught |
| figure doubled | ecrl tt_025C_3v30 25 MHz e_pulse_square_fj | itself | - | caught |
| figure doubled | ecrl tt_025C_3v30 25 MHz e_dc_fj | itself | - | caught |
| figure doubled | ecrl tt_025C_3v30 25 MHz e_driver_fj | itself | - | caught |
| figure doubled | ecrl tt_025C_3v30 25 MHz residual_mv | itself | - | caught |
| figure doubled | ecrl tt_025C_3v30 25 MHz func_errors | - | - | invisible |
| clock and PULSE swapped | ecrl tt_025C_3v30 25 MHz | e_clock_fj, e_pulse_fj | - | caught |
| gross for net | ecrl tt_025C_3v30 25 MHz e_dc_fj | itself | - | caught |
| gross for net | ecrl tt_025C_3v30 25 MHz e_clock_fj | itself | - | caught |
| gross for net | ecrl tt_025C_3v30 25 MHz e_pulse_fj | itself | - | caught |
| gross for net | ecrl tt_025C_3v30 25 MHz e_driver_fj | itself | - | caught |
| stages 5 for 6 cells | ecrl tt_025C_3v30 25 MHz | e_clock_fj, e_dc_fj, e_pulse_fj, e_pulse_square_fj | - | caught |
| stages 7 for 6 cells | ecrl tt_025C_3v30 25 MHz | e_clock_fj, e_dc_fj, e_pulse_fj, e_pulse_square_fj | - | caught |
| figure doubled | eel ss_100C_3v30 25 MHz e_clock_fj | itself | - | caught |
| figure doubled | eel ss_100C_3v30 25 MHz e_pulse_fj | itself | - | caught |
| figure doubled | eel ss_100C_3v30 25 MHz e_pulse_square_fj | itself | - | caught |
| figure doubled | eel ss_100C_3v30 25 MHz e_dc_fj | itself | - | caught |
| figure doubled | eel ss_100C_3v30 25 MHz e_driver_fj | itself | - | caught |
| figure doubled | eel ss_100C_3v30 25 MHz residual_mv | itself | - | caught |
| figure doubled | eel ss_100C_3v30 25 MHz func_errors | - | - | invisible |
| clock and PULSE swapped | eel ss_100C_3v30 25 MHz | e_clock_fj, e_pulse_fj | - | caught |
| gross for net | eel ss_100C_3v30 25 MHz e_dc_fj | itself | - | caught |
| gross for net | eel ss_100C_3v30 25 MHz e_clock_fj | itself | - | caught |
| gross for net | eel ss_100C_3v30 25 MHz e_pulse_fj | itself | - | caught |
| gross for net | eel ss_100C_3v30 25 MHz e_driver_fj | itself | - | caught |
| stages 5 for 6 cells | eel ss_100C_3v30 25 MHz | e_clock_fj, e_dc_fj, e_pulse_fj, e_pulse_square_fj | - | caught |
| stages 7 for 6 cells | eel ss_100C_3v30 25 MHz | e_clock_fj, e_dc_fj, e_pulse_fj, e_pulse_square_fj | - | caught |
| figure doubled | eel tt_025C_3v30 25 MHz e_clock_fj | itself | - | caught |
| figure doubled | eel tt_025C_3v30 25 MHz e_pulse_fj | itself | - | caught |
| figure doubled | eel tt_025C_3v30 25 MHz e_pulse_square_fj | itself | - | caught |
| figure doubled | eel tt_025C_3v30 25 MHz e_dc_fj | itself | - | caught |
| figure doubled | eel tt_025C_3v30 25 MHz e_driver_fj | itself | - | caught |
| figure doubled | eel tt_025C_3v30 25 MHz residual_mv | itself | - | caught |
| figure doubled | eel tt_025C_3v30 25 MHz func_errors | - | - | invisible |
| clock and PULSE swapped | eel tt_025C_3v30 25 MHz | e_clock_fj, e_pulse_fj | - | caught |
| gross for net | eel tt_025C_3v30 25 MHz e_dc_fj | itself | - | caught |
| gross for net | eel tt_025C_3v30 25 MHz e_clock_fj | itself | - | caught |
| gross for net | eel tt_025C_3v30 25 MHz e_pulse_fj | itself | - | caught |
| gross for net | eel tt_025C_3v30 25 MHz e_driver_fj | itself | - | caught |
| stages 5 for 6 cells | eel tt_025C_3v30 25 MHz | e_clock_fj, e_dc_fj, e_pulse_fj, e_pulse_square_fj | - | caught |
| stages 7 for 6 cells | eel tt_025C_3v30 25 MHz | e_clock_fj, e_dc_fj, e_pulse_fj, e_pulse_square_fj | - | caught |
| figure doubled | static ss_100C_3v30 25 MHz e_dc_fj | itself | - | caught |
| figure doubled | static ss_100C_3v30 25 MHz func_errors | - | - | invisible |
| gross for net | static ss_100C_3v30 25 MHz e_dc_fj | - | itself | invisible |
| stages 5 for 6 cells | static ss_100C_3v30 25 MHz | e_dc_fj | - | caught |
| stages 7 for 6 cells | static ss_100C_3v30 25 MHz | e_dc_fj | - | caught |
| figure doubled | static tt_025C_3v30 25 MHz e_dc_fj | itself | - | caught |
| figure doubled | static tt_025C_3v30 25 MHz func_errors | - | - | invisible |
| gross for net | static tt_025C_3v30 25 MHz e_dc_fj | - | itself | invisible |
| stages 5 for 6 cells | static tt_025C_3v30 25 MHz | e_dc_fj | - | caught |
| stages 7 for 6 cells | static tt_025C_3v30 25 MHz | e_dc_fj | - | caught |
| tt reported as ss | eel ss_100C_3v30 25 MHz | e_clock_fj, e_dc_fj, e_driver_fj, e_pulse_fj, e_pulse_square_fj, residual_mv | - | caught |
| tt reported as ss | ecrl ss_100C_3v30 25 MHz | e_clock_fj, e_dc_fj, e_driver_fj, e_pulse_fj, e_pulse_square_fj, residual_mv | - | caught |
| tt reported as ss | static ss_100C_3v30 25 MHz | e_dc_fj | - | caught |
