# ucharge-macro report

Produced by `make all`; the figures not yet met are in UNMET.md.

## Cell sign-off

DRC error counts (Magic drc(full), kit KLayout deck with feol/beol/offgrid) on tap|cell|tap and on a 3-row abutment array; netgen LVS against the hand schematic and the tap strip test. Fill cells (no logic): the row tap|fill_k|eel_buf|fill_k|tap against tap|eel_buf|tap (LVS) and its rails and eight tracks one net each end to end (ucharge/signoff/fillrow.py).

| cell | sites | area (um2) | Magic strip/array | KLayout strip/array | LVS | tap strip | without taps |
|---|---|---|---|---|---|---|---|
| eel_buf | 9 | 17.5824 | 0/0 | 0/0 | match | match | circuits differ (must be circuits differ) |
| ecrl_buf | 6 | 11.7216 | 0/0 | 0/0 | match | match | circuits differ (must be circuits differ) |
| eel_in | 11 | 21.4896 | 0/0 | 0/0 | match | match | circuits differ (must be circuits differ) |
| inv_3v3 | 4 | 7.8144 | 0/0 | 0/0 | match | match | circuits differ (must be circuits differ) |
| fill_1 | 1 | 1.9536 | 0/0 | 0/0 | row match | broken nets none | - |
| fill_2 | 2 | 3.9072 | 0/0 | 0/0 | row match | broken nets none | - |
| fill_4 | 4 | 7.8144 | 0/0 | 0/0 | row match | broken nets none | - |

## Four-stage chain after extraction

25 MHz trapezoidal power clocks at 3.3 V, PRBS7 (x^7+x^6+1, seed 0x5B, msb first), 10 fF on every output rail, 4 warm-up and 16 measured cycles; every chain of a corner in one ngspice process. The EEL and ECRL chains are fed by an ideal dual-rail source on the phase before CK0, the eel_in chain by a static level that changes in the middle of CK0's wait quarter (0.1 ns edges), the static chain by a static level that changes at the start of every cycle (the same edges; its supply VPWR is the 3.3 V DC source). Written by `python -m ucharge.sim.chain`.

Netlists:

- eel_buf: Magic-extracted from source with R and C (tt_025C_3v30: ngspice(), ss_100C_3v30: ngspice(hrhc))
- ecrl_buf: Magic-extracted from source with R and C (tt_025C_3v30: ngspice(), ss_100C_3v30: ngspice(hrhc))
- eel_in: Magic-extracted from source with R and C (tt_025C_3v30: ngspice(), ss_100C_3v30: ngspice(hrhc))
- inv_3v3: Magic-extracted from source with R and C (tt_025C_3v30: ngspice(), ss_100C_3v30: ngspice(hrhc))

### EEL chain: four eel_buf

Residual: max |V| over the last 10% of every measured wait quarter (gate <= 50 mV). Settled: max |V| while PULSE is high (from the plateau's start, so it also shows how fast MNR empties the rail). High level: min over the middle half of every hold quarter of the rail that is high.

| corner | stage | rail | residual mV | settled mV | high level V | gate |
|---|---|---|---|---|---|---|
| tt_025C_3v30 | 0 | Y | 40.31 | 25.68 | 3.300 | pass |
| tt_025C_3v30 | 0 | YB | 40.70 | 23.55 | 3.300 | pass |
| tt_025C_3v30 | 1 | Y | 41.70 | 25.32 | 3.300 | pass |
| tt_025C_3v30 | 1 | YB | 41.87 | 23.26 | 3.300 | pass |
| tt_025C_3v30 | 2 | Y | 42.04 | 25.39 | 3.300 | pass |
| tt_025C_3v30 | 2 | YB | 42.16 | 23.34 | 3.300 | pass |
| tt_025C_3v30 | 3 | Y | 42.32 | 18.79 | 3.300 | pass |
| tt_025C_3v30 | 3 | YB | 42.51 | 17.28 | 3.300 | pass |
| ss_100C_3v30 | 0 | Y | 45.67 | 90.84 | 3.300 | pass |
| ss_100C_3v30 | 0 | YB | 46.08 | 83.34 | 3.300 | pass |
| ss_100C_3v30 | 1 | Y | 47.92 | 90.95 | 3.300 | pass |
| ss_100C_3v30 | 1 | YB | 47.97 | 83.81 | 3.300 | pass |
| ss_100C_3v30 | 2 | Y | 48.46 | 91.26 | 3.300 | pass |
| ss_100C_3v30 | 2 | YB | 48.37 | 84.10 | 3.300 | pass |
| ss_100C_3v30 | 3 | Y | 48.29 | 67.17 | 3.300 | pass |
| ss_100C_3v30 | 3 | YB | 48.35 | 61.06 | 3.300 | pass |

Swing: the lowest high level. CK energy: net V*I of the CK sources over the measured cycles, per cycle and stage (the PULSE energy needs a finer step than this bench's; see the independent Liberty bench).

| corner | swing V | of VDD | CK energy fJ/cycle/stage |
|---|---|---|---|
| tt_025C_3v30 | 3.300 | 100.0% | 39.88 |
| ss_100C_3v30 | 3.300 | 100.0% | 44.40 |

Verilog match (logic value sign(Y-YB), valid if |Y-YB| >= VDD/2, at the middle of every hold quarter of every measured cycle, vs Icarus on `views/verilog/eel_buf.v`):

- tt_025C_3v30: match
- ss_100C_3v30: match

### ECRL chain: four ecrl_buf

Residual: max |V| over the last 10% of every measured wait quarter (reported, not gated). High level: min over the middle half of every hold quarter of the rail that is high; low level: max of the rail that is low there.

Swing gate (reduced swing): high level >= 0.95 VDD (3.135 V) and low level <= 0.05 VDD (0.165 V) on every stage and rail.

| corner | stage | rail | residual mV | high level V | low level mV | gate |
|---|---|---|---|---|---|---|
| tt_025C_3v30 | 0 | Y | 998.07 | 3.300 | 1.89 | pass |
| tt_025C_3v30 | 0 | YB | 996.60 | 3.300 | 2.55 | pass |
| tt_025C_3v30 | 1 | Y | 1206.75 | 3.300 | 1.60 | pass |
| tt_025C_3v30 | 1 | YB | 1204.13 | 3.300 | 2.10 | pass |
| tt_025C_3v30 | 2 | Y | 1206.29 | 3.300 | 1.91 | pass |
| tt_025C_3v30 | 2 | YB | 1205.16 | 3.300 | 2.30 | pass |
| tt_025C_3v30 | 3 | Y | 1206.06 | 3.300 | -0.40 | pass |
| tt_025C_3v30 | 3 | YB | 1202.46 | 3.300 | -0.41 | pass |
| ss_100C_3v30 | 0 | Y | 961.23 | 3.300 | 2.06 | pass |
| ss_100C_3v30 | 0 | YB | 959.61 | 3.300 | 3.21 | pass |
| ss_100C_3v30 | 1 | Y | 1156.52 | 3.300 | 1.89 | pass |
| ss_100C_3v30 | 1 | YB | 1154.10 | 3.300 | 2.70 | pass |
| ss_100C_3v30 | 2 | Y | 1157.31 | 3.300 | 2.27 | pass |
| ss_100C_3v30 | 2 | YB | 1156.69 | 3.300 | 2.88 | pass |
| ss_100C_3v30 | 3 | Y | 1155.38 | 3.300 | -0.87 | pass |
| ss_100C_3v30 | 3 | YB | 1153.23 | 3.300 | -0.90 | pass |

Swing: the lowest high level, and the highest low level. CK energy: net V*I of the CK sources over the measured cycles, per cycle and stage.

| corner | swing V | of VDD | low level mV | CK energy fJ/cycle/stage |
|---|---|---|---|---|
| tt_025C_3v30 | 3.300 | 100.0% | 2.55 | 42.57 |
| ss_100C_3v30 | 3.300 | 100.0% | 3.21 | 46.34 |

Verilog match (logic value sign(Y-YB), valid if |Y-YB| >= VDD/2, at the middle of every hold quarter of every measured cycle, vs Icarus on `views/verilog/ecrl_buf.v`):

- tt_025C_3v30: match
- ss_100C_3v30: match

### eel_in chain: eel_in, then three eel_buf

Residual: max |V| over the last 10% of every measured wait quarter (gate <= 50 mV). Settled: max |V| while PULSE is high (from the plateau's start, so it also shows how fast MNR empties the rail). High level: min over the middle half of every hold quarter of the rail that is high.

| corner | stage | rail | residual mV | settled mV | high level V | gate |
|---|---|---|---|---|---|---|
| tt_025C_3v30 | 0 | Y | 39.45 | 33.95 | 3.300 | pass |
| tt_025C_3v30 | 0 | YB | 39.59 | 44.63 | 3.300 | pass |
| tt_025C_3v30 | 1 | Y | 41.68 | 25.56 | 3.300 | pass |
| tt_025C_3v30 | 1 | YB | 41.78 | 23.50 | 3.300 | pass |
| tt_025C_3v30 | 2 | Y | 42.04 | 25.40 | 3.300 | pass |
| tt_025C_3v30 | 2 | YB | 42.16 | 23.35 | 3.300 | pass |
| tt_025C_3v30 | 3 | Y | 42.32 | 18.79 | 3.300 | pass |
| tt_025C_3v30 | 3 | YB | 42.51 | 17.28 | 3.300 | pass |
| ss_100C_3v30 | 0 | Y | 44.29 | 127.68 | 3.300 | pass |
| ss_100C_3v30 | 0 | YB | 44.82 | 121.47 | 3.300 | pass |
| ss_100C_3v30 | 1 | Y | 47.89 | 92.13 | 3.300 | pass |
| ss_100C_3v30 | 1 | YB | 47.85 | 85.02 | 3.300 | pass |
| ss_100C_3v30 | 2 | Y | 48.46 | 91.31 | 3.300 | pass |
| ss_100C_3v30 | 2 | YB | 48.37 | 84.16 | 3.300 | pass |
| ss_100C_3v30 | 3 | Y | 48.29 | 67.17 | 3.300 | pass |
| ss_100C_3v30 | 3 | YB | 48.35 | 61.06 | 3.300 | pass |

Swing: the lowest high level. CK energy: net V*I of the CK sources over the measured cycles, per cycle and stage (the PULSE energy needs a finer step than this bench's; see the independent Liberty bench).

| corner | swing V | of VDD | CK energy fJ/cycle/stage |
|---|---|---|---|
| tt_025C_3v30 | 3.300 | 100.0% | 40.32 |
| ss_100C_3v30 | 3.300 | 100.0% | 44.70 |

Verilog match (logic value sign(Y-YB), valid if |Y-YB| >= VDD/2, at the middle of every hold quarter of every measured cycle, vs Icarus on `views/verilog/eel_in.v`, `views/verilog/eel_buf.v`):

- tt_025C_3v30: match
- ss_100C_3v30: match

### Static chain: four inv_3v3

Levels of every output at the middle of every measured cycle: the lowest high and the highest low level.

| corner | stage | high level V | low level mV |
|---|---|---|---|
| tt_025C_3v30 | 0 | 3.300 | 0.00 |
| tt_025C_3v30 | 1 | 3.300 | 0.00 |
| tt_025C_3v30 | 2 | 3.300 | 0.00 |
| tt_025C_3v30 | 3 | 3.300 | 0.00 |
| ss_100C_3v30 | 0 | 3.300 | 0.00 |
| ss_100C_3v30 | 1 | 3.300 | 0.00 |
| ss_100C_3v30 | 2 | 3.300 | 0.00 |
| ss_100C_3v30 | 3 | 3.300 | 0.00 |

Verilog match (logic value of Y, valid if |Y - VDD/2| >= VDD/4, at the middle of every measured cycle, vs Icarus on `views/verilog/inv_3v3.v`):

- tt_025C_3v30: match
- ss_100C_3v30: match

Verdict: PASS

## Liberty

From views/lib (power-clocked cells: tables indexed by CK transition and load; inv_3v3: input transition and load; ranges over the table).

| corner | cell | arc | delay (ns) | transition (ns) |
|---|---|---|---|---|
| tt_025C_3v30 | eel_buf | CK -> Y rising_edge rise | 0.800 - 1.832 | 1.908 - 3.771 |
| tt_025C_3v30 | eel_buf | CK -> Y falling_edge fall | 0.151 - 0.533 | 8.762 - 10.184 |
| tt_025C_3v30 | eel_buf | CK -> YB rising_edge rise | 0.787 - 1.824 | 1.901 - 3.770 |
| tt_025C_3v30 | eel_buf | CK -> YB falling_edge fall | 0.147 - 0.524 | 8.763 - 10.182 |
| tt_025C_3v30 | ecrl_buf | CK -> Y rising_edge rise | 0.951 - 2.008 | 1.658 - 3.362 |
| tt_025C_3v30 | ecrl_buf | CK -> Y falling_edge fall | 0.145 - 0.529 | 3.529 - 5.768 |
| tt_025C_3v30 | ecrl_buf | CK -> YB rising_edge rise | 0.939 - 2.007 | 1.651 - 3.373 |
| tt_025C_3v30 | ecrl_buf | CK -> YB falling_edge fall | 0.143 - 0.526 | 3.524 - 5.766 |
| tt_025C_3v30 | eel_in | CK -> Y rising_edge rise | 0.794 - 1.828 | 1.908 - 3.775 |
| tt_025C_3v30 | eel_in | CK -> Y falling_edge fall | 0.259 - 0.683 | 8.855 - 10.232 |
| tt_025C_3v30 | eel_in | CK -> YB rising_edge rise | 0.784 - 1.822 | 1.901 - 3.772 |
| tt_025C_3v30 | eel_in | CK -> YB falling_edge fall | 0.255 - 0.679 | 8.853 - 10.232 |
| tt_025C_3v30 | inv_3v3 | A -> Y combinational rise | 0.058 - 1.143 | 0.042 - 1.100 |
| tt_025C_3v30 | inv_3v3 | A -> Y combinational fall | 0.056 - 1.044 | 0.037 - 1.009 |
| ss_100C_3v30 | eel_buf | CK -> Y rising_edge rise | 0.912 - 2.038 | 1.968 - 3.804 |
| ss_100C_3v30 | eel_buf | CK -> Y falling_edge fall | 0.206 - 0.668 | 8.775 - 10.173 |
| ss_100C_3v30 | eel_buf | CK -> YB rising_edge rise | 0.895 - 2.027 | 1.956 - 3.803 |
| ss_100C_3v30 | eel_buf | CK -> YB falling_edge fall | 0.199 - 0.655 | 8.777 - 10.172 |
| ss_100C_3v30 | ecrl_buf | CK -> Y rising_edge rise | 1.036 - 2.258 | 1.683 - 3.434 |
| ss_100C_3v30 | ecrl_buf | CK -> Y falling_edge fall | 0.196 - 0.661 | 3.671 - 5.730 |
| ss_100C_3v30 | ecrl_buf | CK -> YB rising_edge rise | 1.023 - 2.255 | 1.677 - 3.447 |
| ss_100C_3v30 | ecrl_buf | CK -> YB falling_edge fall | 0.193 - 0.657 | 3.666 - 5.733 |
| ss_100C_3v30 | eel_in | CK -> Y rising_edge rise | 0.902 - 2.031 | 1.968 - 3.812 |
| ss_100C_3v30 | eel_in | CK -> Y falling_edge fall | 0.324 - 0.827 | 8.874 - 10.236 |
| ss_100C_3v30 | eel_in | CK -> YB rising_edge rise | 0.892 - 2.025 | 1.957 - 3.806 |
| ss_100C_3v30 | eel_in | CK -> YB falling_edge fall | 0.319 - 0.822 | 8.872 - 10.236 |
| ss_100C_3v30 | inv_3v3 | A -> Y combinational rise | 0.072 - 1.300 | 0.057 - 1.346 |
| ss_100C_3v30 | inv_3v3 | A -> Y combinational fall | 0.076 - 1.295 | 0.054 - 1.300 |

| corner | cell | pin | figure | value |
|---|---|---|---|---|
| tt_025C_3v30 | eel_buf | CK | capacitance | 9.83 fF |
| tt_025C_3v30 | eel_buf | CK | rise_power (energy) | 38.7 - 38.7 fJ |
| tt_025C_3v30 | eel_buf | CK | fall_power (energy) | 0 - 0 fJ |
| tt_025C_3v30 | eel_buf | A | setup_rising rise_constraint | -1.533 ns |
| tt_025C_3v30 | eel_buf | A | hold_rising fall_constraint | -1.548 ns |
| tt_025C_3v30 | eel_buf | A | capacitance | 1.52 fF |
| tt_025C_3v30 | eel_buf | AB | setup_rising rise_constraint | -1.401 ns |
| tt_025C_3v30 | eel_buf | AB | hold_rising fall_constraint | -1.504 ns |
| tt_025C_3v30 | eel_buf | AB | capacitance | 1.53 fF |
| tt_025C_3v30 | eel_buf | PULSE | capacitance | 4.73 fF |
| tt_025C_3v30 | eel_buf | PULSE | rise_power (energy) | 0.196 - 0.196 fJ |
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
| tt_025C_3v30 | eel_in | CK | capacitance | 10.14 fF |
| tt_025C_3v30 | eel_in | CK | rise_power (energy) | 41 - 41 fJ |
| tt_025C_3v30 | eel_in | CK | fall_power (energy) | 0 - 0 fJ |
| tt_025C_3v30 | eel_in | D | setup_rising rise_constraint | 0.347 ns |
| tt_025C_3v30 | eel_in | D | setup_rising fall_constraint | 0.420 ns |
| tt_025C_3v30 | eel_in | D | hold_rising rise_constraint | 9.941 ns |
| tt_025C_3v30 | eel_in | D | hold_rising fall_constraint | 9.883 ns |
| tt_025C_3v30 | eel_in | D | capacitance | 5.93 fF |
| tt_025C_3v30 | eel_in | D | rise_power (energy) | -8.87 - -8.87 fJ |
| tt_025C_3v30 | eel_in | D | fall_power (energy) | 39.9 - 39.9 fJ |
| tt_025C_3v30 | eel_in | PULSE | capacitance | 5.21 fF |
| tt_025C_3v30 | eel_in | PULSE | rise_power (energy) | 0.686 - 0.686 fJ |
| tt_025C_3v30 | eel_in | PULSE | fall_power (energy) | 0 - 0 fJ |
| tt_025C_3v30 | eel_in | - | cell_leakage_power | 5.91 pW |
| tt_025C_3v30 | inv_3v3 | A | capacitance | 3.84 fF |
| tt_025C_3v30 | inv_3v3 | A | rise_power (energy) | -6.9 - 16.1 fJ |
| tt_025C_3v30 | inv_3v3 | A | fall_power (energy) | 35.9 - 61.3 fJ |
| tt_025C_3v30 | inv_3v3 | - | cell_leakage_power | 5.91 pW |
| ss_100C_3v30 | eel_buf | CK | capacitance | 12.35 fF |
| ss_100C_3v30 | eel_buf | CK | rise_power (energy) | 42.8 - 42.8 fJ |
| ss_100C_3v30 | eel_buf | CK | fall_power (energy) | 0 - 0 fJ |
| ss_100C_3v30 | eel_buf | A | setup_rising rise_constraint | -1.211 ns |
| ss_100C_3v30 | eel_buf | A | hold_rising fall_constraint | -1.250 ns |
| ss_100C_3v30 | eel_buf | A | capacitance | 1.72 fF |
| ss_100C_3v30 | eel_buf | AB | setup_rising rise_constraint | -1.055 ns |
| ss_100C_3v30 | eel_buf | AB | hold_rising fall_constraint | -1.191 ns |
| ss_100C_3v30 | eel_buf | AB | capacitance | 1.73 fF |
| ss_100C_3v30 | eel_buf | PULSE | capacitance | 6.03 fF |
| ss_100C_3v30 | eel_buf | PULSE | rise_power (energy) | 0.258 - 0.258 fJ |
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
| ss_100C_3v30 | eel_in | CK | capacitance | 12.69 fF |
| ss_100C_3v30 | eel_in | CK | rise_power (energy) | 44.7 - 44.7 fJ |
| ss_100C_3v30 | eel_in | CK | fall_power (energy) | 0 - 0 fJ |
| ss_100C_3v30 | eel_in | D | setup_rising rise_constraint | 0.439 ns |
| ss_100C_3v30 | eel_in | D | setup_rising fall_constraint | 0.542 ns |
| ss_100C_3v30 | eel_in | D | hold_rising rise_constraint | 9.922 ns |
| ss_100C_3v30 | eel_in | D | hold_rising fall_constraint | 9.844 ns |
| ss_100C_3v30 | eel_in | D | capacitance | 6.74 fF |
| ss_100C_3v30 | eel_in | D | rise_power (energy) | -9.45 - -9.45 fJ |
| ss_100C_3v30 | eel_in | D | fall_power (energy) | 43.1 - 43.1 fJ |
| ss_100C_3v30 | eel_in | PULSE | capacitance | 6.47 fF |
| ss_100C_3v30 | eel_in | PULSE | rise_power (energy) | 0.795 - 0.795 fJ |
| ss_100C_3v30 | eel_in | PULSE | fall_power (energy) | 0 - 0 fJ |
| ss_100C_3v30 | eel_in | - | cell_leakage_power | 72.8 pW |
| ss_100C_3v30 | inv_3v3 | A | capacitance | 4.23 fF |
| ss_100C_3v30 | inv_3v3 | A | rise_power (energy) | -7.3 - 8.97 fJ |
| ss_100C_3v30 | inv_3v3 | A | fall_power (energy) | 39.8 - 57.3 fJ |
| ss_100C_3v30 | inv_3v3 | - | cell_leakage_power | 72.8 pW |

## Independent re-simulation

Written by `python -m ucharge.sim.independent` (ucharge/sim/independent*.py: its own decks, ngspice runner, stimulus and measurement). Shared with characterisation: the Magic-extracted eel_buf, ecrl_buf, eel_in and inv_3v3 at each corner's RC (each cell's CK0/PULSE0 tracks tied to its CK/PULSE, the other tracks to 0 V) and spec.yaml (models, temperature, supply, clocking, loads, the interface block's maximum transition); the conditions the Liberty header states (eel_in's 0.1 ns D edge, ecrl_buf's rails at 0 V at the start, the leakage states) are the bench's own constants. Re-simulated: every table point, constraint, capacitance, internal power, leakage state, maximum load, function and timing sense of eel_buf, ecrl_buf, eel_in and inv_3v3 (inv_3v3 with a 2 ps time step; leakage with a minimum conductance of 1e-18 S, as ngspice's default 1e-12 S across each reverse-biased junction adds 10.9 pW per junction at 3.3 V). Tolerance: max(5%, 2 ps) for delays and transitions, max(2%, 2 ps) for setup and hold, max(5%, 0.01 fF, fJ or pW) for capacitances, energies and leakage; operating conditions, thresholds, fanout load, table indices and areas (against the built GDS boundary and the LEF SIZE) to six digits; pins and supply pins against the LEF. Anything else in the file is a finding.

Entries not re-simulated: none.

`views/lib/ucharge__tt_025C_3v30.lib`: every entry within tolerance
`views/lib/ucharge__ss_100C_3v30.lib`: every entry within tolerance

Every entry: reports/independent.md.

## Routed block

Cells: 3 ecrl_buf, 4 eel_buf, 1 eel_in, 1 fill_1, 1 fill_2, 1 fill_4, 1 inv_3v3, 4 tap; block input D through inv_3v3 into eel_in on CK0, then eel_buf and ecrl_buf stages on CK1, CK2, ... (two rounds of the four phases); one row, 40.32 x 5.55 um die; scripted gap-free placement; power clocks and rails pre-routed as special nets; data nets routed by OpenROAD (layers li1-met4).

| figure | value |
| --- | --- |
| signal nets | 18 (unrouted: 0) |
| wire length | 114.3 um (li1 9.8, met1 41.8, met2 25.5, met3 34.9, met4 2.2) |
| vias | 71 (L1M1_XX 41, M1M2_XX 17, M2M3_XX 11, M3M4_XX 2) |
| detailed-router violations | 0 |
| phase rule | clean |
| Magic DRC (full) on merged GDS | 0 |
| KLayout DRC (kit deck) on merged GDS | 0 |
| LVS (netgen, flat) | match |
| STA tt_025C_3v30 (nom RC) | worst setup 7.398 ns, worst hold 11.590 ns, 17 endpoints; largest load 9.45 fF (PULSE1), largest fanout 2 (PULSE1); no violation; worst fall (return-to-zero) transition 9.44 ns > max_transition (UNMET.md eel_fall_transition) |
| STA ss_100C_3v30 (max RC) | worst setup 7.285 ns, worst hold 11.322 ns, 17 endpoints; largest load 12.05 fF (PULSE1), largest fanout 2 (PULSE1); no violation; worst fall (return-to-zero) transition 9.47 ns > max_transition (UNMET.md eel_fall_transition) |

## Gates

Each gate of the suite, its limit, the cases just past the limit on each side (the
outer one must fail, the inner one pass), the damaged copies it must catch, and the reason
each is caught (what the test asserts). Hand-written beside the tests it names; every
row is a test file under `tests/`.

| gate (test) | limit | just past / just inside | damaged copies | caught because |
|---|---|---|---|---|
| spec copy (test_01_spec) | byte-identical to ../shared/spec/spec.yaml | - | missing shared copy | the assertion names the missing path |
| rule table (test_02_rules) | every rule has kit and relaxed columns, relaxed >= kit, 5 nm grid | - | missing column, relaxed below kit, unknown layer, not a number, off grid | RuleTableError names the rule and the fault |
| DRC, Magic drc(full) and KLayout deck (test_10_drc) | 0 error items on tap\|cell\|tap and the abutment array | met1 gap 5 nm under the kit rule fails, at the kit rule passes | one-error reports; missing report, fast style, no items section, malformed item | rule id per item: Magic `met1.2`, KLayout `m1.2`, and no other rule |
| relaxed-rule report (test_relaxed) | nothing drawn below the relaxed column | each kind 5 nm under relaxed listed, at relaxed not listed | gate-flush extension; unknown layer; report that did not run every rule | listed under its rule with its value |
| LVS, netgen (test_11_lvs) | "Circuits match uniquely." and no "Property errors were found." | MN1 width +2 % fails, +0.5 % passes | only contact removed, A/AB swapped, MNR1 drain cut, hvi removed (01v8), nsdm removed, Y renamed, strip without taps | netgen's kind: circuits differ (first four, strip), property errors (+2 %), pin mismatch (renamed) |
| XOR against the kit (test_xor) | no library cell equal to a kit cell | one layer nicked still passes | renamed kit cell in four orientations, moved copy | flagged with the kit cell's name |
| wait residual (test_sim_measure, test_sim_chain) | 50 mV | +51 / -51 mV fail, +49 / -49 mV pass | - | the stage, rail and value over the limit |
| Verilog match (test_sim_verilog, test_sim_chain) | sign(Y-YB) with \|Y-YB\| >= VDD/2 at mid-hold | 1.7 V difference passes, 1.6 V fails | wrong bit in the model or the samples; model state not dual-rail | the (cycle, stage) of each mismatch |
| ngspice run (test_sim_session) | no singular matrix, timestep too small, error or failed operating point | - | each such log line; empty log; result file with no points, NaN or misnamed columns | SimError quotes the line |
| decks (test_sim_decks) | .lib section, .temp and supply of the corner | supply 3.2 / 3.4 V fail, 3.3 V passes | ss deck loading tt, ss deck at 25 C, clock above supply, no .lib | the differing condition |
| extraction (test_sim_extract) | R and C in every pex netlist, ss capacitance > tt | - | - | counts and totals |
| LEF (test_lef) | equals the regenerated view; pins on GDS pin shapes | one coordinate 5 nm off fails, unchanged copy passes | pin A moved by 5 nm and by a site | "differs from the regenerated view" and the pin named |
| Liberty regeneration (test_liberty_regen, test_liberty) | time max(1 %, 0.5 ps), other 1 % | times x1.011 / x0.989 fail, x1.009 / x0.991 pass; 0.6 ps fails, 0.4 ps passes; capacitance +1.1 / -1.1 % fail, +0.9 / -0.9 % pass | delay halved, index changed, setup_falling, pin removed | the entry path |
| independent bench (test_sim_independent, test_sim_arc_limit) | arcs max(5 %, 2 ps), constraints max(2 %, 2 ps), others max(5 %, 0.01 fF/fJ) | arc x1.051 / x0.949 fail, x1.049 / x0.951 pass; 2 ps floor +-2.1 ps fails, 1.9 ps passes | every entry of its type: factor 2 both ways, rise/fall swapped, sense swapped, min for max, setup/hold swapped, unknown entry | the finding names the entry; damages that change nothing beyond tolerance are listed in reports/independent.md |
| SDC read-back (test_sdc) | every figure equals spec.yaml phase_sdc | each figure just off fails: 0.001 ns, 0.0002 pF, one fanout, a port delay on another clock | clock missing | the figure's name |
| corner/RC pairs (test_sdc_corners) | equal to spec.yaml corners and rc | - | one pair off per kind, corner missing | the corner and key |
| phase rule (test_phase) | every gate on CK(k) fed from CK(k-1) or an input declared for k-1 | - | gate on the wrong phase, input for the wrong phase, undeclared input, PULSE on another phase, undriven input, output for another phase | the instance, its pin and both phases |
| routed block (test_block) | router, Magic and KLayout DRC 0, LVS match | - | schematic with one gate on another phase | circuits differ, net mismatches exactly CK1, PULSE1, CK2, PULSE2 |
| STA (test_sta_gate, test_block) | slack >= 0, rise transition <= 8 ns, load <= 0.05 pF, fanout <= 4 | slack -0.001 ns fails, 0 passes; transition +0.001 ns fails; load +1e-6 pF fails, at the limit passes; fanout 5 fails, 4 passes | missing section, missing pin, untimed endpoint, OpenSTA limit looser than spec.yaml | the pin and figure; fall transition through UNMET.md |
| tools that did nothing (test_04_silent_tools) | every wrapper raises | - | magic, klayout, netgen, ngspice, openroad, sta, iverilog/vvp replaced by a silent exit 0 | the wrapper's reason (no report, printed nothing, no samples) |
| unknown kit (test_03_nokit) | every kit-dependent entry point | - | PDK=nokit, PDK_ROOT without sky130A | NoKit with the word nokit |
| unmet list (test_00_unmet, test_12_area, test_liberty_limits) | a miss must be listed, a listed figure must still miss | - | unlisted miss, listed figure that now passes | UnmetError names the key |
| stage runner (test_00_stages) | every stage has a test file, every file a stage | - | stage without a file, file in no stage | the stage or file named |
